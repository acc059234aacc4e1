dhowpulse output offset loop, residual offset and range in both modes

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

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
* As in the psrr bench, but the template has no DC, as in use.
.subckt chain vdd mode stb out_p out_n on
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Received input
rsrx_p  0      rx_p   50
rsrx_n  0      rx_n   50
xcrx_p  rx_p   rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrrx_n  rxi_n  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100

* Template input
rstpl_p 0      tpl_p  50
rstpl_n 0      tpl_n  50
xctpl_p tpl_p  tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrtpl_p tpli_p vcm_tpl 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrtpl_n tpli_n vcm_tpl 0 sky130_fd_pr__res_high_po w=0.35 l=100

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb stb mode dhp_core

* The other mode's hold sits at hold_ref. The Gm stage draws no DC current
* from the outputs, so it is left out.
xhold  out_p out_n xcore.hold_fr xcore.hold_lp xcore.hold_ref xcore.xoffset.sense_p xcore.xoffset.sense_n mode on 0 0 hold_preset
.ends chain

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
