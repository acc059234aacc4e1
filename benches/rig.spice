* ============================================================================
* rig.spice              sources, sequencer and channel of a bench
* ============================================================================

* The deck supplies vdd, model dhp_seq_ctl, the stimulus include and the trim
* code on nodes t4 to t0.
xseq clk rst_n mode rst_int integ strobe mode_q sequencer

* Template and received pulse through 50 ohm
rtpl_p tpl_src_p tpl_p 50
rtpl_n tpl_src_n tpl_n 50
rrx_p  rx_src_p  rx_p  50
rrx_n  rx_src_n  rx_n  50

xdut vdd 0 rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q t4 t3 t2 t1 t0 dec
+ dhp_channel
