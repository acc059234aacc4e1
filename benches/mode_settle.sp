dhowpulse channel settling after each mode change

.include $ROOT/build/stim/mode_settle.inc
.include $ROOT/benches/sequencer.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice
.model dhp_seq_ctl d_cosim simulation="$ROOT/build/cosim/dhp_seq_cosim.so" delay=10p
.include $ROOT/benches/rig.spice

* ----------------------------------------------------------------------------
* Supply and trim code
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
* code 0
vcode4 t4 0 0
vcode3 t3 0 0
vcode2 t2 0 0
vcode1 t1 0 0
vcode0 t0 0 0

* Sparse and a 50 ps step limit, with which the settling rows were set.
* The channel bench has moved to KLU and 100 ps; this deck was not rerun so.
.tran 50p {tstop} 0 50p

.control
save v(xdut.int_p) v(xdut.int_n) v(xdut.out_p) v(xdut.out_n) v(strobe) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata mode_settle.txt v(xdut.int_p) v(xdut.int_n) v(xdut.out_p) v(xdut.out_n) v(strobe) v(vdd)
rusage
.endc

.end
