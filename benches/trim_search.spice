* ============================================================================
* trim_search.spice      sequencer and trim search with their bridges
* ============================================================================

* The deck defines model trim_search_ctl (d_cosim of dhp_trim_search_cosim),
* because only deck text knows the project root. amp is the received
* amplitude in volts, differential peak. rst_int and mode_q come inverted
* from the model, so that they stand high at the operating point.
.subckt trim_search clk rst_n dec rst_int integ strobe mode_q amp t4 t3 t2 t1 t0 done

ain [clk rst_n dec] [clk_d rst_n_d dec_d] search_in
asearch [clk_d rst_n_d dec_d] [rst_int_n_d integ_d strobe_d low_power_d
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 t4_d t3_d t2_d t1_d t0_d done_d] trim_search_ctl
aword [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] word_out
apins [integ_d strobe_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [integ strobe t4 t3 t2 t1 t0 done] pin_out
ainv [rst_int_n_d low_power_d] [rst_int mode_q] pin_out_inverted
.model search_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model word_out  dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model pin_out   dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model pin_out_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

* Two's complement word in 0.5 mV steps
bamp amp 0 v = 0.5e-3*(-512*(v(w9)>0.5) + 256*(v(w8)>0.5) + 128*(v(w7)>0.5)
+ + 64*(v(w6)>0.5) + 32*(v(w5)>0.5) + 16*(v(w4)>0.5) + 8*(v(w3)>0.5)
+ + 4*(v(w2)>0.5) + 2*(v(w1)>0.5) + (v(w0)>0.5))

.ends trim_search
