// ============================================================================
// dhp_seq.sv            reset, integrate and strobe sequencer
// ============================================================================

`timescale 1ps / 1ps

module dhp_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic mode,
  output logic rst_int,
  output logic integ,
  output logic strobe,
  output logic mode_q
);

  // Phase lengths in clock cycles
  localparam int unsigned FR_RESET  = 1;
  localparam int unsigned FR_INTEG  = 3;
  localparam int unsigned FR_STROBE = 1;
  localparam int unsigned LP_RESET  = 4;
  localparam int unsigned LP_INTEG  = 12;
  localparam int unsigned LP_STROBE = 4;

  localparam int unsigned FR_SYMBOL = FR_RESET + FR_INTEG + FR_STROBE;
  localparam int unsigned LP_SYMBOL = LP_RESET + LP_INTEG + LP_STROBE;

  logic [1:0] mode_sync;
  logic [4:0] count;
  logic [4:0] count_next;
  logic       symbol_end;
  logic       mode_next;

  // Mode pin synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) mode_sync <= 2'b11;
    else        mode_sync <= {mode_sync[0], mode};
  end

  // The mode is taken only at a symbol boundary, so that no window runs
  // with the bias of the other mode.
  assign symbol_end = mode_q ? (count >= 5'(FR_SYMBOL - 1))
                             : (count >= 5'(LP_SYMBOL - 1));
  assign count_next = symbol_end ? 5'd0 : count + 5'd1;
  assign mode_next  = symbol_end ? mode_sync[1] : mode_q;

  // Phase counter and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= 5'(LP_SYMBOL - 1);
      mode_q  <= 1'b1;
      rst_int <= 1'b1;
      integ   <= 1'b0;
      strobe  <= 1'b0;
    end else begin
      count  <= count_next;
      mode_q <= mode_next;
      if (mode_next) begin
        rst_int <= count_next < 5'(FR_RESET);
        integ   <= count_next >= 5'(FR_RESET) && count_next < 5'(FR_RESET + FR_INTEG);
        strobe  <= count_next >= 5'(FR_RESET + FR_INTEG);
      end else begin
        rst_int <= count_next < 5'(LP_RESET);
        integ   <= count_next >= 5'(LP_RESET) && count_next < 5'(LP_RESET + LP_INTEG);
        strobe  <= count_next >= 5'(LP_RESET + LP_INTEG);
      end
    end
  end

endmodule
