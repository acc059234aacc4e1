// ============================================================================
// dhp_logic.sv          sequencer and decision logic of the channel
// ============================================================================

`timescale 1ps / 1ps

module dhp_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic mode,
  input  logic dec,
  output logic rst_int,
  output logic integ,
  output logic strobe,
  output logic mode_q,
  output logic data,
  output logic valid
);

  logic [1:0] reset_sync;
  logic       rst_sync_n;

  // Reset synchroniser
  // rst_n is asserted asynchronously and released on a clock edge, because
  // the pin has no timing to the clock. Its release reaches the sequencer
  // two cycles later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  dhp_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_sync_n),
    .mode    (mode),
    .rst_int (rst_int),
    .integ   (integ),
    .strobe  (strobe),
    .mode_q  (mode_q)
  );

  dhp_decision decision (
    .clk    (clk),
    .rst_n  (rst_sync_n),
    .integ  (integ),
    .strobe (strobe),
    .mode_q (mode_q),
    .dec    (dec),
    .data   (data),
    .valid  (valid)
  );

endmodule
