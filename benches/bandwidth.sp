dhowpulse core bandwidth from each input, both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply and mode levels
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vfr  fr   0 {vdd}
vlp  lp   0 0

* ----------------------------------------------------------------------------
* One bias, input network, core and Gm load per path and mode
* ----------------------------------------------------------------------------
* The inputs are fed as in dhp_channel, from 50 ohm sources through the
* coupling capacitors and the bias resistors. The swept input carries the AC.
* The other input holds 100 mV DC differential, applied in series with its
* bias resistors because the coupling capacitors block it.
.subckt path vdd mode out_p out_n rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Received input
vrx_p   rxs_p  0       dc 0 ac {rx_ac/2}
vrx_n   rxs_n  0       dc 0 ac {rx_ac/2} 180
rsrx_p  rxs_p  rx_p    50
rsrx_n  rxs_n  rx_n    50
xcrx_p  rx_p   rxi_p   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vrxr_p  rxr_p  vcm_rx  dc {rx_dc/2}
vrxr_n  rxr_n  vcm_rx  dc {-rx_dc/2}
xrrx_p  rxi_p  rxr_p   0 sky130_fd_pr__res_high_po w=0.35 l=300
xrrx_n  rxi_n  rxr_n   0 sky130_fd_pr__res_high_po w=0.35 l=300

* Template input
vtpl_p  tpls_p 0       dc 0 ac {tpl_ac/2}
vtpl_n  tpls_n 0       dc 0 ac {tpl_ac/2} 180
rstpl_p tpls_p tpl_p   50
rstpl_n tpls_n tpl_n   50
xctpl_p tpl_p  tpli_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vtplr_p tplr_p vcm_tpl dc {tpl_dc/2}
vtplr_n tplr_n vcm_tpl dc {-tpl_dc/2}
xrtpl_p tpli_p tplr_p  0 sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_n tpli_n tplr_n  0 sky130_fd_pr__res_high_po w=0.35 l=300

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb 0 mode dhp_core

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

* KLU gives the figures of Sparse to every printed digit (ss) in a quarter
* of the time.
.options klu
.ac dec 40 1meg 20g

.control
save fr_rx_p fr_rx_n fr_tpl_p fr_tpl_n lp_rx_p lp_rx_n lp_tpl_p lp_tpl_n
run

* ----------------------------------------------------------------------------
* Low-frequency gain and -3 dB point of each path
* ----------------------------------------------------------------------------
* The pass-band gain is read at 20 MHz, a decade above the coupling corner.
* A measure that fails leaves its figure out, so no stale value is printed.
let db_fr_rx = db(v(fr_rx_p) - v(fr_rx_n))
meas ac fr_gain_db find db_fr_rx at=20e6
let fr_rx_mhz = 0
if length(fr_gain_db) > 0
  let target = fr_gain_db - 3
  meas ac fr_rx_hz when db_fr_rx=$&target fall=1
  if length(fr_rx_hz) > 0
    let fr_rx_mhz = fr_rx_hz / 1e6
  end
end

let db_fr_tpl = db(v(fr_tpl_p) - v(fr_tpl_n))
meas ac fr_tpl_gain_db find db_fr_tpl at=20e6
let fr_tpl_mhz = 0
if length(fr_tpl_gain_db) > 0
  let target = fr_tpl_gain_db - 3
  meas ac fr_tpl_hz when db_fr_tpl=$&target fall=1
  if length(fr_tpl_hz) > 0
    let fr_tpl_mhz = fr_tpl_hz / 1e6
  end
end

let db_lp_rx = db(v(lp_rx_p) - v(lp_rx_n))
meas ac lp_gain_db find db_lp_rx at=20e6
let lp_rx_mhz = 0
if length(lp_gain_db) > 0
  let target = lp_gain_db - 3
  meas ac lp_rx_hz when db_lp_rx=$&target fall=1
  if length(lp_rx_hz) > 0
    let lp_rx_mhz = lp_rx_hz / 1e6
  end
end

let db_lp_tpl = db(v(lp_tpl_p) - v(lp_tpl_n))
meas ac lp_tpl_gain_db find db_lp_tpl at=20e6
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

* Curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata bandwidth.txt db_fr_rx db_fr_tpl db_lp_rx db_lp_tpl
rusage
.endc

.end
