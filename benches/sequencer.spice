* ============================================================================
* sequencer.spice        dhp_seq in d_cosim with its bridges
* ============================================================================

* The deck defines model dhp_seq_ctl (d_cosim of dhp_seq_cosim), because
* only deck text knows the project root. rst_int and mode_q come inverted
* from the model, so that they stand high at the operating point.
.subckt sequencer clk rst_n mode rst_int integ strobe mode_q
ain  [clk rst_n mode] [clk_d rst_n_d mode_d] seq_in
aseq [clk_d rst_n_d mode_d] [rst_int_n_d integ_d strobe_d low_power_d] dhp_seq_ctl
aout [integ_d strobe_d] [integ strobe] seq_out
ainv [rst_int_n_d low_power_d] [rst_int mode_q] seq_out_inverted
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model seq_out_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)
.ends sequencer
