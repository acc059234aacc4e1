* ============================================================================
* offset_chain.spice  core with its bias and inputs for the offset benches
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, input network, core and Gm load
* ----------------------------------------------------------------------------
* As in the psrr bench, but the template has no DC, as in use.
.subckt chain vdd mode stb out_p out_n on
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Received input
rsrx_p  0      rx_p   50
rsrx_n  0      rx_n   50
xcrx_p  rx_p   rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n   rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrrx_n  rxi_n  vcm_rx 0 sky130_fd_pr__res_high_po w=0.35 l=100

* Template input
rstpl_p 0      tpl_p  50
rstpl_n 0      tpl_n  50
xctpl_p tpl_p  tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n  tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrtpl_p tpli_p vcm_tpl 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrtpl_n tpli_n vcm_tpl 0 sky130_fd_pr__res_high_po w=0.35 l=100

xcore  vdd 0 rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb stb mode dhp_core

* The other mode's hold sits at its set level above hold_ref, zero unless
* altered. The Gm stage draws no DC current from the outputs, so it is left
* out.
vsfr   sfr    0 0
vslp   slp    0 0
xhold  out_p out_n xcore.hold_fr xcore.hold_lp xcore.hold_ref xcore.xoffset.sense_p xcore.xoffset.sense_n mode on sfr slp hold_preset
.ends chain
