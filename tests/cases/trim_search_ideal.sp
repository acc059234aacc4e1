trim search on an ideal comparator with a known flip and LSB

* Stand-in channel: the decision is latched at the strobe and is 1 when
* amp + code * lsb exceeds the offset of the mode. A settling offset
* (disturb) is added from disturb_start to disturb_stop.
.param vdd=1.8 offset_fr=23.3m lsb_fr=7m offset_lp=23.3m lsb_lp=7m polarity=1
.param disturb=0 disturb_start=0 disturb_stop=0

.include @ROOT@/benches/trim_search.spice
.model trim_search_ctl d_cosim simulation="@ROOT@/build/cosim/dhp_trim_search_cosim.so" delay=10p

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vrst rst_n 0 pwl(0 0 5.1n 0 5.15n {vdd})

xsearch clk rst_n dec rst_int integ strobe mode_q amp t4 t3 t2 t1 t0 done trim_search

bcode code 0 v = (v(t4)>0.9 ? -1 : 1)*(8*(v(t3)>0.9) + 4*(v(t2)>0.9) + 2*(v(t1)>0.9) + (v(t0)>0.9))
bcompare compare 0 v = (polarity*(v(amp) + v(code)*(v(mode_q)>0.9 ? lsb_fr : lsb_lp)
+ - (v(mode_q)>0.9 ? offset_fr : offset_lp)
+ - ((time > disturb_start) && (time < disturb_stop) ? disturb : 0)) > 0) ? 1 : 0
acompare [compare strobe] [compare_d strobe_d] compare_in
.model compare_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
alatch compare_d strobe_d null null dec_d null latch
.model latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
adec [dec_d] [dec] dec_out
.model dec_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.tran 100p @STOP@

.control
stop when v(done) > 0.5
run
let stop_ns = time[length(time) - 1] * 1e9
echo "stop_ns = $&stop_ns"
.endc
.end
