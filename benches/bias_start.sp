bias_start: dhp_bias start-up from a 1 us supply ramp, both modes
* ============================================================================
* bias_start.sp     dhp_bias start-up after a supply ramp
* ============================================================================

.param tramp=1u tsettle=1u

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

vdd   vsrc 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rsup  vsrc vdd 1

* ----------------------------------------------------------------------------
* Full-rate instance
* ----------------------------------------------------------------------------

rmf   vdd fr_mode 100
xfr   vdd 0 fr_mode fr_mult fr_cmfb fr_gm fr_trim fr_rx fr_tpl fr_ref fr_pre dhp_bias

vfm   vdd fr_am 0
xfm   fr_mult fr_mult fr_am vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
vfc   vdd fr_ac 0
xfc   fr_cmfb fr_cmfb fr_ac vdd sky130_fd_pr__pfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vft   vdd fr_at 0
xft   fr_trim fr_trim fr_at vdd sky130_fd_pr__pfet_01v8 w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58
vfg   fr_ag 0 0
xfg   fr_gm fr_gm fr_ag 0 sky130_fd_pr__nfet_01v8       w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
cfr   fr_ref 0 20f
cfp   fr_pre vdd 1p

* ----------------------------------------------------------------------------
* Low-power instance
* ----------------------------------------------------------------------------

rml   lp_mode 0 100
xlp   vdd 0 lp_mode lp_mult lp_cmfb lp_gm lp_trim lp_rx lp_tpl lp_ref lp_pre dhp_bias

vlm   vdd lp_am 0
xlm   lp_mult lp_mult lp_am vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
vlc   vdd lp_ac 0
xlc   lp_cmfb lp_cmfb lp_ac vdd sky130_fd_pr__pfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vlt   vdd lp_at 0
xlt   lp_trim lp_trim lp_at vdd sky130_fd_pr__pfet_01v8 w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58
vlg   lp_ag 0 0
xlg   lp_gm lp_gm lp_ag 0 sky130_fd_pr__nfet_01v8       w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
clr   lp_ref 0 20f
clp   lp_pre vdd 1p

* Gear integration, because trapezoidal ringing on the load currents outlasts
* the 2 % band by microseconds.
.options method=gear
.tran 1n {10n+tramp+tsettle}

.csparam tramp={tramp}

.control
set num_threads=1
save vdd i(vfm) i(vfc) i(vft) i(vfg) i(vlm) i(vlc) i(vlt) i(vlg) fr_rx fr_tpl fr_ref fr_pre lp_rx lp_tpl lp_ref lp_pre
run

* ----------------------------------------------------------------------------
* Start-up time of each mode
* ----------------------------------------------------------------------------

* The reference is read at the ib_mult pin. A sample more than 2 % off the
* final value marks it as not yet settled. A mode whose current is far from its
* design value, or which settles only in the last 10 % of the run, gets no
* figure, and then neither does startup_ns.
let last  = length(time) - 1
let tend  = time[last]
let t0    = 10n + tramp
let late  = tend - 0.1*(tend - t0)

let ifinal = i(vfm)[last]
let bad    = abs(i(vfm) - ifinal) gt 0.02*abs(ifinal)
let fr_settle = vecmax(time*bad) - t0
let fr_ok  = (ifinal gt 5u) and (ifinal lt 20u) and (fr_settle + t0 lt late)

let ifinal = i(vlm)[last]
let bad    = abs(i(vlm) - ifinal) gt 0.02*abs(ifinal)
let lp_settle = vecmax(time*bad) - t0
let lp_ok  = (ifinal gt 1.25u) and (ifinal lt 5u) and (lp_settle + t0 lt late)

if fr_settle lt 0
  let fr_settle = 0
end
if lp_settle lt 0
  let lp_settle = 0
end
let fr_startup_ns = fr_settle*1e9
let lp_startup_ns = lp_settle*1e9
if fr_ok
  echo "fr_startup_ns = $&fr_startup_ns"
end
if lp_ok
  echo "lp_startup_ns = $&lp_startup_ns"
end
if fr_ok and lp_ok
  let startup_ns = fr_startup_ns
  if lp_startup_ns gt fr_startup_ns
    let startup_ns = lp_startup_ns
  end
  echo "startup_ns = $&startup_ns"
end

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------

let fr_ib_mult_ua = i(vfm)[last]*1e6
let fr_ib_cmfb_ua = i(vfc)[last]*1e6
let fr_ib_trim_ua = i(vft)[last]*1e6
let fr_ib_gm_ua   = i(vfg)[last]*1e6
let lp_ib_mult_ua = i(vlm)[last]*1e6
let lp_ib_cmfb_ua = i(vlc)[last]*1e6
let lp_ib_trim_ua = i(vlt)[last]*1e6
let lp_ib_gm_ua   = i(vlg)[last]*1e6
echo "fr_ib_mult_ua = $&fr_ib_mult_ua"
echo "fr_ib_cmfb_ua = $&fr_ib_cmfb_ua"
echo "fr_ib_trim_ua = $&fr_ib_trim_ua"
echo "fr_ib_gm_ua = $&fr_ib_gm_ua"
echo "lp_ib_mult_ua = $&lp_ib_mult_ua"
echo "lp_ib_cmfb_ua = $&lp_ib_cmfb_ua"
echo "lp_ib_trim_ua = $&lp_ib_trim_ua"
echo "lp_ib_gm_ua = $&lp_ib_gm_ua"

let fr_vcm_rx_v  = v(fr_rx)[last]
let fr_vcm_tpl_v = v(fr_tpl)[last]
let lp_vcm_rx_v  = v(lp_rx)[last]
let lp_vcm_tpl_v = v(lp_tpl)[last]
let fr_vcm_ref_drop_mv = (v(vdd)[last] - v(fr_ref)[last])*1e3
let lp_vcm_ref_drop_mv = (v(vdd)[last] - v(lp_ref)[last])*1e3
let fr_vpre_drop_mv    = (v(vdd)[last] - v(fr_pre)[last])*1e3
let lp_vpre_drop_mv    = (v(vdd)[last] - v(lp_pre)[last])*1e3
echo "fr_vcm_rx_v = $&fr_vcm_rx_v"
echo "fr_vcm_tpl_v = $&fr_vcm_tpl_v"
echo "lp_vcm_rx_v = $&lp_vcm_rx_v"
echo "lp_vcm_tpl_v = $&lp_vcm_tpl_v"
echo "fr_vcm_ref_drop_mv = $&fr_vcm_ref_drop_mv"
echo "lp_vcm_ref_drop_mv = $&lp_vcm_ref_drop_mv"
echo "fr_vpre_drop_mv = $&fr_vpre_drop_mv"
echo "lp_vpre_drop_mv = $&lp_vpre_drop_mv"
rusage
.endc

.end
