dhowpulse drawn core, full-rate bandwidth from each input

.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_bias.spice
.include $ROOT/cells/dhp_gmint.spice

* ----------------------------------------------------------------------------
* Supply and mode
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* One bias, input network, core and Gm load per path
* ----------------------------------------------------------------------------
* Each pin pair is driven from 50 ohm through the channel's coupling
* capacitors and bias resistors. The swept pair carries the AC. The other
* pair is AC grounded, and its bias resistors return to their level offset by
* +-50 mV, which holds 100 mV DC across its inputs.
.subckt path vdd rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0
xbias  vdd 0 vdd ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

vrx_p   rxs_p  0 dc 0 ac {rx_ac/2}
vrx_n   rxs_n  0 dc 0 ac {rx_ac/2} 180
vtpl_p  tpls_p 0 dc 0 ac {tpl_ac/2}
vtpl_n  tpls_n 0 dc 0 ac {tpl_ac/2} 180
rrx_p   rxs_p  rx_p  50
rrx_n   rxs_n  rx_n  50
rtpl_p  tpls_p tpl_p 50
rtpl_n  tpls_n tpl_n 50

xcrx_p  rx_p  rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n  rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_p tpl_p tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vorx_p  vcm_rx  brx_p  dc {-rx_dc/2}
vorx_n  vcm_rx  brx_n  dc {rx_dc/2}
votpl_p vcm_tpl btpl_p dc {-tpl_dc/2}
votpl_n vcm_tpl btpl_n dc {tpl_dc/2}
xrrx_p  rxi_p  brx_p  0 sky130_fd_pr__res_high_po w=0.35 l=300
xrrx_n  rxi_n  brx_n  0 sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_p tpli_p btpl_p 0 sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_n tpli_n btpl_n 0 sky130_fd_pr__res_high_po w=0.35 l=300

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb 0 vdd dhp_core

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 vdd ib_gm dhp_gmint
.ends path

xrx  vdd path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xtpl vdd path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0

* The sweep starts in the passband, above the 0.3 MHz input high-pass corner.
.ac dec 40 20meg 20g

.control
save xrx.out_p xrx.out_n xtpl.out_p xtpl.out_n
run

* ----------------------------------------------------------------------------
* Passband gain and -3 dB point of each path
* ----------------------------------------------------------------------------
let db_rx = db(v(xrx.out_p) - v(xrx.out_n))
meas ac rx_gain_db find db_rx at=20e6
let rx_mhz = 0
if length(rx_gain_db) > 0
  let target = rx_gain_db - 3
  meas ac rx_hz when db_rx=$&target fall=1
  if length(rx_hz) > 0
    let rx_mhz = rx_hz / 1e6
  end
end

let db_tpl = db(v(xtpl.out_p) - v(xtpl.out_n))
meas ac tpl_gain_db find db_tpl at=20e6
let tpl_mhz = 0
if length(tpl_gain_db) > 0
  let target = tpl_gain_db - 3
  meas ac tpl_hz when db_tpl=$&target fall=1
  if length(tpl_hz) > 0
    let tpl_mhz = tpl_hz / 1e6
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if rx_mhz > 0
  echo "fr_rx_mhz = $&rx_mhz"
end
if tpl_mhz > 0
  echo "fr_tpl_mhz = $&tpl_mhz"
end
if rx_mhz > 0 and tpl_mhz > 0
  let fr_mhz = min(rx_mhz, tpl_mhz)
  echo "fr_mhz = $&fr_mhz"
end
rusage
.endc

.end
