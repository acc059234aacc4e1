dhowpulse output offset loop, residual offset and range in both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vlp   lp   0 0
vstb  stb  0 {vdd}

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
* As in the psrr bench, but the template has no DC, as in use. Each hold node
* is pulled to its own bench source by a conductance set from gpin. It is
* 1 nS while the loop finds its fixed point and 1 mS once the loop is open,
* because at ff the switch leakage into a hold node is near 1 nA.
.subckt chain vdd mode stb out_p out_n hset_fr hset_lp gpin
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
bhfr   xcore.hold_fr 0 i = v(gpin)*(v(xcore.hold_fr) - v(hset_fr))
bhlp   xcore.hold_lp 0 i = v(gpin)*(v(xcore.hold_lp) - v(hset_lp))

eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd stb mode ib_gm dhp_gmint
.ends chain

* Hold presets, altered once the loop's fixed point is known
vfrfr hfr_fr 0 1
vfrlp hfr_lp 0 1
vlpfr hlp_fr 0 1
vlplp hlp_lp 0 1
vgpin gpin 0 1e-9
xfr vdd vdd stb fr_p fr_n hfr_fr hfr_lp gpin chain
xlp vdd lp  stb lp_p lp_n hlp_fr hlp_lp gpin chain

.control
save all

* ----------------------------------------------------------------------------
* Fixed point with the loop closed
* ----------------------------------------------------------------------------
* With strobe held high the sense switches and the pump stay on, so the
* operating point is the loop's fixed point. The idle hold of each chain is
* cleared to its hold_ref.
op
let fr_hold = v(xfr.xcore.hold_fr)
let lp_hold = v(xlp.xcore.hold_lp)
let fr_ref  = v(xfr.xcore.hold_ref)
let lp_ref  = v(xlp.xcore.hold_ref)
let fr_closed_mv = 1e3*(v(fr_p) - v(fr_n))
let lp_closed_mv = 1e3*(v(lp_p) - v(lp_n))
set fr_closed = "$&fr_closed_mv"
set lp_closed = "$&lp_closed_mv"
echo "fr_hold_v = $&fr_hold"
echo "lp_hold_v = $&lp_hold"
echo "fr_hold_ref_v = $&fr_ref"
echo "lp_hold_ref_v = $&lp_ref"

* ----------------------------------------------------------------------------
* Held correction, loop open
* ----------------------------------------------------------------------------
alter vfrfr dc = $&fr_hold
alter vfrlp dc = $&fr_ref
alter vlpfr dc = $&lp_ref
alter vlplp dc = $&lp_hold
alter vstb dc = 0
alter vgpin dc = 1e-3
op

let fr_mv = 1e3*(v(fr_p) - v(fr_n))
let lp_mv = 1e3*(v(lp_p) - v(lp_n))
let fr_residual_mv = abs(fr_mv)
let lp_residual_mv = abs(lp_mv)
let residual_mv = max(fr_residual_mv, lp_residual_mv)
let held_error_mv = max(abs(fr_mv - $fr_closed), abs(lp_mv - $lp_closed))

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
echo "held_error_mv = $&held_error_mv"
echo "fr_slice_ua = $&fr_slice_ua"
echo "lp_slice_ua = $&lp_slice_ua"
echo "fr_range_pct = $&fr_range_pct"
echo "lp_range_pct = $&lp_range_pct"
echo "range_pct = $&range_pct"
rusage
.endc

.end
