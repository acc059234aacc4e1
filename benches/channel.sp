dhowpulse channel: 32 full-rate and 10 low-power symbols at 20 mV

.include $ROOT/build/stim/channel.inc
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sequencer in d_cosim
* ----------------------------------------------------------------------------
aseq_in  [clk rst_n mode] [clk_d rst_n_d mode_d] seq_in
aseq     [clk_d rst_n_d mode_d] [rst_int_d integ_d strobe_d mode_q_d] seq
aseq_out [rst_int_d integ_d strobe_d mode_q_d] [rst_int integ strobe mode_q] seq_out
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq     d_cosim simulation="$ROOT/build/cosim/dhp_seq_cosim.so" delay=10p
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Template and received pulse through 50 ohm
* ----------------------------------------------------------------------------
rtpl_p tpl_src_p tpl_p 50
rtpl_n tpl_src_n tpl_n 50
rrx_p  rx_src_p  rx_p  50
rrx_n  rx_src_n  rx_n  50

* ----------------------------------------------------------------------------
* Channel, trim code 0
* ----------------------------------------------------------------------------
xdut vdd 0 rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q 0 0 0 0 0 dec
+ dhp_channel

.tran 20p {tstop}

.control
save v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd)
.endc

.end
