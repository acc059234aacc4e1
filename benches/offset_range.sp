dhowpulse output offset loop, share of the slice used, schematic only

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
save fr_p fr_n lp_p lp_n

* ----------------------------------------------------------------------------
* Fixed point of each mode
* ----------------------------------------------------------------------------
op
let fr_mv = 1e3*(v(fr_p) - v(fr_n))
let lp_mv = 1e3*(v(lp_p) - v(lp_n))
let fr_residual_mv = abs(fr_mv)
let lp_residual_mv = abs(lp_mv)
let residual_mv = max(fr_residual_mv, lp_residual_mv)

* Share of the slice that the correction steers, in percent
let fr_ip = @m.xfr.xcore.xoffset.xstp.msky130_fd_pr__nfet_01v8[id]
let fr_in = @m.xfr.xcore.xoffset.xstn.msky130_fd_pr__nfet_01v8[id]
let lp_ip = @m.xlp.xcore.xoffset.xstp.msky130_fd_pr__nfet_01v8[id]
let lp_in = @m.xlp.xcore.xoffset.xstn.msky130_fd_pr__nfet_01v8[id]
let fr_slice_ua = 1e6*(fr_ip + fr_in)
let lp_slice_ua = 1e6*(lp_ip + lp_in)
let fr_range_pct = 100*abs(fr_ip - fr_in)/(fr_ip + fr_in)
let lp_range_pct = 100*abs(lp_ip - lp_in)/(lp_ip + lp_in)
let range_pct = max(fr_range_pct, lp_range_pct)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "fr_mv = $&fr_mv"
echo "lp_mv = $&lp_mv"
echo "fr_residual_mv = $&fr_residual_mv"
echo "lp_residual_mv = $&lp_residual_mv"
echo "residual_mv = $&residual_mv"
echo "fr_slice_ua = $&fr_slice_ua"
echo "lp_slice_ua = $&lp_slice_ua"
echo "fr_range_pct = $&fr_range_pct"
echo "lp_range_pct = $&lp_range_pct"
echo "range_pct = $&range_pct"
rusage
.endc

.end
