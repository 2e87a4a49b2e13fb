* ota in the 3 MHz integrator: differential loop gain by Middlebrook double injection, common-mode loop gain from VCM
.include ../../build/corners/tt.spice
.include ../../cells/ota.sp
.param cint_w=92.4u

VDD vdd 0 {vdd}
VREF vref 0 0.4
IB ib 0 10u

* integrator, both sides
XRIP vip vgp 0 rppd w=2u l=25.2u
XRIN vin vgn 0 rppd w=2u l=25.2u
VIP vip vref 0
VIN vin vref 0
XCIP fbn vgp cap_cmim w={cint_w} l={cint_w}
XCIN fbp vgn cap_cmim w={cint_w} l={cint_w}
XRDP fbn vgp 0 rppd w=2u l=13.7u
XRDN fbp vgn 0 rppd w=2u l=13.7u
Cw1 vgp 0 0.3p  ; cparasitic wiring and array switch junctions
Cw2 vgn 0 0.3p  ; cparasitic wiring and array switch junctions
VCMR vcm 0 dc 0.4 ac 0
XDUT vgp vgn outp outn vcm ib vdd 0 ota

* injection between the OTA outputs and the network
VPP outp fbp dc 0 ac 0
VPN outn fbn dc 0 ac 0
IPP 0 outp dc 0 ac 0
IPN 0 outn dc 0 ac 0

* next-stage load on each output
XCLP fbp 0 cap_cmim w=25.8u l=25.8u
XCLN fbn 0 cap_cmim w=25.8u l=25.8u
XRLP fbp vref 0 rppd w=2u l=8.2u
XRLN fbn vref 0 rppd w=2u l=8.2u
Cw3 fbp 0 0.3p  ; cparasitic wiring
Cw4 fbn 0 0.3p  ; cparasitic wiring

.control
set num_threads=1
foreach cpf 12.8 21.33
  let cw = sqrt($cpf*1e-12/1.5e-3)
  alterparam cint_w = $&cw
  reset
  * differential: voltage, then current injection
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
  let dm_pm_deg = 180 + dm_ph_deg
  echo "cint_pf = $cpf"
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
  let cm_pm_deg = 180 + cm_ph_deg
  echo "cm_t0_db = $&cm_t0_db"
  echo "cm_fc_hz = $&cm_fc_hz"
  echo "cm_pm_deg = $&cm_pm_deg"
  alter VCMR acmag=0
end
.endc
.end
