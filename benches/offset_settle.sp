dhowpulse output offset loop, settling from preset holds and across mode changes

.include $ROOT/cells/dhp_core.spice
.include $ROOT/benches/hold_preset.spice

* ----------------------------------------------------------------------------
* Supply, mode and strobe
* ----------------------------------------------------------------------------
* Strobe is high for the last clock of each 5-clock full-rate symbol and for
* the last 4 clocks of each 20-clock low-power symbol. The mode changes only
* at multiples of 40 ns, where both trains end a symbol. vhigh holds strobe
* high for the operating points that find the loop's fixed points.
vdd   vdd   0 {vdd}
vmpwl mode  0 pwl(0 {vdd} 1 {vdd})
vsfr  sfr   0 pulse(0 {vdd} 8n   50p 50p 1.95n 10n)
vslp  slp   0 pulse(0 {vdd} 32n  50p 50p 7.95n 40n)
vhigh high  0 1
bstb  stb   0 v = v(high) > 0.5 ? {vdd} : (v(mode) > {vdd/2} ? v(sfr) : v(slp))

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
.subckt chain vdd mode stb out_p out_n on set_fr set_lp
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

* The presets act only in the operating points. In the transient their
* low-passes keep the currents of the last operating point, which are zero.
xhold  out_p out_n xcore.hold_fr xcore.hold_lp xcore.hold_ref xcore.xoffset.sense_p xcore.xoffset.sense_n mode on set_fr set_lp hold_preset

eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd stb mode ib_gm dhp_gmint
.ends chain

von   on    0 1
vsetf setf  0 0
vsetl setl  0 0
x1 vdd mode stb out_p out_n on setf setl chain

.control
save v(out_p) v(out_n) v(vdd) v(x1.xcore.hold_fr) v(x1.xcore.hold_lp) v(x1.xcore.hold_ref)

* Full-rate from its preset, low-power from its own, then full-rate again,
* which finds its hold where it was left but waits for the multiplier's own
* settling after the mode change. The presets are offsets of the hold from
* its fixed point, on opposite sides in the two modes.
let fr_symbols    = 64
let lp_symbols    = 24
let fr2_symbols   = 12
let fr_preset_mv  = 12
let lp_preset_mv  = -10

* ----------------------------------------------------------------------------
* Fixed points, strobe held high
* ----------------------------------------------------------------------------
op
let vddv = v(vdd)
set vddv = "$&vddv"
let fr_fixed = v(x1.xcore.hold_fr) - v(x1.xcore.hold_ref)
let fr_fixed_mv = 1e3*(v(out_p) - v(out_n))
set fr_fixed = "$&fr_fixed"
set fr_fixed_mv = "$&fr_fixed_mv"
alter vmpwl pwl = [ 0 0 1 0 ]
op
let lp_fixed = v(x1.xcore.hold_lp) - v(x1.xcore.hold_ref)
let lp_fixed_mv = 1e3*(v(out_p) - v(out_n))
set lp_fixed = "$&lp_fixed"
set lp_fixed_mv = "$&lp_fixed_mv"
echo "fr_fixed_mv = $fr_fixed_mv"
echo "lp_fixed_mv = $lp_fixed_mv"

* ----------------------------------------------------------------------------
* Transient from the presets
* ----------------------------------------------------------------------------
let fr_set = $fr_fixed + fr_preset_mv*1e-3
let lp_set = $lp_fixed + lp_preset_mv*1e-3
alter vsetf dc = $&fr_set
alter vsetl dc = $&lp_set
alter von dc = 0
alter vhigh dc = 0
let tchange1 = fr_symbols*10n
let tchange1e = tchange1 + 50p
let tchange2 = tchange1 + lp_symbols*40n
let tchange2e = tchange2 + 50p
let tstop = tchange2 + fr2_symbols*10n
alter vmpwl pwl = [ 0 $vddv $&tchange1 $vddv $&tchange1e 0 $&tchange2 0 $&tchange2e $vddv ]
tran 50p $&tstop 0 100p

* ----------------------------------------------------------------------------
* Settling, in symbols
* ----------------------------------------------------------------------------
* The differential output is read 0.1 ns before each strobe falls, where
* C_az samples it, and compared with the fixed point of its mode. A phase
* has settled from the first symbol after which every reading lies within
* tol of it. The step is the largest change between two readings of a
* phase, from its fifth symbol, after the multiplier has settled from the
* start or the mode change. A failed measure, or a phase that never settles, prints no figure.
let od_mv = 1e3*(v(out_p) - v(out_n))
let tol = 1
let t0 = 0
let period = 10n
let count = fr_symbols
let fixed = $fr_fixed_mv
let phase = 1
let ok = 1
let settled = 0*vector(3)
let step = 0*vector(3)
let first = 0*vector(3)
let final = 0*vector(3)
while phase <= 3
  let last_out = 0
  let k = 1
  while k <= count
    let tk = t0 + k*period - 0.1n
    meas tran od_at_strobe find od_mv at=$&tk
    if length(od_at_strobe) = 0
      let ok = 0
    else
      let error = od_at_strobe - fixed
      if abs(error) > tol
        let last_out = k
      end
      if k = 1
        let first[phase - 1] = error
      end
      if k > 4
        if abs(od_at_strobe - previous) > step[phase - 1]
          let step[phase - 1] = abs(od_at_strobe - previous)
        end
      end
      let previous = od_at_strobe
      let final[phase - 1] = error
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
    let fixed = $lp_fixed_mv
  else
    let period = 10n
    let count = fr2_symbols
    let fixed = $fr_fixed_mv
  end
  let phase = phase + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ok > 0
  let fr_start_mv = first[0]
  let lp_start_mv = first[1]
  let fr_final_mv = final[0]
  let lp_final_mv = final[1]
  let fr2_final_mv = final[2]
  let fr_step_mv = step[0]
  let lp_step_mv = step[1]
  echo "fr_start_mv = $&fr_start_mv"
  echo "lp_start_mv = $&lp_start_mv"
  echo "fr_final_mv = $&fr_final_mv"
  echo "lp_final_mv = $&lp_final_mv"
  echo "fr2_final_mv = $&fr2_final_mv"
  echo "fr_step_mv = $&fr_step_mv"
  echo "lp_step_mv = $&lp_step_mv"
  if settled[0] > 0
    let fr_preset_symbols = settled[0]
    echo "fr_preset_symbols = $&fr_preset_symbols"
  end
  if settled[1] > 0
    let lp_preset_symbols = settled[1]
    echo "lp_preset_symbols = $&lp_preset_symbols"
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
