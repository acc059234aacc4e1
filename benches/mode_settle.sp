dhowpulse multiplier output offset after each mode change

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply and mode sequence
* ----------------------------------------------------------------------------
* Full-rate, low-power from 0.2 us, full-rate again from 2.2 us. The edges
* are as fast as those of the sequencer's drivers.
vdd   vdd  0 {vdd}
vmode mode 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 2200n 0 2200.1n {vdd})

* ----------------------------------------------------------------------------
* Bias, core and Gm load, inputs at their own vcm levels
* ----------------------------------------------------------------------------
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
erx_p  rx_p  0 vcm_rx  0 1
erx_n  rx_n  0 vcm_rx  0 1
etpl_p tpl_p 0 vcm_tpl 0 1
etpl_n tpl_n 0 vcm_tpl 0 1
xcore  vdd 0 rx_p rx_n tpl_p tpl_n out_p out_n vcm_ref ib_mult ib_cmfb 0 mode dhp_core

* Gm stage integrating, its capacitors held 0.3 V down the droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint

.tran 0.2n 3200n

.control
save out_p out_n
run

* ----------------------------------------------------------------------------
* Settling of the differential output offset after each change
* ----------------------------------------------------------------------------
* The final level of each mode is the mean over the last 100 ns before the
* next change. Settling ends at the last crossing of the 0.5 mV band around
* it, and is counted in symbols of the new mode (40 ns low-power, 10 ns
* full-rate). A waveform that never leaves the band has settled at once.
let offset = v(out_p) - v(out_n)
let tolerance = 0.5e-3
meas tran lp_final_v avg offset from=2100n to=2200n
meas tran fr_final_v avg offset from=3100n to=3200n

let lp_ok = 0
if length(lp_final_v) > 0
  let lp_dev = abs(offset - lp_final_v)
  meas tran lp_dev_max max lp_dev from=200n to=2200n
  if length(lp_dev_max) > 0
    if lp_dev_max < tolerance
      let lp_settle_ns = 0
      let lp_ok = 1
    else
      meas tran lp_last when lp_dev=$&tolerance cross=LAST from=200n to=2200n
      if length(lp_last) > 0
        let lp_settle_ns = lp_last * 1e9 - 200
        let lp_ok = 1
      end
    end
  end
end

let fr_ok = 0
if length(fr_final_v) > 0
  let fr_dev = abs(offset - fr_final_v)
  meas tran fr_dev_max max fr_dev from=2200n to=3200n
  if length(fr_dev_max) > 0
    if fr_dev_max < tolerance
      let fr_settle_ns = 0
      let fr_ok = 1
    else
      meas tran fr_last when fr_dev=$&tolerance cross=LAST from=2200n to=3200n
      if length(fr_last) > 0
        let fr_settle_ns = fr_last * 1e9 - 2200
        let fr_ok = 1
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if lp_ok > 0
  let lp_settle_symbols = lp_settle_ns / 40
  let lp_final_mv = lp_final_v * 1e3
  echo "lp_final_mv = $&lp_final_mv"
  echo "lp_settle_ns = $&lp_settle_ns"
  echo "lp_settle_symbols = $&lp_settle_symbols"
end
if fr_ok > 0
  let fr_settle_symbols = fr_settle_ns / 10
  let fr_final_mv = fr_final_v * 1e3
  echo "fr_final_mv = $&fr_final_mv"
  echo "fr_settle_ns = $&fr_settle_ns"
  echo "fr_settle_symbols = $&fr_settle_symbols"
end
rusage
.endc

.end
