// ============================================================================
// dhp_logic_tb.sv       self-checking bench of dhp_logic with the model
// ============================================================================

`timescale 1ps / 1ps

module dhp_logic_tb;

  // Stimulus settings
  localparam int  PERIOD_PS    = 2000;
  localparam int  DRIVE_PS     = 250;
  localparam real STEP_PS      = 20.0;
  localparam real RECEIVED_V   = 0.020;
  localparam real TEMPLATE_V   = 0.200;
  localparam int  PRINT_LIMIT  = 50;
  localparam int  MIN_CHECKED  = 30;
  localparam int  TIMEOUT_PS   = 4_000_000;

  // Expected behaviour
  localparam int FR_RESET  = 1;
  localparam int FR_INTEG  = 3;
  localparam int FR_STROBE = 1;
  localparam int LP_RESET  = 4;
  localparam int LP_INTEG  = 12;
  localparam int LP_STROBE = 4;
  localparam int FR_SETTLE = dhp_settle_pkg::FR_SETTLE;
  localparam int LP_SETTLE = dhp_settle_pkg::LP_SETTLE;
  localparam int RESET_SETTLE = dhp_settle_pkg::RESET_SETTLE;
  localparam int RELEASE_EDGES = 3;     // reset synchroniser, then the first symbol

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic mode  = 1'b1;
  logic dec, rst_int, integ, strobe, mode_q, data, valid;
  real  rx  = 0.0;
  real  tpl = 0.0;
  real  int_diff;

  dhp_logic logic_top (
    .clk, .rst_n, .mode, .dec,
    .rst_int, .integ, .strobe, .mode_q, .data, .valid
  );

  dhp_channel_model channel (
    .rx, .tpl, .rst_int, .integ, .strobe, .mode_q,
    .trim (5'b00000),
    .dec, .int_diff
  );

  always #(PERIOD_PS / 2) clk = !clk;

  // ==========================================================================
  // Failures
  // ==========================================================================

  int failures = 0;
  int checked  = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %0t ps: %s", $time, message);
    if (failures == PRINT_LIMIT) $display("FAIL further failures are counted but not printed");
  endfunction

  // ==========================================================================
  // Reference sequencer and decision
  // ==========================================================================

  bit   [2:0] mode_pin  = 3'b111;   // levels at this edge and the two before
  int   edge_index      = 0;
  int   released_edges  = 0;
  bit   in_symbol       = 1'b0;
  bit   symbol_fr       = 1'b1;
  int   cycle           = 0;
  int   symbol_count    = 0;
  bit   symbol_bit      = 1'b0;
  real  symbol_centre   = -1.0e9;
  real  symbol_sigma    = 1000.0;
  int   run_length      = 0;
  bit   run_fr          = 1'b1;
  bit   since_reset     = 1'b1;     // no mode change since reset
  bit   fr_symbols_seen = 1'b0;
  bit   lp_symbols_seen = 1'b0;
  logic [6:0] prbs      = 7'h5A;

  logic expected_rst_int = 1'b1;
  logic expected_integ   = 1'b0;
  logic expected_strobe  = 1'b0;
  logic expected_mode_q  = 1'b1;
  logic expected_valid   = 1'b0;
  logic expected_data    = 1'b0;

  function automatic int reset_cycles(bit fr);  return fr ? FR_RESET  : LP_RESET;  endfunction
  function automatic int integ_cycles(bit fr);  return fr ? FR_INTEG  : LP_INTEG;  endfunction
  function automatic int strobe_cycles(bit fr); return fr ? FR_STROBE : LP_STROBE; endfunction
  function automatic int settle_symbols(bit fr); return fr ? FR_SETTLE : LP_SETTLE; endfunction

  function automatic int symbol_cycles(bit fr);
    return reset_cycles(fr) + integ_cycles(fr) + strobe_cycles(fr);
  endfunction

  // PRBS7 (x^7 + x^6 + 1), one bit a symbol
  function automatic bit next_bit();
    bit fresh = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], fresh};
    return fresh;
  endfunction

  // Decision of the symbol that ends on this edge
  // Reset runs in full-rate, so the first run after it is no change of mode
  // and has a count of its own.
  function automatic void finish_symbol();
    if (run_length == 0) begin
      run_length = 1;
    end else if (symbol_fr != run_fr) begin
      run_length  = 1;
      since_reset = 1'b0;
    end else begin
      run_length++;
    end
    run_fr         = symbol_fr;
    expected_valid = run_length > (since_reset ? RESET_SETTLE : settle_symbols(symbol_fr));
    expected_data  = symbol_bit;
  endfunction

  // The mode pin passes a two-stage synchroniser, so a boundary takes the
  // level sampled two edges before it. The first symbol after reset is
  // full-rate.
  function automatic void start_symbol(bit first);
    symbol_fr     = first ? 1'b1 : mode_pin[2];
    symbol_bit    = next_bit();
    symbol_sigma  = symbol_fr ? 1000.0 : 4000.0;
    symbol_centre = $realtime + PERIOD_PS * (reset_cycles(symbol_fr) + integ_cycles(symbol_fr) / 2.0);
    cycle         = 0;
    in_symbol     = 1'b1;
    symbol_count++;
    if (symbol_fr) fr_symbols_seen = 1'b1;
    else           lp_symbols_seen = 1'b1;
  endfunction

  always @(posedge clk) begin
    edge_index++;
    mode_pin = {mode_pin[1:0], mode};

    if (!rst_n) begin
      released_edges = 0;
      in_symbol      = 1'b0;
      run_length     = 0;
      since_reset    = 1'b1;
      symbol_centre  = -1.0e9;
      expected_valid = 1'b0;
      expected_data  = 1'b0;
    end else begin
      released_edges++;
      if (released_edges == RELEASE_EDGES) begin
        start_symbol(1'b1);
      end else if (in_symbol) begin
        if (cycle == symbol_cycles(symbol_fr) - 1) begin
          finish_symbol();
          start_symbol(1'b0);
        end else begin
          cycle++;
        end
      end
    end

    if (in_symbol) begin
      expected_rst_int = cycle < reset_cycles(symbol_fr);
      expected_integ   = cycle >= reset_cycles(symbol_fr)
                         && cycle < reset_cycles(symbol_fr) + integ_cycles(symbol_fr);
      expected_strobe  = cycle >= reset_cycles(symbol_fr) + integ_cycles(symbol_fr);
      expected_mode_q  = symbol_fr;
    end else begin
      expected_rst_int = 1'b1;
      expected_integ   = 1'b0;
      expected_strobe  = 1'b0;
      expected_mode_q  = 1'b1;
    end
  end

  // ==========================================================================
  // Pulses
  // ==========================================================================

  // Eighth derivative of a Gaussian, 1 at its centre
  function automatic real pulse(real x);
    real x2 = x * x;
    return (((x2 - 28.0) * x2 + 210.0) * x2 * x2 - 420.0 * x2 + 105.0) / 105.0 * $exp(-x2 / 2.0);
  endfunction

  always #(STEP_PS) begin
    real x;
    x = ($realtime - symbol_centre) / symbol_sigma;
    if (x > -5.5 && x < 5.5) begin
      tpl = TEMPLATE_V * pulse(x);
      rx  = (symbol_bit ? RECEIVED_V : -RECEIVED_V) * pulse(x);
    end else begin
      tpl = 0.0;
      rx  = 0.0;
    end
  end

  // ==========================================================================
  // Checks, between clock edges
  // ==========================================================================

  task automatic compare(string name, logic actual, logic expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b (symbol %0d, %s, cycle %0d)", name, actual, expected,
                     symbol_count, symbol_fr ? "full-rate" : "low-power", cycle));
  endtask

  always @(negedge clk) begin
    if (edge_index > 0) begin
      // A reduction XOR is unknown when any bit is X or Z
      if ((^{rst_int, integ, strobe, mode_q, data, valid}) === 1'bx)
        fail($sformatf("unknown output: rst_int %b integ %b strobe %b mode_q %b data %b valid %b",
                       rst_int, integ, strobe, mode_q, data, valid));
      compare("rst_int", rst_int, expected_rst_int);
      compare("integ",   integ,   expected_integ);
      compare("strobe",  strobe,  expected_strobe);
      compare("mode_q",  mode_q,  expected_mode_q);
      compare("valid",   valid,   expected_valid);
      if (expected_valid) begin
        compare("data", data, expected_data);
        checked++;
      end
    end
  end

  // ==========================================================================
  // Plan
  // ==========================================================================

  // Waits for a cycle of the reference symbol, then drives just after the
  // falling edge, away from both clock edges.
  task automatic at(int symbol, int symbol_cycle);
    while (!(in_symbol && symbol_count == symbol && cycle == symbol_cycle)) @(negedge clk);
    #(DRIVE_PS);
  endtask

  task automatic hold_reset(int cycles);
    @(negedge clk);
    #(DRIVE_PS);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    #(DRIVE_PS);
    rst_n = 1'b1;
  endtask

  initial begin
    hold_reset(3);

    // Full-rate, then low-power from a change in mid-symbol
    at(24, 2);  mode = 1'b0;

    // A pulse on the mode pin that is gone by the boundary
    at(30, 3);  mode = 1'b1;
    at(30, 6);  mode = 1'b0;

    // Back to full-rate, then one low-power symbol
    at(38, 10); mode = 1'b1;
    at(62, 1);  mode = 1'b0;
    at(63, 5);  mode = 1'b1;

    // Reset in mid-symbol with the mode pin at low-power
    at(86, 2);  mode = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #(DRIVE_PS);
    rst_n = 1'b1;

    // Low-power after the first symbol, then back to full-rate
    at(100, 7); mode = 1'b1;
    at(124, 0);

    if (!fr_symbols_seen || !lp_symbols_seen)
      fail("the plan did not run both modes");
    if (checked < MIN_CHECKED)
      fail($sformatf("only %0d cycles with valid data were checked", checked));
    $display("symbols = %0d", symbol_count);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIMEOUT_PS);
    $display("FAIL the plan did not finish in %0d ps", TIMEOUT_PS);
    $fatal(1, "timeout");
  end

endmodule
