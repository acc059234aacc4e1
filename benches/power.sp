dhowpulse power: analog supply power in both modes, trim at full scale

.include $ROOT/build/stim/power.inc
.include $ROOT/benches/sequencer.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice
.model dhp_seq_ctl d_cosim simulation="$ROOT/build/cosim/dhp_seq_cosim.so" delay=10p
.include $ROOT/benches/rig.spice

* ----------------------------------------------------------------------------
* Supply and trim code
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
* code +15; the sequencer's bridges are not fed from vdd
vcode4 t4 0 0
vcode3 t3 0 {vdd}
vcode2 t2 0 {vdd}
vcode1 t1 0 {vdd}
vcode0 t0 0 {vdd}

* KLU and a 100 ps step limit: the levels at the strobe agree with Sparse
* and a 50 ps limit to 0.1 mV (channel at ss), in half the time.
.options klu
.tran 100p {tstop} 0 100p

.control
save i(vdd) v(vdd)
run
let supply = -v(vdd)*i(vdd)
meas tran fr_w avg supply from=$&fr_start to=$&fr_end
meas tran lp_w avg supply from=$&lp_start to=$&lp_end
if fr_w > 0
  let fr_mw = 1e3*fr_w
  echo "fr_mw = $&fr_mw"
end
if lp_w > 0
  let lp_mw = 1e3*lp_w
  echo "lp_mw = $&lp_mw"
end
rusage
.endc

.end
