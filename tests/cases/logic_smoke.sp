* afc_logic smoke test with a latched comparator stand-in
.param vdd=1.2
.param target=37
.param period={1/14.074meg}
.param release={10n + 3*period + 5n}

.include $ROOT/design/afc_logic.sp

* Clock and reset, rising clock edges at 10 ns + k periods
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})

xlogic clk rst_n cmp reset charge latch rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ code0 code1 code2 code3 code4 code5 code6 cal_done cal_sat afc_logic

* Comparator stand-in
* It answers 1 (keep the bit) when the replica code is at most the target, decides while
* LATCH is high and holds its answer after, like the SR latch of the real comparator.
brep rep 0 v = (v(rep0) + 2*v(rep1) + 4*v(rep2) + 8*v(rep3) + 16*v(rep4)
+ + 32*v(rep5) + 64*v(rep6)) / vdd
bdecide decide 0 v = v(rep) < target + 0.5 ? vdd : 0
abench [decide latch] [decide_d latch_d] bench_in
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ahold decide_d latch_d null null cmp_d cmp_n bench_latch
.model bench_latch d_dlatch data_delay=2n enable_delay=2n ic=0
adrive [cmp_d] [cmp] bench_out
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.1n 8.6u
set wr_singlescale
set wr_vecnames
wrdata logic_smoke.txt clk rst_n cmp reset charge latch rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ code0 code1 code2 code3 code4 code5 code6 cal_done cal_sat
.endc
.end
