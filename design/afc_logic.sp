* afc_logic: calibration search logic and low-power gate, Verilator model in d_cosim
*
* Use one instance per netlist. Two d_cosim instances of the same library crash ngspice 45,
* and the shim keeps its output history in one static table.
* RST_N must be low at time zero. The first evaluation then sees the reset edge, and every
* output keeps its reset value until the release.
* A later .op, .ac or .noise solves a fresh operating point that sees the reset state again
* (CODE 48), so a bench that wants the calibrated code there must hold the CODE nets itself.
* LP reads 0 (full power) at every operating point, whatever LOWP and FSEL are, because LP has
* no fixed level to send inverted. That is right for every bench with LOWP low. A .op, .ac or
* .noise in low-power mode must hold the LP net itself, as for the code. Transients see the
* real LP from their first time step.
.subckt afc_logic CLK RST_N CMP F0 F1 F2 F3 F4 F5 LOWP RESET CHARGE LATCH REP0 REP1 REP2 REP3 REP4 REP5 REP6 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CAL_DONE CAL_SAT LP

* Input thresholds
ain [CLK RST_N CMP F0 F1 F2 F3 F4 F5 LOWP]
+ [clk_d rst_n_d cmp_d f0_d f1_d f2_d f3_d f4_d f5_d lowp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Search logic and low-power gate
* d_cosim drives every output low through the operating point, so the outputs whose reset
* value is 1 come inverted from the wrapper and are inverted back here. The operating point
* then sees RESET high, REP at 127 and CODE at 48.
asar [clk_d rst_n_d cmp_d f5_d f4_d f3_d f2_d f1_d f0_d lowp_d]
+ [~reset_d charge_d latch_d
+ ~rep6_d ~rep5_d ~rep4_d ~rep3_d ~rep2_d ~rep1_d ~rep0_d
+ code6_d ~code5_d ~code4_d code3_d code2_d code1_d code0_d
+ cal_done_d cal_sat_d lp_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/afc_cosim.so" delay=100p

* Output drivers
aout [reset_d charge_d latch_d rep0_d rep1_d rep2_d rep3_d rep4_d rep5_d rep6_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d cal_done_d cal_sat_d lp_d]
+ [RESET CHARGE LATCH REP0 REP1 REP2 REP3 REP4 REP5 REP6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CAL_DONE CAL_SAT LP] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
.ends afc_logic
