dhowpulse output offset loop, settling from preset holds and across mode changes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
* Strobe is high for the last clock of each 5-clock full-rate symbol and for
* the last 4 clocks of each 20-clock low-power symbol. The mode changes only
* at multiples of 40 ns, where both trains end a symbol.
vdd   vdd   0 {vdd}
vmpwl mpwl  0 pwl(0 {vdd} 1 {vdd})
vlpop lpop  0 0
bmode mode  0 v = v(lpop) > 0.5 ? 0 : v(mpwl)
vsfr  sfr   0 pulse(0 {vdd} 8n   50p 50p 1.95n 10n)
vslp  slp   0 pulse(0 {vdd} 32n  50p 50p 7.95n 40n)
vstop stop  0 1
bstb  stb   0 v = v(stop) > 0.5 ? 0 : (v(mode) > {vdd/2} ? v(sfr) : v(slp))

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
.subckt chain vdd mode stb out_p out_n gfr nfr sfr glp nlp slp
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

* Hold presets. Each hold is pulled towards hold_ref plus its set level by
* the conductance on its g node, and the n node turns on an ideal null of
* the output offset, which only the operating points use.
bhfr   xcore.hold_fr 0 i = v(gfr)*(v(xcore.hold_fr) - v(xcore.hold_ref) - v(sfr)) - v(nfr)*(v(out_p) - v(out_n))
bhlp   xcore.hold_lp 0 i = v(glp)*(v(xcore.hold_lp) - v(xcore.hold_ref) - v(slp)) - v(nlp)*(v(out_p) - v(out_n))

eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd stb mode ib_gm dhp_gmint
.ends chain

vgfr gfr 0 0
vnfr nfr 0 1e-3
vsfr0 sfr0 0 0
vglp glp 0 1e-3
vnlp nlp 0 0
vslp0 slp0 0 0
x1 vdd mode stb out_p out_n gfr nfr sfr0 glp nlp slp0 chain

.control
save v(out_p) v(out_n) v(x1.xcore.hold_fr) v(x1.xcore.hold_lp) v(x1.xcore.hold_ref)

* Full-rate from its preset, low-power from its own preset, then full-rate
* again, which should find its hold where it was left but must wait for the
* multiplier's own settling after the mode change. The presets are
* levels at the hold, about half of that at the output.
let fr_symbols   = 60
let lp_symbols   = 45
let fr2_symbols  = 50
let fr_preset_mv = 30
let lp_preset_mv = 12

* ----------------------------------------------------------------------------
* Null of each mode and its presets
* ----------------------------------------------------------------------------
* With strobe low, an ideal null holds the outputs equal, which gives the
* hold level of a loop with no offset. The presets lie beyond it on
* opposite sides in the two modes.
op
let fr_null = v(x1.xcore.hold_fr) - v(x1.xcore.hold_ref)
set fr_null = "$&fr_null"
alter vnfr dc = 0
alter vgfr dc = 1e-3
alter vglp dc = 0
alter vnlp dc = 1e-3
alter vlpop dc = 1
op
let lp_null = v(x1.xcore.hold_lp) - v(x1.xcore.hold_ref)
set lp_null = "$&lp_null"
let fr_set = $fr_null + $&fr_preset_mv*1e-3
let lp_set = $lp_null - $&lp_preset_mv*1e-3
set fr_set = "$&fr_set"
set lp_set = "$&lp_set"
echo "fr_null_v = $fr_null"
echo "lp_null_v = $lp_null"

alter vnlp dc = 0
alter vglp dc = 1e-3
alter vslp0 dc = $lp_set
op
let lp_start_mv = 1e3*(v(out_p) - v(out_n))
echo "lp_start_mv = $&lp_start_mv"
alter vlpop dc = 0
alter vsfr0 dc = $fr_set
op
let fr_start_mv = 1e3*(v(out_p) - v(out_n))
echo "fr_start_mv = $&fr_start_mv"

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The presets let go 0.3 ns into the run, before the first strobe.
alter vstop dc = 0
alter vgfr pwl = [ 0 1e-3 0.2n 1e-3 0.3n 0 ]
alter vglp pwl = [ 0 1e-3 0.2n 1e-3 0.3n 0 ]
let vddv = 1.8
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
* every reading lies within tol of zero. The step is the largest change
* between readings over the last eight symbols of a phase. A failed measure,
* or a phase that never settles, prints no figure.
let od_mv = 1e3*(v(out_p) - v(out_n))
let tol = 2
let t0 = 0
let period = 10n
let count = fr_symbols
let phase = 1
let ok = 1
let settled = 0*vector(3)
let step = 0*vector(3)
let final = 0*vector(3)
while phase <= 3
  let last_out = count
  let previous = 0
  let k = 1
  while k <= count
    let tk = t0 + k*period - 0.1n
    meas tran od_at_strobe find od_mv at=$&tk
    if length(od_at_strobe) = 0
      let ok = 0
    else
      if abs(od_at_strobe) > tol
        let last_out = k
      end
      if k > count - 8
        if abs(od_at_strobe - previous) > step[phase - 1]
          let step[phase - 1] = abs(od_at_strobe - previous)
        end
      end
      let previous = od_at_strobe
      let final[phase - 1] = od_at_strobe
    end
    let k = k + 1
  end
  if last_out < count
    let settled[phase - 1] = last_out + 1
  end
  let t0 = t0 + count*period
  if phase = 1
    let period = 40n
    let count = lp_symbols
  else
    let period = 10n
    let count = fr2_symbols
  end
  let phase = phase + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ok > 0
  let fr_final_mv = final[0]
  let lp_final_mv = final[1]
  echo "fr_final_mv = $&fr_final_mv"
  echo "lp_final_mv = $&lp_final_mv"
  if settled[0] > 0
    let fr_preset_symbols = settled[0]
    let fr_step_mv = step[0]
    echo "fr_preset_symbols = $&fr_preset_symbols"
    echo "fr_step_mv = $&fr_step_mv"
  end
  if settled[1] > 0
    let lp_preset_symbols = settled[1]
    let lp_step_mv = step[1]
    echo "lp_preset_symbols = $&lp_preset_symbols"
    echo "lp_step_mv = $&lp_step_mv"
  end
  if settled[2] > 0
    let fr_return_symbols = settled[2]
    echo "fr_return_symbols = $&fr_return_symbols"
  end
  if settled[0] > 0 and settled[1] > 0 and settled[2] > 0
    let symbols = vecmax(settled)
    echo "symbols = $&symbols"
  end
end
rusage
.endc
.end
