dhowpulse core bandwidth from each input, both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply and mode levels
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vfr  fr   0 {vdd}
vlp  lp   0 0

* ----------------------------------------------------------------------------
* One bias, core and Gm load per path and mode
* ----------------------------------------------------------------------------
* Each input sits on a copy of its own bias's vcm level. The swept input
* carries the AC, and the other input holds 100 mV DC differential.
.subckt path vdd mode out_p out_n rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

erx_p  rxs_p  0      vcm_rx  0 1
erx_n  rxs_n  0      vcm_rx  0 1
etpl_p tpls_p 0      vcm_tpl 0 1
etpl_n tpls_n 0      vcm_tpl 0 1
vrx_p  rx_p   rxs_p  dc {rx_dc/2}   ac {rx_ac/2}
vrx_n  rx_n   rxs_n  dc {-rx_dc/2}  ac {rx_ac/2}  180
vtpl_p tpl_p  tpls_p dc {tpl_dc/2}  ac {tpl_ac/2}
vtpl_n tpl_n  tpls_n dc {-tpl_dc/2} ac {tpl_ac/2} 180

xcore  vdd 0 rx_p rx_n tpl_p tpl_n out_p out_n vcm_ref ib_mult ib_cmfb dhp_core

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint
.ends path

xfr_rx  vdd fr fr_rx_p  fr_rx_n  path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xfr_tpl vdd fr fr_tpl_p fr_tpl_n path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0
xlp_rx  vdd lp lp_rx_p  lp_rx_n  path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xlp_tpl vdd lp lp_tpl_p lp_tpl_n path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0

.ac dec 40 1meg 20g

.control
save fr_rx_p fr_rx_n fr_tpl_p fr_tpl_n lp_rx_p lp_rx_n lp_tpl_p lp_tpl_n
run

* ----------------------------------------------------------------------------
* Low-frequency gain and -3 dB point of each path
* ----------------------------------------------------------------------------
* A measure that fails leaves its figure out, so no stale value is printed.
let db_fr_rx = db(v(fr_rx_p) - v(fr_rx_n))
meas ac fr_gain_db find db_fr_rx at=1e6
let fr_rx_mhz = 0
if length(fr_gain_db) > 0
  let target = fr_gain_db - 3
  meas ac fr_rx_hz when db_fr_rx=$&target fall=1
  if length(fr_rx_hz) > 0
    let fr_rx_mhz = fr_rx_hz / 1e6
  end
end

let db_fr_tpl = db(v(fr_tpl_p) - v(fr_tpl_n))
meas ac fr_tpl_gain_db find db_fr_tpl at=1e6
let fr_tpl_mhz = 0
if length(fr_tpl_gain_db) > 0
  let target = fr_tpl_gain_db - 3
  meas ac fr_tpl_hz when db_fr_tpl=$&target fall=1
  if length(fr_tpl_hz) > 0
    let fr_tpl_mhz = fr_tpl_hz / 1e6
  end
end

let db_lp_rx = db(v(lp_rx_p) - v(lp_rx_n))
meas ac lp_gain_db find db_lp_rx at=1e6
let lp_rx_mhz = 0
if length(lp_gain_db) > 0
  let target = lp_gain_db - 3
  meas ac lp_rx_hz when db_lp_rx=$&target fall=1
  if length(lp_rx_hz) > 0
    let lp_rx_mhz = lp_rx_hz / 1e6
  end
end

let db_lp_tpl = db(v(lp_tpl_p) - v(lp_tpl_n))
meas ac lp_tpl_gain_db find db_lp_tpl at=1e6
let lp_tpl_mhz = 0
if length(lp_tpl_gain_db) > 0
  let target = lp_tpl_gain_db - 3
  meas ac lp_tpl_hz when db_lp_tpl=$&target fall=1
  if length(lp_tpl_hz) > 0
    let lp_tpl_mhz = lp_tpl_hz / 1e6
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if fr_rx_mhz > 0
  echo "fr_rx_mhz = $&fr_rx_mhz"
end
if fr_tpl_mhz > 0
  echo "fr_tpl_mhz = $&fr_tpl_mhz"
end
if lp_rx_mhz > 0
  echo "lp_rx_mhz = $&lp_rx_mhz"
end
if lp_tpl_mhz > 0
  echo "lp_tpl_mhz = $&lp_tpl_mhz"
end
if fr_rx_mhz > 0 and fr_tpl_mhz > 0
  let fr_mhz = min(fr_rx_mhz, fr_tpl_mhz)
  echo "fr_mhz = $&fr_mhz"
end
if lp_rx_mhz > 0 and lp_tpl_mhz > 0
  let lp_mhz = min(lp_rx_mhz, lp_tpl_mhz)
  echo "lp_mhz = $&lp_mhz"
end
rusage
.endc

.end
