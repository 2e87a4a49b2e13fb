* ota open loop, either mode (lp): operating point, supply current, differential gain, input noise
.include ../../build/corners/tt.spice
.include ../../cells/ota.sp

* supplies and bias
VDD vdd 0 {vdd}
VREF vref 0 0.4
IB ib 0 10u
.param lp=0
VLP lowp 0 {vdd*lp}

* DC loop closed through the inductors, open at AC
XDUT inp inn outp outn vref ib lowp vdd 0 ota
LFP outn inp 1e3
LFN outp inn 1e3
CIP inp sigp 1
CIN inn sign 1
VID sigp sign dc 0 ac 1
RSN sign vref 1

* integrator output load
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u
XRLP outp lp 0 rppd w=2u l=8.2u
XRLN outn ln 0 rppd w=2u l=8.2u
* far ends follow the outputs when the load is switched off
ELP lp vref outp vref 0
ELN ln vref outn vref 0

.options sparse
.control
set num_threads=1
save all @n.xdut.xt.nsg13_lv_pmos[ids] @n.xdut.xm2p.nsg13_lv_nmos[ids] @n.xdut.xm1p.nsg13_lv_pmos[gm] @n.xdut.xm1p.nsg13_lv_pmos[vds] @n.xdut.xt.nsg13_lv_pmos[vds] @n.xdut.xt.nsg13_lv_pmos[vdss] @n.xdut.xm2p.nsg13_lv_nmos[vds] @n.xdut.xm2p.nsg13_lv_nmos[vdss] @n.xdut.xm4p.nsg13_lv_pmos[vds] @n.xdut.xm4p.nsg13_lv_pmos[vdss] @n.xdut.xm3p.nsg13_lv_nmos[vds] @n.xdut.xm3p.nsg13_lv_nmos[vdss] @n.xdut.xm5p.nsg13_lv_nmos[vds] @n.xdut.xm5p.nsg13_lv_nmos[vdss] @n.xdut.xm1p.nsg13_lv_pmos[vdss]
op
let idd = -i(vdd)
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
print idd*1e6 v(outp) v(outn) v(inp) v(xdut.d1p) v(xdut.tail) v(xdut.xp) v(xdut.cmo) v(ib) v(xdut.cg) v(xdut.gz) v(xdut.cmb)
print @n.xdut.xt.nsg13_lv_pmos[ids] @n.xdut.xm2p.nsg13_lv_nmos[ids] @n.xdut.xm1p.nsg13_lv_pmos[gm]
print @n.xdut.xt.nsg13_lv_pmos[vds] @n.xdut.xt.nsg13_lv_pmos[vdss] @n.xdut.xm1p.nsg13_lv_pmos[vds] @n.xdut.xm1p.nsg13_lv_pmos[vdss]
print @n.xdut.xm2p.nsg13_lv_nmos[vds] @n.xdut.xm2p.nsg13_lv_nmos[vdss] @n.xdut.xm4p.nsg13_lv_pmos[vds] @n.xdut.xm4p.nsg13_lv_pmos[vdss]
print @n.xdut.xm3p.nsg13_lv_nmos[vds] @n.xdut.xm3p.nsg13_lv_nmos[vdss] @n.xdut.xm5p.nsg13_lv_nmos[vds] @n.xdut.xm5p.nsg13_lv_nmos[vdss]
ac dec 10 1 1e9
let adm = (v(outp)-v(outn))
let adb = db(adm)
meas ac a0_db find adb at=10
meas ac ugf_hz when adb=0
echo "a0_loaded_db = $&a0_db"
echo "ugf_loaded_hz = $&ugf_hz"
alter ELP gain=1
alter ELN gain=1
ac dec 10 1 1e9
let adb = db(v(outp)-v(outn))
meas ac a0_unloaded_db find adb at=10
echo "a0_unloaded_db = $&a0_unloaded_db"
alter ELP gain=0
alter ELN gain=0
noise v(outp,outn) VID dec 10 100 1e8
setplot previous
let vn = inoise_spectrum*1e9
* points at 100 Hz times 10^(k/10)
let vn_1m_nv = vn[40]
let vn_1k_nv = vn[10]
let vn_10k_nv = vn[20]
let vn_50k_nv = vn[27]
let vn_100k_nv = vn[30]
echo "vn_1m_nv = $&vn_1m_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_50k_nv = $&vn_50k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
