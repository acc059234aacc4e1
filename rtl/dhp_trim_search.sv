// ============================================================================
// dhp_trim_search.sv     trim bench controller: flip bisection and code search
// ============================================================================

`timescale 1ps / 1ps

module dhp_trim_search #(
  parameter int RAW_RANGE    = 128,  // +-64 mV, 0.5 mV units
  parameter int RAW_STEPS    = 7,    // down to 1 mV
  parameter int FLIP_RANGE   = 32,   // +-16 mV
  parameter int FLIP_STEPS   = 5,    // down to 1 mV
  // Searches at the one code, around the flip predicted from the expected
  // steps
  parameter int FINAL_RANGE  = 16,   // +-8 mV
  parameter int FINAL_STEPS  = 4,    // down to 1 mV
  // Symbols skipped after reset and after each mode change, as the valid
  // flag of dhp_decision skips them
  parameter int RESET_SETTLE = dhp_settle_pkg::RESET_SETTLE,
  parameter int FR_SETTLE    = dhp_settle_pkg::FR_SETTLE,
  parameter int LP_SETTLE    = dhp_settle_pkg::LP_SETTLE,
  parameter int LSB_FR       = 5,    // expected full-rate step, 0.5 mV units
  parameter int LSB_LP       = 7     // expected low-power step, 0.5 mV units
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              strobe,
  input  logic              dec,
  input  logic              mode_q,
  output logic signed [9:0] amplitude,   // received amplitude, 0.5 mV units
  output logic        [4:0] trim,        // {sign, magnitude}
  output logic              mode,
  output logic              done
);

  typedef enum logic [3:0] {
    WARM, RAW, SIGN, MAGNITUDE, NEAR_FR, SETTLE_LP, NEAR_LP, FINAL_LP,
    SETTLE_FR, FINAL_FR, DONE
  } state_t;

  state_t            state;
  logic        [1:0] strobe_cycles;
  logic              boundary;
  logic              last_strobe;
  logic [5:0]        count;
  logic signed [9:0] low;
  logic signed [9:0] high;
  logic signed [9:0] origin;
  logic signed [9:0] span;
  logic              sign;
  logic        [3:0] magnitude;
  logic        [3:0] probe_bit;
  logic              first_dec;
  logic signed [5:0] near_code;
  logic signed [5:0] final_code;
  real               near_fr;          // mV
  real               near_lp;
  real               final_lp;
  logic              near_valid;
  logic              final_lp_valid;

  // Bisection helpers, in 0.5 mV units
  function automatic logic signed [9:0] middle(logic signed [9:0] a, logic signed [9:0] b);
    logic signed [10:0] sum;
    sum = 11'(a) + 11'(b);
    return 10'(sum >>> 1);
  endfunction

  function automatic real millivolts(logic signed [9:0] a, logic signed [9:0] b);
    return 0.25 * (real'(a) + real'(b));
  endfunction

  function automatic logic [4:0] encode(logic signed [5:0] value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
  endfunction

  // Larger predicted flip of the two modes at a code, from the flips at the
  // full-rate code and the expected step of each mode
  function automatic real worst_flip(logic signed [5:0] candidate, logic signed [5:0] from,
                                     real flip_fr, real flip_lp);
    real fr;
    real lp;
    fr = flip_fr - real'(candidate - from) * 0.5 * real'(LSB_FR);
    lp = flip_lp - real'(candidate - from) * 0.5 * real'(LSB_LP);
    if (fr < 0.0) fr = -fr;
    if (lp < 0.0) lp = -lp;
    return fr > lp ? fr : lp;
  endfunction

  function automatic logic signed [5:0] best_code(logic signed [5:0] from,
                                                  real flip_fr, real flip_lp);
    logic signed [5:0] best;
    best = from;
    for (int k = -15; k <= 15; k++) begin
      if (worst_flip(6'(k), from, flip_fr, flip_lp) < worst_flip(best, from, flip_fr, flip_lp))
        best = 6'(k);
    end
    return best;
  endfunction

  // Flip predicted at a code from a flip measured at another, 0.5 mV units
  function automatic logic signed [9:0] predicted(real flip, logic signed [5:0] candidate,
                                                  logic signed [5:0] from, int lsb);
    int steps;
    steps = int'(candidate) - int'(from);
    return 10'($rtoi(2.0 * flip + (2.0 * flip < 0.0 ? -0.5 : 0.5)) - steps * lsb);
  endfunction

  // The symbol ends on the clock edge that closes its last strobe cycle.
  // The decision is read and the next amplitude set on that edge, so that
  // each change falls at the boundary, where both pulses are at their far
  // tails and the integrator's input capacitors are being released.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      strobe_cycles <= '0;
    else if (strobe) strobe_cycles <= strobe_cycles + 2'd1;
    else             strobe_cycles <= '0;
  end
  assign last_strobe = mode_q ? 1'b1 : (strobe_cycles == 2'd3);
  assign boundary    = strobe && last_strobe;

  // A decision of 1 means the flip lies below the amplitude.
  task automatic bisect_step();
    if (dec) high <= amplitude;
    else     low  <= amplitude;
  endtask

  function automatic logic signed [9:0] next_amplitude(logic signed [9:0] lo, logic signed [9:0] hi,
                                                       logic signed [9:0] at, logic d);
    return d ? middle(lo, at) : middle(at, hi);
  endfunction

  // A search whose last interval still touches a bound of its range has
  // found no flip.
  function automatic logic in_range(logic signed [9:0] lo, logic signed [9:0] hi,
                                    logic signed [9:0] at, logic d);
    logic signed [9:0] final_low;
    logic signed [9:0] final_high;
    final_low  = d ? lo : at;
    final_high = d ? at : hi;
    return final_low != origin - span && final_high != origin + span;
  endfunction

  function automatic real found(logic signed [9:0] lo, logic signed [9:0] hi,
                                logic signed [9:0] at, logic d);
    return d ? millivolts(lo, at) : millivolts(at, hi);
  endfunction

  // A flip of the trimmed code, one of the figures that the row reads
  task automatic report_flip(string name, logic valid, real flip);
    if (valid) begin
      $display("%s_flip_mv = %.2f", name, flip);
      $display("flip_mv = %.2f", flip);
    end else begin
      $display("%s_flip: out of range", name);
    end
  endtask

  task automatic start_search(logic signed [9:0] centre, int range);
    count     <= '0;
    origin    <= centre;
    span      <= 10'(range);
    low       <= centre - 10'(range);
    high      <= centre + 10'(range);
    amplitude <= centre;
  endtask

  // The mode pin is changed one symbol before the last step of a search
  // that a change of mode follows. The sequencer then takes it at the end
  // of that step, and no symbol is spent on the change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= RESET_SETTLE == 0 ? RAW : WARM;
      count          <= '0;
      origin         <= '0;
      span           <= 10'(RAW_RANGE);
      low            <= -10'(RAW_RANGE);
      high           <= 10'(RAW_RANGE);
      amplitude      <= '0;
      trim           <= '0;
      mode           <= 1'b1;
      sign           <= 1'b0;
      magnitude      <= '0;
      probe_bit      <= '0;
      first_dec      <= 1'b0;
      near_code      <= '0;
      final_code     <= '0;
      near_fr        <= 0.0;
      near_lp        <= 0.0;
      near_valid     <= 1'b0;
      final_lp       <= 0.0;
      final_lp_valid <= 1'b0;
      done           <= 1'b0;
    end else if (boundary) begin
      count <= count + 6'd1;
      case (state)
        WARM: if (count == 6'(RESET_SETTLE - 1)) begin
          state <= RAW;
          start_search('0, RAW_RANGE);
        end

        // Full-rate flip at code 0
        RAW: begin
          bisect_step();
          if (count == 6'(RAW_STEPS - 1)) begin
            if (in_range(low, high, amplitude, dec)) begin
              $display("raw_flip_mv = %.2f", found(low, high, amplitude, dec));
              $display("raw_out_of_range = 0");
            end else begin
              $display("raw_flip: out of range");
              $display("raw_out_of_range = 1");
            end
            state     <= SIGN;
            amplitude <= '0;
          end else begin
            amplitude <= next_amplitude(low, high, amplitude, dec);
          end
        end

        // Full-rate code nearest a zero flip, by successive approximation.
        // At zero amplitude a decision of 1 needs a negative code. The
        // magnitude is then searched half a step off zero, on the far side,
        // so that the code kept leaves the flip nearest zero.
        SIGN: begin
          first_dec <= dec;
          sign      <= dec;
          magnitude <= 4'b1000;
          probe_bit <= 4'b1000;
          trim      <= {dec, 4'b1000};
          amplitude <= dec ? 10'(LSB_FR / 2) : -10'(LSB_FR / 2);
          state     <= MAGNITUDE;
        end

        MAGNITUDE: begin
          logic [3:0] kept;
          kept = (dec == first_dec) ? magnitude : (magnitude & ~probe_bit);
          if (probe_bit == 4'b0001) begin
            magnitude <= kept;
            trim      <= {sign, kept};
            near_code <= sign ? -$signed({2'b00, kept}) : $signed({2'b00, kept});
            state     <= NEAR_FR;
            start_search('0, FLIP_RANGE);
          end else begin
            magnitude <= kept | (probe_bit >> 1);
            probe_bit <= probe_bit >> 1;
            trim      <= {sign, kept | (probe_bit >> 1)};
          end
        end

        // Full-rate flip at that code, then the change to low-power
        NEAR_FR: begin
          bisect_step();
          if (count == 6'(FLIP_STEPS - 2)) mode <= 1'b0;
          if (count == 6'(FLIP_STEPS - 1)) begin
            near_fr    <= found(low, high, amplitude, dec);
            near_valid <= in_range(low, high, amplitude, dec);
            $display("near_code = %0d", near_code);
            if (in_range(low, high, amplitude, dec))
              $display("fr_near_flip_mv = %.2f", found(low, high, amplitude, dec));
            else
              $display("fr_near_flip: out of range");
            if (LP_SETTLE == 0) begin
              state <= NEAR_LP;
              start_search('0, FLIP_RANGE);
            end else begin
              state     <= SETTLE_LP;
              count     <= '0;
              amplitude <= '0;
            end
          end else begin
            amplitude <= next_amplitude(low, high, amplitude, dec);
          end
        end

        SETTLE_LP: begin
          if (mode_q) begin
            $display("trim search: the sequencer did not change to low-power");
            state <= DONE;
            done  <= 1'b1;
          end else if (count == 6'(LP_SETTLE - 1)) begin
            state <= NEAR_LP;
            start_search('0, FLIP_RANGE);
          end
        end

        // Low-power flip at the full-rate code, then the one code of both
        // modes. A kept code ends the search, because both flips at it are
        // known.
        NEAR_LP: begin
          bisect_step();
          if (count == 6'(FLIP_STEPS - 1)) begin
            logic signed [5:0] chosen;
            logic              valid;
            real               flip;
            flip   = found(low, high, amplitude, dec);
            valid  = in_range(low, high, amplitude, dec);
            chosen = (near_valid && valid) ? best_code(near_code, near_fr, flip) : near_code;
            near_lp <= flip;
            if (valid) $display("lp_near_flip_mv = %.2f", flip);
            else       $display("lp_near_flip: out of range");
            $display("code = %0d", chosen);
            final_code <= chosen;
            trim       <= encode(chosen);
            if (chosen == near_code) begin
              report_flip("lp", valid, flip);
              report_flip("fr", near_valid, near_fr);
              amplitude <= '0;
              state     <= DONE;
              done      <= 1'b1;
            end else begin
              state <= FINAL_LP;
              start_search(predicted(flip, chosen, near_code, LSB_LP), FINAL_RANGE);
            end
          end else begin
            amplitude <= next_amplitude(low, high, amplitude, dec);
          end
        end

        // Low-power flip at the one code, then the change to full-rate
        FINAL_LP: begin
          bisect_step();
          if (count == 6'(FINAL_STEPS - 2)) mode <= 1'b1;
          if (count == 6'(FINAL_STEPS - 1)) begin
            final_lp       <= found(low, high, amplitude, dec);
            final_lp_valid <= in_range(low, high, amplitude, dec);
            report_flip("lp", in_range(low, high, amplitude, dec), found(low, high, amplitude, dec));
            if (FR_SETTLE == 0) begin
              state <= FINAL_FR;
              start_search(predicted(near_fr, final_code, near_code, LSB_FR), FINAL_RANGE);
            end else begin
              state     <= SETTLE_FR;
              count     <= '0;
              amplitude <= '0;
            end
          end else begin
            amplitude <= next_amplitude(low, high, amplitude, dec);
          end
        end

        SETTLE_FR: begin
          if (!mode_q) begin
            $display("trim search: the sequencer did not change to full-rate");
            state <= DONE;
            done  <= 1'b1;
          end else if (count == 6'(FR_SETTLE - 1)) begin
            state <= FINAL_FR;
            start_search(predicted(near_fr, final_code, near_code, LSB_FR), FINAL_RANGE);
          end
        end

        // Full-rate flip at the one code
        FINAL_FR: begin
          bisect_step();
          if (count == 6'(FINAL_STEPS - 1)) begin
            real flip;
            flip = found(low, high, amplitude, dec);
            report_flip("fr", in_range(low, high, amplitude, dec), flip);

            // steps measured between the two codes
            if (in_range(low, high, amplitude, dec) && near_valid) begin
              $display("fr_lsb_mv = %.2f", (near_fr - flip) / real'(final_code - near_code));
              if (final_lp_valid)
                $display("lp_lsb_mv = %.2f", (near_lp - final_lp) / real'(final_code - near_code));
            end
            amplitude <= '0;
            state     <= DONE;
            done      <= 1'b1;
          end else begin
            amplitude <= next_amplitude(low, high, amplitude, dec);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
