// ============================================================================
// dhp_channel_model_standin.sv   ideal correlator for the logic bench
// ============================================================================

`timescale 1ps / 1ps

// Used only while rtl/dhp_channel_model.sv is absent. It integrates the
// product of its inputs and decides the sign at the strobe.
module dhp_channel_model #(
  parameter real GAIN_PER_NS = 400.0,
  parameter real TRIM_LSB_V  = 0.002,
  parameter real STEP_PS     = 20.0
) (
  input  real        rx,
  input  real        tpl,
  input  logic       rst_int,
  input  logic       integ,
  input  logic       strobe,
  input  logic       mode_q,
  input  logic [4:0] trim,
  output logic       dec,
  output real        int_diff
);

  real gain;

  initial begin
    dec      = 1'b0;
    int_diff = 0.0;
  end

  // Integrator
  always #(STEP_PS) begin
    gain = mode_q ? GAIN_PER_NS : GAIN_PER_NS / 4.0;
    if (rst_int === 1'b1)    int_diff = 0.0;
    else if (integ === 1'b1) int_diff = int_diff + gain * rx * tpl * STEP_PS * 1.0e-3;
  end

  // Latch
  always @(posedge strobe)
    dec = int_diff + TRIM_LSB_V * $signed(trim) > 0.0;

endmodule
