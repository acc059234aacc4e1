dhowpulse core bandwidth from each input, both modes

.include $ROOT/cells/dhp_core.spice
.include $ROOT/benches/hold_preset.spice

* ----------------------------------------------------------------------------
* Supply and mode levels
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vfr  fr   0 {vdd}
vlp  lp   0 0
vstb stb  0 {vdd}
vhon hon  0 1

* ----------------------------------------------------------------------------
* One bias, input network, core and Gm load per path and mode
* ----------------------------------------------------------------------------
* The inputs are fed as in dhp_channel, from 50 ohm sources through the
* coupling capacitors and the bias resistors. The swept input carries the AC.
* The other input holds 100 mV DC differential, applied in series with its
* bias resistors because the coupling capacitors block it.
.subckt path vdd mode stb hon out_p out_n rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0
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
xrrx_p  rxi_p  rxr_p   0 sky130_fd_pr__res_high_po w=0.35 l=100
xrrx_n  rxi_n  rxr_n   0 sky130_fd_pr__res_high_po w=0.35 l=100

* Template input
vtpl_p  tpls_p 0       dc 0 ac {tpl_ac/2}
vtpl_n  tpls_n 0       dc 0 ac {tpl_ac/2} 180
rstpl_p tpls_p tpl_p   50
rstpl_n tpls_n tpl_n   50
xctpl_p tpl_p  tpli_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vtplr_p tplr_p vcm_tpl dc {tpl_dc/2}
vtplr_n tplr_n vcm_tpl dc {-tpl_dc/2}
xrtpl_p tpli_p tplr_p  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrtpl_n tpli_n tplr_n  0 sky130_fd_pr__res_high_po w=0.35 l=100

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb stb mode dhp_core

* Offset loop holds, found with strobe high and the DC inputs at zero, then
* held
vhsfr  hset_fr 0 0
vhslp  hset_lp 0 0
xhold  out_p out_n xcore.hold_fr xcore.hold_lp xcore.hold_ref xcore.xoffset.sense_p xcore.xoffset.sense_n mode hon hset_fr hset_lp hold_preset

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint
.ends path

xfr_rx  vdd fr stb hon fr_rx_p  fr_rx_n  path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xfr_tpl vdd fr stb hon fr_tpl_p fr_tpl_n path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0
xlp_rx  vdd lp stb hon lp_rx_p  lp_rx_n  path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xlp_tpl vdd lp stb hon lp_tpl_p lp_tpl_n path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0


.control
save fr_rx_p fr_rx_n fr_tpl_p fr_tpl_n lp_rx_p lp_rx_n lp_tpl_p lp_tpl_n xfr_rx.xcore.hold_fr xfr_rx.xcore.hold_lp xfr_rx.xcore.hold_ref xfr_tpl.xcore.hold_fr xfr_tpl.xcore.hold_lp xfr_tpl.xcore.hold_ref xlp_rx.xcore.hold_fr xlp_rx.xcore.hold_lp xlp_rx.xcore.hold_ref xlp_tpl.xcore.hold_fr xlp_tpl.xcore.hold_lp xlp_tpl.xcore.hold_ref

* ----------------------------------------------------------------------------
* Offset correction, found with the DC inputs at zero and then held
* ----------------------------------------------------------------------------
foreach path xfr_rx xfr_tpl xlp_rx xlp_tpl
  alter v.{$path}.vrxr_p dc=0
  alter v.{$path}.vrxr_n dc=0
  alter v.{$path}.vtplr_p dc=0
  alter v.{$path}.vtplr_n dc=0
end
op
foreach path xfr_rx xfr_tpl xlp_rx xlp_tpl
  let hold_fr = v({$path}.xcore.hold_fr) - v({$path}.xcore.hold_ref)
  let hold_lp = v({$path}.xcore.hold_lp) - v({$path}.xcore.hold_ref)
  alter v.{$path}.vhsfr dc=$&hold_fr
  alter v.{$path}.vhslp dc=$&hold_lp
end
alter v.xfr_rx.vtplr_p dc=0.05
alter v.xfr_rx.vtplr_n dc=-0.05
alter v.xlp_rx.vtplr_p dc=0.05
alter v.xlp_rx.vtplr_n dc=-0.05
alter v.xfr_tpl.vrxr_p dc=0.05
alter v.xfr_tpl.vrxr_n dc=-0.05
alter v.xlp_tpl.vrxr_p dc=0.05
alter v.xlp_tpl.vrxr_n dc=-0.05
alter vhon dc=0
alter vstb dc=0
ac dec 40 1meg 20g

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
