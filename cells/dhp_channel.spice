* ============================================================================
* dhp_channel.spice      correlator channel with its input network
* ============================================================================

.subckt dhp_channel vdd vss rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q
+ t4 t3 t2 t1 t0 dec

* Bias and reference levels
xbias vdd vss mode_q ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre
+ dhp_bias

* Input coupling
* 2 pF with about 300 kohm puts the high-pass corner near 0.3 MHz, so the
* received gain at 1 MHz, the bottom of the supply-rejection band, is within
* about 0.5 dB of its pass-band value.
xcrx_p  rx_p  rxi_p  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrx_n  rx_n  rxi_n  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_p tpl_p tpli_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xctpl_n tpl_n tpli_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrrx_p  rxi_p  vcm_rx  vss sky130_fd_pr__res_high_po w=0.35 l=300
xrrx_n  rxi_n  vcm_rx  vss sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_p tpli_p vcm_tpl vss sky130_fd_pr__res_high_po w=0.35 l=300
xrtpl_n tpli_n vcm_tpl vss sky130_fd_pr__res_high_po w=0.35 l=300

* Signal path
xcore  vdd vss rxi_p rxi_n tpli_p tpli_n out_p out_n vcm_ref ib_mult ib_cmfb strobe
+ mode_q dhp_core
xgm    vdd vss out_p out_n int_p int_n vpre rst_int integ strobe mode_q ib_gm dhp_gmint
xtrim  vdd vss t4 t3 t2 t1 t0 int_p int_n ib_trim dhp_trim
xlatch vdd vss int_p int_n strobe dec dhp_latch

.ends dhp_channel
