dhowpulse output offset loop, residual offset and range in both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
* One full-rate strobe serves both chains, because the comparator fires at
* the same delay after strobe rises in either mode.
vdd   vdd  0 {vdd}
vlp   lp   0 0
vstb  stb  0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 10n)

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
* As in the psrr bench, but the template has no DC, as in use. Each hold is
* pulled towards hold_ref plus its set level by the conductance on its g
* node, and the n node turns on an ideal null of the output offset. The
* sense nodes are set to the outputs in the operating point, where only
* open switches touch them, as after the strobes before.
.subckt chain vdd mode stb out_p out_n gfr nfr sfr glp nlp slp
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

* Hold presets
bhfr   xcore.hold_fr 0 i = v(gfr)*(v(xcore.hold_fr) - v(xcore.hold_ref) - v(sfr)) - v(nfr)*(v(out_p) - v(out_n))
bhlp   xcore.hold_lp 0 i = v(glp)*(v(xcore.hold_lp) - v(xcore.hold_ref) - v(slp)) - v(nlp)*(v(out_p) - v(out_n))

* Sense nodes, DC only
bsep   sep   0 v = v(xcore.xoffset.sense_p) - v(out_p)
besn   sen   0 v = v(xcore.xoffset.sense_n) - v(out_n)
rsep   sep   sepd 1e9
csep   sepd  0    1
rsen   sen   send 1e9
csen   send  0    1
bsp    xcore.xoffset.sense_p 0 i = 1e-3*v(sepd)
bsn    xcore.xoffset.sense_n 0 i = 1e-3*v(send)

eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd stb mode ib_gm dhp_gmint
.ends chain

* Preset controls
vg     g     0 0
vn     n     0 1e-3
vz     z     0 0
vsetfr setfr 0 0
vsetlp setlp 0 0
xfr vdd vdd stb fr_p fr_n g n setfr g z z  chain
xlp vdd lp  stb lp_p lp_n g z z     g n setlp chain

.control
save fr_p fr_n lp_p lp_n xfr.xcore.hold_fr xfr.xcore.hold_ref xlp.xcore.hold_lp xlp.xcore.hold_ref xfr.xcore.xoffset.lat_p xfr.xcore.xoffset.lat_n xlp.xcore.xoffset.lat_p xlp.xcore.xoffset.lat_n

* ----------------------------------------------------------------------------
* Ideal null, strobe low
* ----------------------------------------------------------------------------
op
let fr_null = v(xfr.xcore.hold_fr) - v(xfr.xcore.hold_ref)
let lp_null = v(xlp.xcore.hold_lp) - v(xlp.xcore.hold_ref)
let fr_lo = fr_null - 0.024
let fr_hi = fr_null + 0.024
let lp_lo = lp_null - 0.024
let lp_hi = lp_null + 0.024
set fr_lo = "$&fr_lo"
set fr_hi = "$&fr_hi"
set lp_lo = "$&lp_lo"
set lp_hi = "$&lp_hi"
set fr_up = 0
set fr_down = 0
set lp_up = 0
set lp_down = 0
set ok = 1

* ----------------------------------------------------------------------------
* Comparator threshold, by bisection of the held level
* ----------------------------------------------------------------------------
* Each step holds both holds firmly at the midpoints of their ranges and
* reads the comparator's decision on one strobe. An up decision (lat_n low)
* means the loop would raise the hold. Six steps over +-24 mV at the hold
* leave 0.75 mV, about 0.4 mV at the output, and the figure is read at its
* middle. A search that never sees both
* decisions has found no threshold and prints no figure.
alter vn dc = 0
alter vg dc = 10e-3
repeat 6
  let fr_mid = ($fr_lo + $fr_hi)/2
  let lp_mid = ($lp_lo + $lp_hi)/2
  set fr_mid = "$&fr_mid"
  set lp_mid = "$&lp_mid"
  alter vsetfr dc = $fr_mid
  alter vsetlp dc = $lp_mid
  tran 20p 2.1n
  meas tran fr_dn find v(xfr.xcore.xoffset.lat_n) at=2.05n
  meas tran fr_dp find v(xfr.xcore.xoffset.lat_p) at=2.05n
  meas tran lp_dn find v(xlp.xcore.xoffset.lat_n) at=2.05n
  meas tran lp_dp find v(xlp.xcore.xoffset.lat_p) at=2.05n
  if length(fr_dn) = 0 or length(fr_dp) = 0 or length(lp_dn) = 0 or length(lp_dp) = 0
    set ok = 0
  else
    if fr_dn < fr_dp
      set fr_lo = $fr_mid
      set fr_up = 1
    else
      set fr_hi = $fr_mid
      set fr_down = 1
    end
    if lp_dn < lp_dp
      set lp_lo = $lp_mid
      set lp_up = 1
    else
      set lp_hi = $lp_mid
      set lp_down = 1
    end
  end
end

* ----------------------------------------------------------------------------
* Held at the threshold, strobe low
* ----------------------------------------------------------------------------
let fr_set = ($fr_lo + $fr_hi)/2
let lp_set = ($lp_lo + $lp_hi)/2
alter vsetfr dc = $&fr_set
alter vsetlp dc = $&lp_set
op

let fr_mv = 1e3*(v(fr_p) - v(fr_n))
let lp_mv = 1e3*(v(lp_p) - v(lp_n))
let fr_residual_mv = abs(fr_mv)
let lp_residual_mv = abs(lp_mv)

* Share of the slice that the correction steers, in percent
let fr_ip = @m.xfr.xcore.xoffset.xstp.msky130_fd_pr__nfet_01v8[id]
let fr_in = @m.xfr.xcore.xoffset.xstn.msky130_fd_pr__nfet_01v8[id]
let lp_ip = @m.xlp.xcore.xoffset.xstp.msky130_fd_pr__nfet_01v8[id]
let lp_in = @m.xlp.xcore.xoffset.xstn.msky130_fd_pr__nfet_01v8[id]
let fr_slice_ua = 1e6*(fr_ip + fr_in)
let lp_slice_ua = 1e6*(lp_ip + lp_in)
let fr_range_pct = 100*abs(fr_ip - fr_in)/(fr_ip + fr_in)
let lp_range_pct = 100*abs(lp_ip - lp_in)/(lp_ip + lp_in)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $ok > 0
  echo "fr_slice_ua = $&fr_slice_ua"
  echo "lp_slice_ua = $&lp_slice_ua"
  if $fr_up > 0 and $fr_down > 0
    echo "fr_mv = $&fr_mv"
    echo "fr_residual_mv = $&fr_residual_mv"
    echo "fr_range_pct = $&fr_range_pct"
  end
  if $lp_up > 0 and $lp_down > 0
    echo "lp_mv = $&lp_mv"
    echo "lp_residual_mv = $&lp_residual_mv"
    echo "lp_range_pct = $&lp_range_pct"
  end
  if $fr_up > 0 and $fr_down > 0 and $lp_up > 0 and $lp_down > 0
    let residual_mv = max(fr_residual_mv, lp_residual_mv)
    let range_pct = max(fr_range_pct, lp_range_pct)
    echo "residual_mv = $&residual_mv"
    echo "range_pct = $&range_pct"
  end
end
rusage
.endc

.end
