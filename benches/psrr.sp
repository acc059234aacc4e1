dhowpulse core supply rejection against the received-input gain, both modes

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
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
* The inputs are fed as in dhp_channel, from 50 ohm sources through the
* coupling capacitors and the bias resistors. The template sits at 100 mV DC
* differential, which is applied in series with its bias resistors because
* the coupling capacitors block it.
.subckt chain vdd mode out_p out_n rxac
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Received input
erx_p   rxs_p  0      rxac    0 0.5
erx_n   rxs_n  0      rxac    0 -0.5
rsrx_p  rxs_p  rx_p   50
rsrx_n  rxs_n  rx_n   50
xcrx_p  rx_p   rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=300
xrrx_n  rxi_n  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=300

* Template input
rstpl_p 0      tpl_p  50
rstpl_n 0      tpl_n  50
xctpl_p tpl_p  tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vtpl_p  tplr_p vcm_tpl dc 0.05
vtpl_n  tplr_n vcm_tpl dc -0.05
xrtpl_p tpli_p tplr_p 0 sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_n tpli_n tplr_n 0 sky130_fd_pr__res_high_po w=0.35 l=300

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb 0 mode dhp_core

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint
.ends chain

xfr vdd vdd fr_p fr_n rxac chain
xlp vdd lp  lp_p lp_n rxac chain

* KLU gives the figures of Sparse to every printed digit (ss) in about
* half the time.
.options klu

.control
save fr_p fr_n lp_p lp_n
ac dec 20 1meg 200meg
alter vrxac acmag=0
alter vdd acmag=1
ac dec 20 1meg 200meg

* ----------------------------------------------------------------------------
* Smallest rejection over the band, each mode
* ----------------------------------------------------------------------------
* A measure that fails leaves its figure out, so no stale value is printed.
let rej_fr = db(ac1.fr_p - ac1.fr_n) - db(fr_p - fr_n)
let rej_lp = db(ac1.lp_p - ac1.lp_n) - db(lp_p - lp_n)
meas ac fr_db min rej_fr from=1e6 to=200e6
meas ac lp_db min rej_lp from=1e6 to=200e6

* ----------------------------------------------------------------------------
* Largest supply-to-output common-mode gain, each mode
* ----------------------------------------------------------------------------
* The loads and vcm_ref follow vdd, so the common mode should follow it with
* a gain near 0 dB and no peak over the band.
let cm_fr = db((fr_p + fr_n) / 2)
let cm_lp = db((lp_p + lp_n) / 2)
meas ac fr_cm_peak_db max cm_fr from=1e6 to=200e6
meas ac lp_cm_peak_db max cm_lp from=1e6 to=200e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if length(fr_db) > 0 and length(lp_db) > 0
  let worst_db = min(fr_db, lp_db)
  echo "worst_db = $&worst_db"
end

* Curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rej_fr rej_lp cm_fr cm_lp
rusage
.endc

.end
