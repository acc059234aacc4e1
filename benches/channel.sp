dhowpulse channel: 32 full-rate and 10 low-power symbols at 20 mV

.include $ROOT/build/stim/channel.inc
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

* KLU and a 100 ps step limit: the levels at the strobe agree with Sparse
* and a 50 ps limit to 0.1 mV (channel at ss), in half the time.
.options klu
.tran 100p {tstop} 0 100p

.control
save v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n)
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n)
rusage
.endc

.end
