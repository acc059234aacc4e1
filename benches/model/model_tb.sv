// ============================================================================
// model_tb.sv            symbol plan through dhp_seq and the channel model
// ============================================================================

`timescale 1ps / 1ps

module model_tb;

  localparam real CLOCK_PS       = 2000.0;
  localparam real FIRST_EDGE_PS  = 500.0;
  localparam real RESET_RELEASE  = 5100.0;
  localparam int  BRIDGE_PS      = 60;
  localparam int  MAX_SYMBOLS    = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic mode = 1'b1;
  logic rst_int_q, integ_q, strobe_q, mode_q_q;
  logic rst_int, integ, strobe, mode_q;
  logic [4:0] trim = 5'd0;
  logic dec;
  real  rx = 0.0;
  real  tpl = 0.0;
  real  int_diff;

  // Symbol plan
  real    start_ns  [MAX_SYMBOLS];
  real    end_ns    [MAX_SYMBOLS];
  real    centre_ns [MAX_SYMBOLS];
  real    sigma_ns  [MAX_SYMBOLS];
  real    rx_mv     [MAX_SYMBOLS];
  real    tpl_mv    [MAX_SYMBOLS];
  real    shift_ns  [MAX_SYMBOLS];
  integer code      [MAX_SYMBOLS];
  integer count = 0;
  real    stop_ns = 0.0;

  // Mode pin edges
  real    edge_ns   [MAX_SYMBOLS];
  integer edge_level[MAX_SYMBOLS];
  integer edges = 0;

  dhp_seq sequencer (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .rst_int(rst_int_q), .integ(integ_q), .strobe(strobe_q), .mode_q(mode_q_q)
  );

  // The d_cosim bridges of the transistor bench delay every output
  assign #(BRIDGE_PS) rst_int = rst_int_q;
  assign #(BRIDGE_PS) integ   = integ_q;
  assign #(BRIDGE_PS) strobe  = strobe_q;
  assign #(BRIDGE_PS) mode_q  = mode_q_q;

  dhp_channel_model dut (
    .rx(rx), .tpl(tpl), .rst_int(rst_int), .integ(integ), .strobe(strobe),
    .mode_q(mode_q), .trim(trim), .dec(dec), .int_diff(int_diff)
  );

  // Extracted parameters, written by tools/model_bench.py
`ifdef MODEL_PARAMS
  `include "model_params.svh"
`endif

  function automatic real pulse(input real x);
    real x2;
    x2 = x * x;
    return (((x2 - 28.0) * x2 + 210.0) * x2 * x2 - 420.0 * x2 + 105.0) / 105.0 * $exp(-x2 / 2.0);
  endfunction

  // Plan file
  initial begin
    string path;
    integer file, fields, level;
    string kind;
    if (!$value$plusargs("plan=%s", path)) begin
      $display("error: no +plan=FILE");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish(1);
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s", kind);
      if (fields != 1) break;
      if (kind == "symbol") begin
        fields = $fscanf(file, "%f %f %f %f %f %f %f %d\n", start_ns[count], end_ns[count],
                         centre_ns[count], sigma_ns[count], rx_mv[count], tpl_mv[count],
                         shift_ns[count], code[count]);
        if (fields != 8) begin
          $display("error: bad symbol line %0d", count);
          $finish(1);
        end
        count = count + 1;
      end else if (kind == "mode") begin
        fields = $fscanf(file, "%f %d\n", edge_ns[edges], level);
        if (fields != 2) begin
          $display("error: bad mode line");
          $finish(1);
        end
        edge_level[edges] = level;
        edges = edges + 1;
      end else if (kind == "stop") begin
        fields = $fscanf(file, "%f\n", stop_ns);
      end else begin
        $display("error: unknown plan line %s", kind);
        $finish(1);
      end
    end
    $fclose(file);
    if (count == 0 || stop_ns <= 0.0) begin
      $display("error: empty plan");
      $finish(1);
    end
    mode = edge_level[0];
  end

  // Clock, reset and mode pins
  initial begin
    #(FIRST_EDGE_PS);
    forever begin
      clk = 1'b1;
      #(CLOCK_PS / 2);
      clk = 1'b0;
      #(CLOCK_PS / 2);
    end
  end

  initial begin
    #(RESET_RELEASE);
    rst_n = 1'b1;
  end

  initial begin
    integer k;
    #1;
    for (k = 1; k < edges; k = k + 1) begin
      #(edge_ns[k] * 1000.0 - $realtime);
      mode = edge_level[k];
    end
  end

  // Pulses and trim code, on the model's 10 ps grid
  integer current = 0;

  always #10 begin
    real now_ns, x_rx, x_tpl;
    now_ns = $realtime / 1000.0;
    while (current < count && now_ns >= end_ns[current])
      current = current + 1;
    rx  = 0.0;
    tpl = 0.0;
    if (current < count && now_ns >= start_ns[current]) begin
      x_rx  = (now_ns - centre_ns[current]) / sigma_ns[current];
      x_tpl = x_rx - shift_ns[current] / sigma_ns[current];
      // The pulse is under 1e-9 of its peak beyond 8 sigma
      if (x_rx > -8.0 && x_rx < 8.0)
        rx = rx_mv[current] * 1e-3 * pulse(x_rx);
      if (x_tpl > -8.0 && x_tpl < 8.0)
        tpl = tpl_mv[current] * 1e-3 * pulse(x_tpl);
      trim = code[current][4:0];
    end
  end

  // Level at each decision
  always @(posedge strobe)
    $display("strobe %0.3f %0.9e %0d", $realtime / 1000.0, int_diff, mode_q);

  always @(negedge strobe)
    $display("decision %0.3f %0d", $realtime / 1000.0, dec);

  initial begin
    #1;
    #(stop_ns * 1000.0);
    $display("done");
    $finish;
  end

endmodule
