* ============================================================================
* sequencer.spice        dhp_seq in d_cosim with its bridges
* ============================================================================

* The deck defines model dhp_seq_ctl (d_cosim of dhp_seq_cosim), because
* only deck text knows the project root.
.subckt sequencer clk rst_n mode rst_int integ strobe mode_q
ain  [clk rst_n mode] [clk_d rst_n_d mode_d] seq_in
aseq [clk_d rst_n_d mode_d] [rst_int_d integ_d strobe_d mode_q_d] dhp_seq_ctl
aout [rst_int_d integ_d strobe_d mode_q_d] [rst_int integ strobe mode_q] seq_out
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends sequencer
