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
* The channel of the rig runs on the flat supply, and an equal channel on the
* rippled one. Both see the same pins, so their integrators differ only by
* what the ripple moves.
vdd     vdd     0      {vdd}
vrip_dc vdd_dc  0      {vdd}
vripple vdd_rip vdd_dc pulse(-50m 50m 3n 200p 200p 13.31n 27.027n)

* ----------------------------------------------------------------------------
* Trim code, 0, +15 or -15 by symbol group
* ----------------------------------------------------------------------------
bsign t4 0 v = {vdd}*v(code_sign)
bmag3 t3 0 v = {vdd}*v(code_on)
bmag2 t2 0 v = {vdd}*v(code_on)
bmag1 t1 0 v = {vdd}*v(code_on)
bmag0 t0 0 v = {vdd}*v(code_on)

* ----------------------------------------------------------------------------
* Channel on the rippled supply
* ----------------------------------------------------------------------------
rrtpl_p tpl_src_p r_tpl_p 50
rrtpl_n tpl_src_n r_tpl_n 50
rrrx_p  rx_src_p  r_rx_p  50
rrrx_n  rx_src_n  r_rx_n  50
xrip vdd_rip 0 r_rx_p r_rx_n r_tpl_p r_tpl_n rst_int integ strobe mode_q t4 t3 t2 t1 t0
+ r_dec dhp_channel

* Sparse and a 100 ps step limit. KLU stopped at the first step at ff with
* high resistors and capacitors, 1.67 V (make crossings); at ff Sparse gives
* the moved charge of KLU to 0.002 mV, in about three quarters of its time.
.options sparse
.tran 100p {tstop} 0 100p

.control
save v(xdut.int_p) v(xdut.int_n) v(xrip.int_p) v(xrip.int_n) v(strobe) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata trim_ripple.txt v(xdut.int_p) v(xdut.int_n) v(xrip.int_p) v(xrip.int_n) v(strobe) v(vdd)
rusage
.endc

.end
