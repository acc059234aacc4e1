// ============================================================================
// model_constant_tb.sv   channel model on constant inputs with known answers
// ============================================================================

`timescale 1ps / 1ps

module model_constant_tb;

  real        rx = 0.0;
  real        tpl = 0.0;
  logic       rst_int = 1'b0;
  logic       integ = 1'b0;
  logic       strobe = 1'b1;
  logic       mode_q = 1'b1;
  logic [4:0] trim = 5'd0;
  logic       dec;
  real        int_diff;

  // Poles and gate leak far out of the way
  dhp_channel_model #(
    .K_M_FR(10.0), .COMPRESSION_FR(0.0), .POLE_FR_MHZ(1e6), .TEMPLATE_POLE_FR_MHZ(1e6),
    .AZ_GAIN_FR(0.8), .AZ_TAU_NS(1e9), .GM_FR_US(300.0), .C_INT_FF(500.0),
    .LSB_FR_NA(200.0), .LATCH_OFFSET_MV(10.0)
  ) dut (
    .rx(rx), .tpl(tpl), .rst_int(rst_int), .integ(integ), .strobe(strobe),
    .mode_q(mode_q), .trim(trim), .dec(dec), .int_diff(int_diff)
  );

  // One symbol: equalise, reset with the new inputs, integrate 6 ns, strobe
  task automatic symbol(input string name, input real received, input real template,
                        input logic [4:0] code);
    strobe = 1'b1;
    #1000;
    strobe  = 1'b0;
    rst_int = 1'b1;
    #500;
    rx   = received;
    tpl  = template;
    trim = code;
    #500;
    rst_int = 1'b0;
    integ   = 1'b1;
    #6000;
    integ = 1'b0;
    strobe = 1'b1;
    #1;
    $display("case %s %0.9e %0d", name, int_diff, dec);
    rx  = 0.0;
    tpl = 0.0;
  endtask

  initial begin
    #5;
    symbol("product", 0.02, 0.2, 5'b00000);
    symbol("inverted", -0.02, 0.2, 5'b00000);
    symbol("trim_plus", 0.0, 0.0, 5'b00011);
    symbol("trim_minus", 0.0, 0.0, 5'b10011);
    $display("done");
    $finish;
  end

endmodule
