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
* Bias, core and Gm load, template at 100 mV DC differential
* ----------------------------------------------------------------------------
.subckt chain vdd mode out_p out_n rxac
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

erxs   rxs    0      vcm_rx  0 1
erx_p  rx_p   rxs    rxac    0 0.5
erx_n  rx_n   rxs    rxac    0 -0.5
etpl_p tpls_p 0      vcm_tpl 0 1
etpl_n tpls_n 0      vcm_tpl 0 1
vtpl_p tpl_p  tpls_p dc 0.05
vtpl_n tpl_n  tpls_n dc -0.05

xcore  vdd 0 rx_p rx_n tpl_p tpl_n out_p out_n vcm_ref ib_mult ib_cmfb dhp_core

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint
.ends chain

xfr vdd vdd fr_p fr_n rxac chain
xlp vdd lp  lp_p lp_n rxac chain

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
* Figures
* ----------------------------------------------------------------------------
if length(fr_db) > 0 and length(lp_db) > 0
  let worst_db = min(fr_db, lp_db)
  echo "worst_db = $&worst_db"
end
rusage
.endc

.end
