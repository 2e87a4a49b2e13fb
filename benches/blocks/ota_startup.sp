* ota start-up in the 3 MHz integrator: supply ramp from 0 V with both outputs held at VDD
.include ../../build/corners/tt.spice
.include ../../cells/ota.sp

VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref 0 0.4

* bias block stand-in, an NMOS mirror output sinking 10 uA from IB
VBR vbr 0 1.2
IREF vbr nref 10u
XBR nref nref 0 0 sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.6u pd=4.6u
XBO ib nref 0 0 sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.6u pd=4.6u

* integrator, 11.97 pF, 3 MHz code
XRIP vref vgp 0 rppd w=2u l=25.2u
XRIN vref vgn 0 rppd w=2u l=25.2u
XCIP outn vgp cap_cmim w=89.33u l=89.33u
XCIN outp vgn cap_cmim w=89.33u l=89.33u
XRDP outn vgp 0 rppd w=2u l=13.7u
XRDN outp vgn 0 rppd w=2u l=13.7u
Cw1 vgp 0 0.3p  ; cparasitic wiring and array switch junctions
Cw2 vgn 0 0.3p  ; cparasitic wiring and array switch junctions
XDUT vgp vgn outp outn vref ib 0 vdd 0 ota
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u
XRLP outp vref 0 rppd w=2u l=8.2u
XRLN outn vref 0 rppd w=2u l=8.2u
Cw3 outp 0 0.3p  ; cparasitic wiring
Cw4 outn 0 0.3p  ; cparasitic wiring

* outputs pulled to VDD until 1.2 us through a bench PMOS, then released
* The pull-up must overpower XM2 with its gate driven high by the CMFB, or at ss_cold the
* outputs never leave the normal range and the release tests nothing.
VPU pug 0 pwl(0 0 1.2u 0 1.21u 1.5)
XPUP outp pug vdd vdd sg13_lv_pmos w=2000u l=0.13u ng=100 as=580p ad=580p ps=4006u pd=4006u
XPUN outn pug vdd vdd sg13_lv_pmos w=2000u l=0.13u ng=100 as=580p ad=580p ps=4006u pd=4006u

.options method=gear reltol=1e-4
.ic v(outp)=0 v(outn)=0
.control
set num_threads=1
save v(outp) v(outn) v(vgp) v(vgn) v(vdd) i(VDD)
tran 2n 6u uic
meas tran out_at_release find v(outp) at=1.2u
meas tran outp_end find v(outp) at=6u
meas tran outn_end find v(outn) at=6u
meas tran vg_end find v(vgp) at=6u
let cm = (v(outp)+v(outn))/2
meas tran cm_dev_max max cm from=4u to=6u
meas tran cm_dev_min min cm from=4u to=6u
let idd = -i(VDD)
meas tran idd_ua avg idd from=5u to=6u
let idd_ua = idd_ua*1e6
echo "out_at_release_v = $&out_at_release"
echo "outp_end_v = $&outp_end"
echo "outn_end_v = $&outn_end"
echo "vg_end_v = $&vg_end"
echo "idd_ua = $&idd_ua"
if (abs(outp_end-0.4) < 0.05) & (abs(outn_end-0.4) < 0.05)
  echo "started = 1"
else
  echo "started = 0"
end
.endc
.end
