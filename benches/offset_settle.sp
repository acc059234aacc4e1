dhowpulse output offset loop, settling from a cleared hold and after mode changes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
* Strobe is high for the last clock of each 5-clock full-rate symbol and for
* the last 4 clocks of each 20-clock low-power symbol. The mode changes only
* at multiples of 40 ns, where both trains end a symbol.
* The operating points before the transient hold strobe high (vclose) and
* choose the mode (vlpop), so that they find each mode's fixed point.
vdd   vdd   0 {vdd}
vmpwl mpwl  0 pwl(0 {vdd} 1 {vdd})
vlpop lpop  0 0
bmode mode  0 v = v(lpop) > 0.5 ? 0 : v(mpwl)
vsfr  sfr   0 pulse(0 {vdd} 8n   50p 50p 1.95n 10n)
vslp  slp   0 pulse(0 {vdd} 32n  50p 50p 7.95n 40n)
vclose close 0 0
bstb  stb   0 v = v(close) > 0.5 ? {vdd} : (v(mode) > {vdd/2} ? v(sfr) : v(slp))
vgpin gpin  0 pwl(0 1e-3 0.2n 1e-3 0.3n 0)

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
.subckt chain vdd mode stb out_p out_n hset_fr hset_lp gpin
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

rsrx_p  0      rx_p   50
rsrx_n  0      rx_n   50
xcrx_p  rx_p   rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrrx_n  rxi_n  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100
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

vhfr hfr 0 1
vhlp hlp 0 1
x1 vdd mode stb out_p out_n hfr hlp gpin chain

.control
save v(out_p) v(out_n) v(vdd) v(x1.xcore.hold_fr) v(x1.xcore.hold_lp) v(x1.xcore.hold_ref)

* Full-rate from a cleared hold, low-power from its fixed point, full-rate
* again. The first phase is long enough for the worst seed.
let fr_symbols  = 120
let lp_symbols  = 10
let fr2_symbols = 10

* ----------------------------------------------------------------------------
* Fixed point of each mode, loop closed
* ----------------------------------------------------------------------------
alter vgpin pwl = [ 0 1e-9 1 1e-9 ]
alter vclose dc = 1
op
let fr_fixed_mv = 1e3*(v(out_p) - v(out_n))
let fr_hold = v(x1.xcore.hold_fr)
set fr_fixed = "$&fr_fixed_mv"
alter vlpop dc = 1
op
let lp_fixed_mv = 1e3*(v(out_p) - v(out_n))
let lp_ref = v(x1.xcore.hold_ref)
let lp_hold = v(x1.xcore.hold_lp) - lp_ref
set lp_fixed = "$&lp_fixed_mv"
echo "fr_fixed_mv = $fr_fixed"
echo "lp_fixed_mv = $lp_fixed"

* ----------------------------------------------------------------------------
* Transient, full-rate hold cleared to hold_ref
* ----------------------------------------------------------------------------
* Each hold capacitor returns to hold_ref, which sits a little higher in
* low-power. The low-power hold is therefore preset at its fixed point
* relative to the full-rate hold_ref of the first operating point.
alter vlpop dc = 0
alter vclose dc = 0
op
let ref = v(x1.xcore.hold_ref)
let lp_hold = lp_hold + ref
alter vhfr dc = $&ref
alter vhlp dc = $&lp_hold
alter vclose dc = 0
alter vgpin pwl = [ 0 1e-3 0.2n 1e-3 0.3n 0 ]
let vddv = v(vdd)
let tchange1 = fr_symbols*10n
let tchange1e = tchange1 + 50p
let tchange2 = tchange1 + lp_symbols*40n
let tchange2e = tchange2 + 50p
let tstop = tchange2 + fr2_symbols*10n
alter vmpwl pwl = [ 0 $&vddv $&tchange1 $&vddv $&tchange1e 0 $&tchange2 0 $&tchange2e $&vddv ]
tran 50p $&tstop 0 100p

* ----------------------------------------------------------------------------
* Settling, in symbols
* ----------------------------------------------------------------------------
* The differential output is read 0.1 ns before each strobe falls, where
* C_az samples it. A phase has settled from the first symbol after which
* every reading lies within 1 mV, two steps, of that mode's fixed point. A
* measure that fails, or a phase that never settles, prints no figure.
let od_mv = 1e3*(v(out_p) - v(out_n))
let tol = 1
let t0 = 0
let period = 10n
let count = fr_symbols
let fixed = $fr_fixed
let phase = 1
let ok = 1
let fr_clear_symbols = -1
let lp_change_symbols = -1
let fr_change_symbols = -1
while phase <= 3
  let last_out = count
  let k = 1
  while k <= count
    let tk = t0 + k*period - 0.1n
    meas tran od_at_strobe find od_mv at=$&tk
    if length(od_at_strobe) = 0
      let ok = 0
    else
      if abs(od_at_strobe - fixed) > tol
        let last_out = k
      end
      if phase = 1 and k = count
        let fr_transient_error_mv = abs(od_at_strobe - fixed)
      end
    end
    let k = k + 1
  end
  if last_out < count
    if phase = 1
      let fr_clear_symbols = last_out + 1
    end
    if phase = 2
      let lp_change_symbols = last_out + 1
    end
    if phase = 3
      let fr_change_symbols = last_out + 1
    end
  end
  let t0 = t0 + count*period
  if phase = 1
    let period = 40n
    let count = lp_symbols
    let fixed = $lp_fixed
  else
    let period = 10n
    let count = fr2_symbols
    let fixed = $fr_fixed
  end
  let phase = phase + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ok > 0
  if fr_clear_symbols > 0
    echo "fr_clear_symbols = $&fr_clear_symbols"
    echo "fr_transient_error_mv = $&fr_transient_error_mv"
  end
  if lp_change_symbols > 0
    echo "lp_change_symbols = $&lp_change_symbols"
  end
  if fr_change_symbols > 0
    echo "fr_change_symbols = $&fr_change_symbols"
  end
end
rusage
.endc
.end
