dhowpulse trim_ripple: trim charge moved by 100 mV p-p 37 MHz supply ripple

.include $ROOT/build/stim/trim_ripple.inc
.include $ROOT/benches/sequencer.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice
.model dhp_seq_ctl d_cosim simulation="$ROOT/build/cosim/dhp_seq_cosim.so" delay=10p
.include $ROOT/benches/rig.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The channel of the rig runs on the flat supply and gives the received
* gain and the trim offset of each code. The trim path below runs on the
* rippled one.
vdd     vdd     0      {vdd}
vrip_dc vdd_dc  0      {vdd}
vripple vdd_rip vdd_dc pulse(-50m 50m 3n 200p 200p 13.31n 27.027n)

* ----------------------------------------------------------------------------
* Trim code, +15 or -15 by symbol group
* ----------------------------------------------------------------------------
bsign  t4 0 v = {vdd}*v(code_sign)
vcode3 t3 0 {vdd}
vcode2 t2 0 {vdd}
vcode1 t1 0 {vdd}
vcode0 t0 0 {vdd}

* ----------------------------------------------------------------------------
* Trim path on the rippled supply
* ----------------------------------------------------------------------------
* The Gm inputs sit on vcm_ref, where the common-mode loop holds the
* multiplier outputs. The unused bias outputs see their blocks' diodes.
xrbias  vdd_rip 0 mode_q r_ib_mult r_ib_cmfb r_ib_gm r_ib_trim r_vcm_rx r_vcm_tpl
+ r_vcm_ref r_vpre dhp_bias
xrdmult r_ib_mult r_ib_mult vdd_rip vdd_rip sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdcmfb r_ib_cmfb r_ib_cmfb vdd_rip vdd_rip sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgm    vdd_rip 0 r_vcm_ref r_vcm_ref r_int_p r_int_n r_vpre rst_int integ strobe mode_q
+ r_ib_gm dhp_gmint
xrtrim  vdd_rip 0 t4 t3 t2 t1 t0 r_int_p r_int_n r_ib_trim dhp_trim
xrlatch vdd_rip 0 r_int_p r_int_n strobe r_dec dhp_latch

* A 10 ps step limit keeps ngspice clear of a time-step failure seen in
* low-power at a clock edge.
.tran 20p {tstop} 0 10p

.control
save v(xdut.int_p) v(xdut.int_n) v(r_int_p) v(r_int_n) v(strobe) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata trim_ripple.txt v(xdut.int_p) v(xdut.int_n) v(r_int_p) v(r_int_n) v(strobe) v(vdd)
rusage
.endc

.end
