reset_hold plan delay on ideal loads
* ============================================================================
* reset_hold_delay.sp   generated reset_hold sources, delayed, into resistors
* ============================================================================

.param vdd=1.8 release_earliest=@EARLIEST@
.include @INCLUDE@

rclk  clk       0 1k
rrst  rst_n     0 1k
rmode mode      0 1k
rtpl  tpl_src_p 0 1k
rrx   rx_src_p  0 1k

.tran 20p {tstop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(rst_n) v(mode) v(tpl_src_p) v(rx_src_p) v(bits)
.endc

.end
