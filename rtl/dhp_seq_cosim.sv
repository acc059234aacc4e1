// ============================================================================
// dhp_seq_cosim.sv      dhp_seq with vector ports for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// vlnggen reorders scalar ports, so the sequencer is seen by ngspice
// through one input vector and one output vector. d_cosim maps the first
// node of each vector to its most significant bit.
//
// d_cosim holds every output low until the model has run, so the operating
// point would see rst_int low and mode_q low (low-power). Both leave the
// wrapper inverted and their bridges invert them back, so the operating
// point is solved in reset and in full-rate, as the sequencer holds them.
module dhp_seq_cosim (
  input  logic [2:0] seq_in,     // {clk, rst_n, mode}
  output logic [3:0] seq_out     // {rst_int_n, integ, strobe, low_power}
);

  logic rst_int;
  logic mode_q;

  dhp_seq sequencer (
    .clk     (seq_in[2]),
    .rst_n   (seq_in[1]),
    .mode    (seq_in[0]),
    .rst_int (rst_int),
    .integ   (seq_out[2]),
    .strobe  (seq_out[1]),
    .mode_q  (mode_q)
  );

  assign seq_out[3] = !rst_int;
  assign seq_out[0] = !mode_q;

endmodule
