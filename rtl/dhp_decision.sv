// ============================================================================
// dhp_decision.sv       decision register with settling valid flag
// ============================================================================

`timescale 1ps / 1ps

module dhp_decision #(
  // Phase lengths in clock cycles, as dhp_seq counts them
  parameter int unsigned FR_INTEG     = 3,
  parameter int unsigned LP_STROBE    = 4,

  // Symbols held invalid after each change and after reset
  parameter int unsigned FR_SETTLE    = dhp_settle_pkg::FR_SETTLE,
  parameter int unsigned LP_SETTLE    = dhp_settle_pkg::LP_SETTLE,
  parameter int unsigned RESET_SETTLE = dhp_settle_pkg::RESET_SETTLE
) (
  input  logic clk,
  input  logic rst_n,
  input  logic integ,
  input  logic strobe,
  input  logic mode_q,
  input  logic dec,
  output logic data,
  output logic valid
);

  // Count encoding
  // A register of ceil(N/2) bits counts N symbols. For an odd N the half
  // flag starts at 1, so that the ticks fall on the odd symbols. After
  // reset the full-rate register counts RESET_SETTLE symbols from its top
  // bit down, until the first change of mode.
  localparam int unsigned FR_WIDTH      = (FR_SETTLE + 1) / 2;
  localparam int unsigned LP_WIDTH      = (LP_SETTLE + 1) / 2;
  localparam int unsigned RESET_BIT     = FR_WIDTH - (RESET_SETTLE + 1) / 2;
  localparam logic        FR_HALF_START = FR_SETTLE % 2;
  localparam logic        LP_HALF_START = LP_SETTLE % 2;
  localparam logic        RESET_HALF    = RESET_SETTLE % 2;

  // Every register sits one gate or two from a flop, because the standard
  // cells leave about two gate delays a cycle at the slow corner.
  logic                   low_power;
  logic [FR_INTEG - 3:0]  integ_history;
  logic [LP_STROBE - 3:0] strobe_history;
  logic                   fr_ready;
  logic                   lp_ready;
  logic                   strobe_last;
  logic                   fr_decided;
  logic                   lp_decided;
  logic                   fr_tick;
  logic                   lp_tick;
  logic                   fr_half;
  logic                   lp_half;
  logic                   fr_half_stored;
  logic [FR_WIDTH - 1:0]  fr_settled;
  logic [LP_WIDTH - 1:0]  lp_settled;
  logic                   changed;
  logic                   reset_settled;
  logic                   settled;

  if (FR_SETTLE < 1 || LP_SETTLE < 1 || RESET_SETTLE > FR_SETTLE) begin : bad_counts
    $error("FR_SETTLE and LP_SETTLE must be at least 1, and RESET_SETTLE at most FR_SETTLE");
  end

  // The half flag that starts at 1 after reset is stored inverted, because
  // the set flops are slower than the cycle allows.
  assign fr_half       = fr_half_stored ^ RESET_HALF;
  assign reset_settled = !changed && (RESET_SETTLE == 0 || fr_settled[RESET_BIT]);

  // Last strobe cycle, two cycles ahead
  // A full-rate strobe follows the last of FR_INTEG integrate cycles, and a
  // low-power strobe ends after LP_STROBE cycles. The mode is a copy of
  // mode_q one cycle late, which is safe because it is read only from the
  // second cycle of a symbol on. fr_decided and lp_decided split the
  // fanout of strobe_last between the settling registers, and the ticks
  // mark every second symbol of their mode.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_power      <= 1'b0;
      integ_history  <= '0;
      strobe_history <= '0;
      fr_ready       <= 1'b0;
      lp_ready       <= 1'b0;
      strobe_last    <= 1'b0;
      fr_decided     <= 1'b0;
      lp_decided     <= 1'b0;
      fr_tick        <= 1'b0;
      lp_tick        <= 1'b0;
    end else begin
      low_power      <= !mode_q;
      integ_history  <= (FR_INTEG - 2)'({integ_history, integ});
      strobe_history <= (LP_STROBE - 2)'({strobe_history, strobe});
      fr_ready       <= !low_power && integ && &integ_history;
      lp_ready       <= low_power && strobe && &strobe_history[LP_STROBE - 4:0]
                        && !strobe_history[LP_STROBE - 3];
      strobe_last    <= (integ && fr_ready) || (strobe && lp_ready);
      fr_decided     <= integ && fr_ready;
      lp_decided     <= strobe && lp_ready;
      fr_tick        <= integ && fr_ready && fr_half;
      lp_tick        <= strobe && lp_ready && lp_half;
    end
  end

  // Decision register
  // dec needs no synchroniser. The StrongARM latch resolves within 1 ns of
  // the strobe's rising edge and the SR latch holds dec from then on, so
  // the edge that ends the strobe, the only one that samples dec, finds it
  // settled for at least 1 ns, even in a one-cycle full-rate strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= 1'b0;
      valid <= 1'b0;
    end else if (strobe_last) begin
      data  <= dec;
      valid <= settled;
    end
  end

  // Settling registers
  // Each shifts in a 1 for every second symbol decided in its own mode, and
  // is cleared in the other mode. Shifting on every second symbol halves the
  // load on the enables, which then fit the cycle at the slow corner.
  // settled is registered ahead of the strobe, which is safe because the
  // registers and the mode hold still from the second cycle of a symbol to
  // the end of its strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fr_half_stored <= 1'b0;
      lp_half        <= 1'b0;
      fr_settled     <= '0;
      lp_settled     <= '0;
      changed        <= 1'b0;
      settled        <= 1'b0;
    end else begin
      if (low_power)       fr_half_stored <= FR_HALF_START ^ RESET_HALF;
      else if (fr_decided) fr_half_stored <= !fr_half_stored;
      if (!low_power)      lp_half <= LP_HALF_START;
      else if (lp_decided) lp_half <= !lp_half;
      if (low_power)       fr_settled <= '0;
      else if (fr_tick)    fr_settled <= FR_WIDTH'({1'b1, fr_settled} >> 1);
      if (!low_power)      lp_settled <= '0;
      else if (lp_tick)    lp_settled <= LP_WIDTH'({1'b1, lp_settled} >> 1);
      if (low_power)       changed    <= 1'b1;
      settled <= low_power ? lp_settled[0] : fr_settled[0] || reset_settled;
    end
  end

endmodule
