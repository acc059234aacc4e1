dhowpulse reset hold: 20 full-rate symbols after a reset held thold past power-up
* ============================================================================
* reset_hold.sp     channel symbols after reset released from power-up
* ============================================================================

* thold runs from the end of the supply ramp to the earliest release; the
* release itself lands on the clock phase of the channel bench, up to one
* period later. settled=1 gives the reference: supply up at the operating
* point and release at the channel bench's time.
.param thold=1u settled=0
.param ramp=10n
.param release_earliest={(1-settled)*(ramp+thold)}

.include $ROOT/build/stim/reset_hold.inc
.include $ROOT/benches/sequencer.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice
.model dhp_seq_ctl d_cosim simulation="$ROOT/build/cosim/dhp_seq_cosim.so" delay=10p
.include $ROOT/benches/rig.spice

* ----------------------------------------------------------------------------
* Supply ramp and trim code
* ----------------------------------------------------------------------------
* The operating point is solved with vdd at 0. The sequencer's bridges and
* the clock, mode and reset sources drive the constant {vdd}, so rst_int,
* mode_q, integ and strobe stand at their full levels from time zero while
* the supply ramps; the channel's pins see that as soon as it is powered.
vdd vdd 0 pwl(0 {settled*vdd} {ramp} {vdd})
* code 0
vcode4 t4 0 0
vcode3 t3 0 0
vcode2 t2 0 0
vcode1 t1 0 0
vcode0 t0 0 0

* KLU and a 100 ps step limit, as the channel bench
.options klu
.tran 100p {tstop} 0 100p

* ----------------------------------------------------------------------------
* Release after power-up, then the settled reference
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n) v(rst_n)
run
wrdata reset_hold.txt v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n) v(rst_n)
rusage

alterparam settled=1
reset
save v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n) v(rst_n)
run
wrdata reset_hold_settled.txt v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) v(xdut.xlatch.out_p) v(xdut.xlatch.out_n) v(rst_n)
rusage
.endc

.end
