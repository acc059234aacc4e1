// ============================================================================
// dhp_trim_search_cosim.sv   sequencer and trim search for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// Two Verilator libraries in one ngspice run clash on their class names, so
// the trim bench runs its sequencer and search controller as one model.
// d_cosim maps the first node of each vector to its most significant bit.
// rst_int and mode_q leave inverted, as in dhp_seq_cosim, so the operating
// point is solved in reset and in full-rate.
module dhp_trim_search_cosim (
  input  logic [2:0]  search_in,    // {clk, rst_n, dec}
  output logic [19:0] search_out    // {rst_int_n, integ, strobe, low_power,
                                    //  amplitude[9:0], trim[4:0], done}
);

  logic              clk;
  logic              rst_n;
  logic              dec;
  logic              mode;
  logic              rst_int;
  logic              integ;
  logic              strobe;
  logic              mode_q;
  logic signed [9:0] amplitude;
  logic        [4:0] trim;
  logic              done;

  assign {clk, rst_n, dec} = search_in;

  dhp_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .mode    (mode),
    .rst_int (rst_int),
    .integ   (integ),
    .strobe  (strobe),
    .mode_q  (mode_q)
  );

  dhp_trim_search search (
    .clk       (clk),
    .rst_n     (rst_n),
    .strobe    (strobe),
    .dec       (dec),
    .mode_q    (mode_q),
    .amplitude (amplitude),
    .trim      (trim),
    .mode      (mode),
    .done      (done)
  );

  assign search_out = {!rst_int, integ, strobe, !mode_q, amplitude, trim, done};

endmodule
