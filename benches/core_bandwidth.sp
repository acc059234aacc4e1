dhowpulse drawn core, full-rate bandwidth from each input

.include $ROOT/cells/dhp_core.spice
.include $ROOT/benches/hold_preset.spice
.include $ROOT/cells/dhp_bias.spice
.include $ROOT/cells/dhp_gmint.spice

* ----------------------------------------------------------------------------
* Supply and mode
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vstb stb  0 {vdd}
vhon hon  0 1

* ----------------------------------------------------------------------------
* One bias, input network, core and Gm load per path
* ----------------------------------------------------------------------------
* Each pin pair is driven from 50 ohm through the channel's coupling
* capacitors and bias resistors. The swept pair carries the AC. The other
* pair is AC grounded, and its bias resistors return to their level offset by
* +-50 mV, which holds 100 mV DC across its inputs.
.subckt path vdd stb hon rx_ac=0 tpl_ac=0 rx_dc=0 tpl_dc=0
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
xrrx_p  rxi_p  brx_p  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrrx_n  rxi_n  brx_n  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrtpl_p tpli_p btpl_p 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrtpl_n tpli_n btpl_n 0 sky130_fd_pr__res_high_po w=0.35 l=100

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb stb vdd dhp_core

* Offset loop holds, found with strobe high and the DC inputs at zero, then
* held
vhsfr  hset_fr 0 0
vhslp  hset_lp 0 0
xhold  out_p out_n xcore.hold_fr xcore.hold_lp xcore.hold_ref xcore.xoffset.sense_p xcore.xoffset.sense_n vdd hon hset_fr hset_lp hold_preset

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 vdd ib_gm dhp_gmint
.ends path

xrx  vdd stb hon path rx_ac=1 tpl_ac=0 rx_dc=0   tpl_dc=0.1
xtpl vdd stb hon path rx_ac=0 tpl_ac=1 rx_dc=0.1 tpl_dc=0

.control
save xrx.out_p xrx.out_n xtpl.out_p xtpl.out_n xrx.xcore.hold_fr xrx.xcore.hold_lp xrx.xcore.hold_ref xtpl.xcore.hold_fr xtpl.xcore.hold_lp xtpl.xcore.hold_ref

* ----------------------------------------------------------------------------
* Offset correction, found with the DC inputs at zero and then held
* ----------------------------------------------------------------------------
foreach path xrx xtpl
  alter v.{$path}.vorx_p dc=0
  alter v.{$path}.vorx_n dc=0
  alter v.{$path}.votpl_p dc=0
  alter v.{$path}.votpl_n dc=0
end
op
foreach path xrx xtpl
  let hold_fr = v({$path}.xcore.hold_fr) - v({$path}.xcore.hold_ref)
  let hold_lp = v({$path}.xcore.hold_lp) - v({$path}.xcore.hold_ref)
  alter v.{$path}.vhsfr dc=$&hold_fr
  alter v.{$path}.vhslp dc=$&hold_lp
end
alter v.xrx.votpl_p dc=-0.05
alter v.xrx.votpl_n dc=0.05
alter v.xtpl.vorx_p dc=-0.05
alter v.xtpl.vorx_n dc=0.05
alter vhon dc=0
alter vstb dc=0

* The sweep starts in the passband, above the 0.9 MHz input high-pass corner.
ac dec 40 20meg 20g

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
