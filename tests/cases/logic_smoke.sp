* afc_logic smoke test with a latched comparator stand-in and a moving cutoff code and LOWP
.param vdd=1.2
.param target=37
.param period={1/14.074meg}
.param release={10n + 3*period + 5n}

.include $ROOT/design/afc_logic.sp

* Clock and reset, rising clock edges at 10 ns + k periods
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})

* Cutoff code and LOWP
* FSEL 16 with LOWP high from the start, then in reset 17 high and 0 low. During the search
* (1 to 7 us) 0 high, 63 high, 16 high, 32 high, 15 low, 15 high and 44 low, and after
* CAL_DONE 1 high and 17 high.
vf0 f0 0 pwl(0 0 100n 0 {100n+100p} {vdd} 170n {vdd} {170n+100p} 0 2u 0 {2u+100p} {vdd}
+ 3u {vdd} {3u+100p} 0 5u 0 {5u+100p} {vdd} 7u {vdd} {7u+100p} 0 8.3u 0 {8.3u+100p} {vdd})
vf1 f1 0 pwl(0 0 2u 0 {2u+100p} {vdd} 3u {vdd} {3u+100p} 0 5u 0 {5u+100p} {vdd}
+ 7u {vdd} {7u+100p} 0)
vf2 f2 0 pwl(0 0 2u 0 {2u+100p} {vdd} 3u {vdd} {3u+100p} 0 5u 0 {5u+100p} {vdd}
+ 8.3u {vdd} {8.3u+100p} 0)
vf3 f3 0 pwl(0 0 2u 0 {2u+100p} {vdd} 3u {vdd} {3u+100p} 0 5u 0 {5u+100p} {vdd}
+ 8.3u {vdd} {8.3u+100p} 0)
vf4 f4 0 pwl(0 {vdd} 170n {vdd} {170n+100p} 0 2u 0 {2u+100p} {vdd} 4u {vdd} {4u+100p} 0
+ 8.45u 0 {8.45u+100p} {vdd})
vf5 f5 0 pwl(0 0 2u 0 {2u+100p} {vdd} 3u {vdd} {3u+100p} 0 4u 0 {4u+100p} {vdd}
+ 5u {vdd} {5u+100p} 0 7u 0 {7u+100p} {vdd} 8.3u {vdd} {8.3u+100p} 0)
vlowp lowp 0 pwl(0 {vdd} 170n {vdd} {170n+100p} 0 1u 0 {1u+100p} {vdd} 5u {vdd} {5u+100p} 0
+ 6u 0 {6u+100p} {vdd} 7u {vdd} {7u+100p} 0 8.3u 0 {8.3u+100p} {vdd})

xlogic clk rst_n cmp f0 f1 f2 f3 f4 f5 lowp reset charge latch rep0 rep1 rep2 rep3 rep4 rep5
+ rep6 code0 code1 code2 code3 code4 code5 code6 cal_done cal_sat lp afc_logic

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
+ code0 code1 code2 code3 code4 code5 code6 cal_done cal_sat f0 f1 f2 f3 f4 f5 lowp lp
.endc
.end
