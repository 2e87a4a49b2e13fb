* code hold: bench resistors from the code nets, open until the control script closes them
VH0 h0 0 0
VH1 h1 0 0
VH2 h2 0 0
VH3 h3 0 0
VH4 h4 0 0
VH5 h5 0 0
VH6 h6 0 0
RH0 h0 ccode0 1e12
RH1 h1 ccode1 1e12
RH2 h2 ccode2 1e12
RH3 h3 ccode3 1e12
RH4 h4 ccode4 1e12
RH5 h5 ccode5 1e12
RH6 h6 ccode6 1e12
