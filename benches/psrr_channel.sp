dhowpulse channel supply rejection as dhp_channel wires it, both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply and received-input drive
* ----------------------------------------------------------------------------
* The first AC run drives rx and the second the supply, on one mismatch
* sample, so each ratio compares the same transistors.
vdd   vdd  0 {vdd}
vrxac rxac 0 dc 0 ac 1
vlp   lp   0 0

* ----------------------------------------------------------------------------
* Channel with a DC-biased template
* ----------------------------------------------------------------------------
* Devices, cells and connections of cells/dhp_channel.spice, with two
* changes: the template's 100 mV DC differential sits in series with its
* bias resistors (vtpl_p, vtpl_n), because the coupling capacitors block
* it, and the nodes that the bench reads or holds are brought out as ports.
.subckt channel_copy vdd vss rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q
+ t4 t3 t2 t1 t0 dec out_p out_n rxi_p rxi_n int_p int_n vpre

* Bias and reference levels
xbias vdd vss mode_q ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre
+ dhp_bias

* Input coupling
xcrx_p  rx_p   rxi_p   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_p tpl_p  tpli_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx  vss sky130_fd_pr__res_high_po w=0.35 l=300
xrrx_n  rxi_n  vcm_rx  vss sky130_fd_pr__res_high_po w=0.35 l=300
vtpl_p  tplr_p vcm_tpl dc 0.05
vtpl_n  tplr_n vcm_tpl dc -0.05
xrtpl_p tpli_p tplr_p  vss sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_n tpli_n tplr_n  vss sky130_fd_pr__res_high_po w=0.35 l=300

* Signal path
xcore  vdd vss rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb strobe
+ mode_q dhp_core
xgm    vdd vss out_p out_n int_p int_n vpre rst_int integ strobe mode_q ib_gm dhp_gmint
xtrim  vdd vss t4 t3 t2 t1 t0 int_p int_n ib_trim dhp_trim
xlatch vdd vss int_p int_n strobe dec dhp_latch

.ends channel_copy

* ----------------------------------------------------------------------------
* Sources, phase pins and integrator hold
* ----------------------------------------------------------------------------
* integ, and mode_q in full-rate, are tied to vdd as in psrr.sp, because
* their drivers sit on the same supply.
.subckt chain vdd mode out_p out_n rxi_p rxi_n rxac

* Received input
erx_p   rxs_p  0      rxac    0 0.5
erx_n   rxs_n  0      rxac    0 -0.5
rsrx_p  rxs_p  rx_p   50
rsrx_n  rxs_n  rx_n   50

* Template input
rstpl_p 0      tpl_p  50
rstpl_n 0      tpl_n  50

* Channel integrating, strobe and reset low, trim code 0
xch    vdd 0 rx_p rx_n tpl_p tpl_n 0 vdd 0 mode 0 0 0 0 0 dec out_p out_n rxi_p rxi_n
+ int_p int_n vpre channel_copy

* The integrating nodes have no DC path in the integrate state, so each is
* held 0.3 V under vpre, down the droop as in psrr.sp, by a 1 S source fed
* through a 1e9 ohm and 1 F low-pass. The operating point sees the hold and
* the AC runs do not, so in AC the nodes carry only the capacitors, the trim
* and the latch.
bhold_p herr_p 0      v = v(int_p) - v(vpre) + 0.3
bhold_n herr_n 0      v = v(int_n) - v(vpre) + 0.3
rhold_p herr_p hlow_p 1e9
rhold_n herr_n hlow_n 1e9
chold_p hlow_p 0      1
chold_n hlow_n 0      1
ghold_p int_p  0      hlow_p  0 1
ghold_n int_n  0      hlow_n  0 1
.ends chain

xfr vdd vdd fr_p fr_n fr_rxi_p fr_rxi_n rxac chain
xlp vdd lp  lp_p lp_n lp_rxi_p lp_rxi_n rxac chain

.options klu

.control
save fr_p fr_n lp_p lp_n fr_rxi_p fr_rxi_n lp_rxi_p lp_rxi_n
ac dec 20 1meg 200meg
alter vrxac acmag=0
alter vdd acmag=1
ac dec 20 1meg 200meg

* ----------------------------------------------------------------------------
* Smallest rejection over the band, each mode
* ----------------------------------------------------------------------------
* The *_rxi_db figures take the gain from rxi_p - rxi_n, after the coupling
* network, and the others from the source. A measure that fails leaves its
* figure out, so no stale value is printed.
let rej_fr = db(ac1.fr_p - ac1.fr_n) - db(fr_p - fr_n)
let rej_lp = db(ac1.lp_p - ac1.lp_n) - db(lp_p - lp_n)
let rej_fr_rxi = rej_fr - db(ac1.fr_rxi_p - ac1.fr_rxi_n)
let rej_lp_rxi = rej_lp - db(ac1.lp_rxi_p - ac1.lp_rxi_n)
meas ac fr_db min rej_fr from=1e6 to=200e6
meas ac lp_db min rej_lp from=1e6 to=200e6
meas ac fr_rxi_db min rej_fr_rxi from=1e6 to=200e6
meas ac lp_rxi_db min rej_lp_rxi from=1e6 to=200e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if length(fr_db) > 0 and length(lp_db) > 0
  let worst_db = min(fr_db, lp_db)
  echo "worst_db = $&worst_db"
end
if length(fr_rxi_db) > 0 and length(lp_rxi_db) > 0
  let worst_rxi_db = min(fr_rxi_db, lp_rxi_db)
  echo "worst_rxi_db = $&worst_rxi_db"
end

set wr_singlescale
set wr_vecnames
wrdata psrr_channel.txt rej_fr rej_lp rej_fr_rxi rej_lp_rxi
rusage
.endc

.end
