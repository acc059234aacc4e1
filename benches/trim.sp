dhowpulse trim: flip amplitude before and after a one-code trim, both modes

.include $ROOT/build/stim/trim.inc
.include $ROOT/benches/trim_search.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sequencer and search controller in d_cosim
* ----------------------------------------------------------------------------
* The controller prints raw_flip_mv, the one code of both modes, and flip_mv
* in each mode at that code. A search that ends at the edge of its range
* prints "NAME: out of range" and no figure.
.model trim_search_ctl d_cosim simulation="$ROOT/build/cosim/dhp_trim_search_cosim.so"
+ delay=10p
xsearch clk rst_n dec rst_int integ strobe mode_q amp t4 t3 t2 t1 t0 done trim_search

* ----------------------------------------------------------------------------
* Template and received pulse through 50 ohm
* ----------------------------------------------------------------------------
rtpl_p tpl_src_p tpl_p 50
rtpl_n tpl_src_n tpl_n 50
rrx_p  rx_src_p  rx_p  50
rrx_n  rx_src_n  rx_n  50

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xdut vdd 0 rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q t4 t3 t2 t1 t0 dec
+ dhp_channel

* KLU and a 100 ps step limit: seeds 1 and 2 at tt give every figure of
* Sparse with a 50 ps limit, in 40% of the time.
.options klu
.tran 100p {tstop} 0 100p

.control
save v(dec) v(done)

* The run ends once the controller has printed its last figure, which is
* early where the low-power search keeps the full-rate code.
stop when v(done) > 0.5
run
rusage
.endc

.end
