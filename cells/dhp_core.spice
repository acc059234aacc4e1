* ============================================================================
* dhp_core.spice     multiplier with its common-mode feedback
* ============================================================================

.subckt dhp_core vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vcm_ref ib_mult ib_cmfb strobe mode_q
xmult vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vgl ib_mult nb mode_q dhp_mult
xcmfb vdd vss out_p out_n vcm_ref vgl ib_cmfb mode_q dhp_cmfb
.ends dhp_core
