* ota as the output integrator at the 3 MHz code, both modes: differential loop gain by Middlebrook double injection, common-mode loop gain from VCM
.include ../../build/corners/tt.spice
.include ../../cells/ota.sp
.include ../../cells/rarray.sp
.include ../../cells/capbank.sp
.param ccode=0 lp=0

VDD vdd 0 {vdd}
VREF vref 0 0.4
IB ib 0 10u

* capacitor code from ccode
VC0 c0 0 {vdd*(ccode - 2*floor(ccode/2))}
VC1 c1 0 {vdd*(floor(ccode/2) - 2*floor(ccode/4))}
VC2 c2 0 {vdd*(floor(ccode/4) - 2*floor(ccode/8))}
VC3 c3 0 {vdd*(floor(ccode/8) - 2*floor(ccode/16))}
VC4 c4 0 {vdd*(floor(ccode/16) - 2*floor(ccode/32))}
VC5 c5 0 {vdd*(floor(ccode/32) - 2*floor(ccode/64))}
VC6 c6 0 {vdd*(floor(ccode/64) - 2*floor(ccode/128))}

* input arrays at FSEL 63, driven from the previous OTA
XRIP vref vref vgp vdd vdd vdd vdd vdd vdd vdd 0 rarray scale=1
XRIN vref vref vgn vdd vdd vdd vdd vdd vdd vdd 0 rarray scale=1

* integrating capacitors, trim, phase lead and wiring as in the integrator
XRAP fbn cp 0 rppd w=12u l=1.075u
XRAN fbp cn 0 rppd w=12u l=1.075u
XBP cp tp c0 c1 c2 c3 c4 c5 c6 0 capbank
XBN cn tn c0 c1 c2 c3 c4 c5 c6 0 capbank
XTP cp tp cap_cmim w=30.65u l=30.65u
XTN cn tn cap_cmim w=30.65u l=30.65u
XRSP tp vgp 0 rppd w=2.235u l=1.075u
XRSN tn vgn 0 rppd w=2.235u l=1.075u
XRBP tp bp 0 rppd w=9.12u l=1.075u
XRBN tn bn 0 rppd w=9.12u l=1.075u
XSBP bp gp vgp 0 sg13_lv_nmos w=720u l=0.13u ng=144 as=136.8p ad=136.8p ps=830u pd=830u
XSBN bn gn vgn 0 sg13_lv_nmos w=720u l=0.13u ng=144 as=136.8p ad=136.8p ps=830u pd=830u
XRGP lpb gp 0 rppd w=1u l=154u
XRGN lpb gn 0 rppd w=1u l=154u
VLPB lpb 0 {vdd*(1 - lp)}
CPARSP vgp 0 60f
CPARSN vgn 0 60f
CPAROP fbp 0 80f
CPARON fbn 0 80f

* The output integrator has no DC path of its own, so the bench closes one through the
* inductors, which are open from 100 kHz up.
LDCP fbn vgp 1e3
LDCN fbp vgn 1e3

VCMR vcm 0 dc 0.4 ac 0
VLP lp 0 {vdd*lp}
XDUT vgp vgn outp outn vcm ib lp vdd 0 ota

* injection between the OTA outputs and the network
VPP outp fbp dc 0 ac 0
VPN outn fbn dc 0 ac 0
IPP 0 outp dc 0 ac 0
IPN 0 outn dc 0 ac 0

* feedback arrays into the first integrator's summing node
XRFP fbp fbp vref vdd vdd vdd vdd vdd vdd vdd 0 rarray scale=1
XRFN fbn fbn vref vdd vdd vdd vdd vdd vdd vdd 0 rarray scale=1

* next stage
XCLP fbp 0 cap_cmim w=25.8u l=25.8u
XCLN fbn 0 cap_cmim w=25.8u l=25.8u
XRL fbp fbn 0 rppd w=1u l=192.3u

.control
set num_threads=1
foreach mode 0 1
foreach code 0 127
  alterparam ccode = $code
  alterparam lp = $mode
  reset
  op
  let idd_ua = -i(vdd)*1e6
  let gm1_ms = @n.xdut.xm1p.nsg13_lv_pmos[gm]*1e3
  let gm2_ms = @n.xdut.xm2p.nsg13_lv_nmos[gm]*1e3
  echo "lp = $mode"
  echo "idd_ua = $&idd_ua"
  echo "gm1_ms = $&gm1_ms"
  echo "gm2_ms = $&gm2_ms"

  * differential, voltage then current injection
  alter VPP acmag=0.5
  alter VPN acmag=-0.5
  alter IPP acmag=0
  alter IPN acmag=0
  ac dec 40 1e5 2e9
  let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  set vplot = $curplot
  alter VPP acmag=0
  alter VPN acmag=0
  alter IPP acmag=0.5
  alter IPN acmag=-0.5
  ac dec 40 1e5 2e9
  let ir = i(VPP)-i(VPN)
  let ti = (1-ir)/ir
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac dm_fc_hz when tdb=0
  meas ac dm_ph_deg find tph when tdb=0
  meas ac dm_t0_db find tdb at=1e5
  * cph may start a turn away from zero, so the margin is taken from the low-frequency phase
  let dm_pm_deg = 180 + dm_ph_deg - 360*floor(tph[0]/360 + 0.5)
  echo "ccode = $code"
  echo "dm_t0_db = $&dm_t0_db"
  echo "dm_fc_hz = $&dm_fc_hz"
  echo "dm_pm_deg = $&dm_pm_deg"

  * common mode, closed inside the cell
  * The sense node and VCM drive the two sides of one degenerated pair, so the
  * loop gain is h/(1-h) with h the sense node response to VCM.
  alter IPP acmag=0
  alter IPN acmag=0
  alter VCMR acmag=1
  ac dec 40 1e5 2e9
  let h = v(xdut.cmo)
  let tc = h/(1-h)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  meas ac cm_t0_db find tcdb at=1e5
  meas ac cm_fc_hz when tcdb=0
  meas ac cm_ph_deg find tcph when tcdb=0
  let cm_pm_deg = 180 + cm_ph_deg - 360*floor(tcph[0]/360 + 0.5)
  echo "cm_t0_db = $&cm_t0_db"
  echo "cm_fc_hz = $&cm_fc_hz"
  echo "cm_pm_deg = $&cm_pm_deg"
  alter VCMR acmag=0
end
end
.endc
.end
