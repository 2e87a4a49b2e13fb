# Timing constraints of afc_sar

# 20 MHz, against the 14.074 MHz bench clock. REP changes on the falling edge, so the paths
# into REP's flops and from them to the outputs have half a period.
create_clock -name CLK -period 50 [get_ports CLK]

# 5 % derate on cells and nets. OpenSTA takes only one of -early and -late in a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator latch and reset
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CMP RST_N}]
# a fifth of the period
set_input_delay -clock CLK -max 10 [get_ports {CMP RST_N}]
# earliest change after CLK
set_input_delay -clock CLK -min 1 [get_ports {CMP RST_N}]

# Cutoff code and low-power pins
# FSEL and LOWP are static pins with no timing to CLK, and their only path is the gate to LP.
# They take the budgets of the other ports, which leave the gate 30 ns. That keeps the path
# timed, and is nothing against the 5 us that the filter has to settle after a LOWP edge.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {FSEL[*] LOWP}]
set_input_delay -clock CLK -max 10 [get_ports {FSEL[*] LOWP}]
set_input_delay -clock CLK -min 1 [get_ports {FSEL[*] LOWP}]

# Switch buffers, and the LP buffer to the OTAs
set_load 0.01 [all_outputs]
# a fifth of the period
set_output_delay -clock CLK -max 10 [all_outputs]
# no hold required
set_output_delay -clock CLK -min 0 [all_outputs]
