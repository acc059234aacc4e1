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

  localparam int unsigned LP_SYMBOL = LP_RESET + LP_INTEG + LP_STROBE;

  // Ring positions
  // A low-power symbol walks the whole ring. A full-rate symbol takes the
  // last positions of each phase, so the phase of a position is the same
  // in both modes.
  localparam int unsigned LAST            = LP_SYMBOL - 1;
  localparam int unsigned RESET_END       = LP_RESET - 1;
  localparam int unsigned INTEG_END       = LP_RESET + LP_INTEG - 1;
  localparam int unsigned FR_START        = LP_RESET - FR_RESET;
  localparam int unsigned FR_INTEG_START  = INTEG_END + 1 - FR_INTEG;
  localparam int unsigned FR_STROBE_START = LP_SYMBOL - FR_STROBE;

  // The ring is one-hot and every register sits one or two gates from a
  // flop, because the standard cells leave about two gate delays a cycle at
  // the slow corner. Registers that reset to 1 are held inverted, because
  // the set flops are slower still.
  logic [1:0]        low_power_sync;
  logic              low_power;
  logic              rst_int_n;
  logic [LAST - 1:0] ring;
  logic              last_n;
  logic [LAST:0]     position;
  logic [LAST:0]     position_next;

  // Mode pin synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) low_power_sync <= 2'b00;
    else        low_power_sync <= {low_power_sync[0], !mode};
  end

  // Next position
  // The mode is taken only at a symbol boundary, so that no window runs
  // with the bias of the other mode.
  for (genvar i = 0; i <= LAST; i++) begin : next
    if (i == 0) begin : low_power_start
      assign position_next[i] = position[LAST] && low_power_sync[1];
    end else if (i == FR_START) begin : full_rate_start
      assign position_next[i] = position[i - 1] || (position[LAST] && !low_power_sync[1]);
    end else if (i == RESET_END + 1 || i == INTEG_END + 1) begin : low_power_step
      assign position_next[i] = position[i - 1] && low_power;
    end else if (i == FR_INTEG_START) begin : full_rate_integ
      assign position_next[i] = position[i - 1] || (position[RESET_END] && !low_power);
    end else if (i == FR_STROBE_START) begin : full_rate_strobe
      assign position_next[i] = position[i - 1] || (position[INTEG_END] && !low_power);
    end else begin : step
      assign position_next[i] = position[i - 1];
    end
  end

  // Ring, leaving reset at its last position so that a symbol starts on the
  // first clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ring      <= '0;
      last_n    <= 1'b0;
      low_power <= 1'b0;
    end else begin
      ring      <= position_next[LAST - 1:0];
      last_n    <= !position_next[LAST];
      if (position[LAST]) low_power <= low_power_sync[1];
    end
  end

  assign position = {!last_n, ring};

  // Registered outputs for the next position
  // Each phase is set on entry and held until its last position, so that
  // no output needs a wide OR of the ring.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_int_n <= 1'b0;
      integ     <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      rst_int_n <= !(position[LAST] || (!rst_int_n && !position[RESET_END]));
      integ     <= position[RESET_END] || (integ && !position[INTEG_END]);
      strobe    <= position[INTEG_END] || (strobe && !position[LAST]);
    end
  end

  assign rst_int = !rst_int_n;
  assign mode_q  = !low_power;

endmodule
