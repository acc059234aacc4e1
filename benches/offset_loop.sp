dhowpulse output offset loop, residual offset and loop sign in both modes

.include $ROOT/cells/dhp_core.spice
.include $ROOT/benches/hold_preset.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
* With strobe held high the sense switches and the pump stay closed, so the
* operating point closes the loop continuously and lands on its fixed point,
* preamplifier and pump offsets included.
vdd   vdd  0 {vdd}
vlp   lp   0 0
vstb  stb  0 {vdd}
von   on   0 1

.include $ROOT/benches/offset_chain.spice


xfr vdd vdd stb fr_p fr_n on chain
xlp vdd lp  stb lp_p lp_n on chain

.control
save fr_p fr_n lp_p lp_n xfr.xcore.hold_fr xfr.xcore.hold_ref xlp.xcore.hold_lp xlp.xcore.hold_ref

* ----------------------------------------------------------------------------
* Fixed point of each mode
* ----------------------------------------------------------------------------
op
set fixed = $curplot
let fr_mv = 1e3*(v(fr_p) - v(fr_n))
let lp_mv = 1e3*(v(lp_p) - v(lp_n))
let fr_residual_mv = abs(fr_mv)
let lp_residual_mv = abs(lp_mv)
let residual_mv = max(fr_residual_mv, lp_residual_mv)
let fr_hold = v(xfr.xcore.hold_fr) - v(xfr.xcore.hold_ref)
let lp_hold = v(xlp.xcore.hold_lp) - v(xlp.xcore.hold_ref)
let fr_hold_mv = 1e3*fr_hold
let lp_hold_mv = 1e3*lp_hold

* ----------------------------------------------------------------------------
* Loop sign
* ----------------------------------------------------------------------------
* An operating point finds an unstable fixed point as readily as a stable
* one. Each hold is therefore held 20 mV above its fixed point through the
* preset's 1 mS, with the pump running, and the pump must then pull it
* down: the hold settles below its set level by the pump current times
* 1 kohm.
let fr_set = fr_hold + 0.02
let lp_set = lp_hold + 0.02
alter von dc=0
alter v.xfr.vsfr dc=$&fr_set
alter v.xlp.vslp dc=$&lp_set
op
let fr_pull_mv = 1e3*(v(xfr.xcore.hold_fr) - v(xfr.xcore.hold_ref) - {$fixed}.fr_set)
let lp_pull_mv = 1e3*(v(xlp.xcore.hold_lp) - v(xlp.xcore.hold_ref) - {$fixed}.lp_set)
let fr_mv = {$fixed}.fr_mv
let lp_mv = {$fixed}.lp_mv
let fr_hold_mv = {$fixed}.fr_hold_mv
let lp_hold_mv = {$fixed}.lp_hold_mv
let fr_residual_mv = {$fixed}.fr_residual_mv
let lp_residual_mv = {$fixed}.lp_residual_mv
let residual_mv = {$fixed}.residual_mv

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The residual of a loop that does not pull its hold back is not a figure,
* so it is left out then. A loop stuck at a rail pulls by a few uV either
* way, and a working one by 0.04 mV or more, so a pull must exceed 0.01 mV.
echo "fr_mv = $&fr_mv"
echo "lp_mv = $&lp_mv"
echo "fr_hold_mv = $&fr_hold_mv"
echo "lp_hold_mv = $&lp_hold_mv"
echo "fr_pull_mv = $&fr_pull_mv"
echo "lp_pull_mv = $&lp_pull_mv"
if fr_pull_mv < -0.01 and lp_pull_mv < -0.01
  echo "fr_residual_mv = $&fr_residual_mv"
  echo "lp_residual_mv = $&lp_residual_mv"
  echo "residual_mv = $&residual_mv"
else
  echo "offset_loop: the loop does not pull its hold back to the fixed point"
end
rusage
.endc

.end
