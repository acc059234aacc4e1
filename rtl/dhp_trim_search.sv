// ============================================================================
// dhp_trim_search.sv     trim bench controller: flip bisection and SAR
// ============================================================================

`timescale 1ps / 1ps

module dhp_trim_search #(
  parameter int WARMUP     = 4,    // symbols ignored after reset
  parameter int RAW_STEPS  = 9,    // +-128 mV in 0.5 mV units
  parameter int FLIP_STEPS = 5,    // +-16 mV
  parameter int LSB_STEPS  = 4,    // +-8 mV around the expected next flip
  parameter int SETTLE     = 1,    // low-power symbols skipped after the change
  parameter int LSB        = 16    // expected step, 0.5 mV units
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              strobe,
  input  logic              dec,
  input  logic              mode_q,
  output logic signed [9:0] amplitude,   // received amplitude, 0.5 mV units
  output logic        [4:0] trim,        // {sign, magnitude}
  output logic              mode
);

  typedef enum logic [3:0] {
    WARM, RAW, SIGN, MAGNITUDE, FLIP, LSB_STEP, SWITCH, SETTLING, DONE
  } state_t;

  state_t            state;
  logic              strobe_seen;
  logic              symbol_end;
  logic [4:0]        count;
  logic signed [9:0] low;
  logic signed [9:0] high;
  logic signed [9:0] flip_found;
  logic              sign;
  logic        [3:0] magnitude;
  logic        [3:0] probe_bit;
  logic              first_dec;
  logic              low_power;
  logic signed [5:0] code;
  logic signed [5:0] lsb_code;

  function automatic logic signed [9:0] middle(logic signed [9:0] a, logic signed [9:0] b);
    logic signed [10:0] sum;
    sum = 11'(a) + 11'(b);
    return 10'(sum >>> 1);
  endfunction

  function automatic logic [4:0] encode(logic signed [5:0] value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
  endfunction

  // A code one step up moves the flip down by about one LSB.
  function automatic logic signed [9:0] next_flip(logic signed [9:0] flip, logic signed [5:0] from);
    return (from == 6'sd15) ? flip + 10'(LSB) : flip - 10'(LSB);
  endfunction

  function automatic real millivolts(logic signed [9:0] a, logic signed [9:0] b);
    return 0.25 * (real'(a) + real'(b));
  endfunction

  assign code = sign ? -$signed({2'b00, magnitude}) : $signed({2'b00, magnitude});

  // The decision of a symbol is read half a clock after its strobe phase
  // ends, early in the next reset phase, so the new amplitude is set while
  // the pulse is still at its tail.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_seen <= 1'b0;
    else        strobe_seen <= strobe;
  end
  assign symbol_end = strobe_seen && !strobe;

  // Bisection: a decision of 1 means the flip lies below the amplitude.
  task automatic bisect_step();
    if (dec) high <= amplitude;
    else     low  <= amplitude;
  endtask

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WARM;
      count     <= '0;
      low       <= -10'sd256;
      high      <= 10'sd256;
      amplitude <= '0;
      trim      <= '0;
      mode      <= 1'b1;
      sign      <= 1'b0;
      magnitude <= '0;
      probe_bit <= '0;
      first_dec <= 1'b0;
      low_power <= 1'b0;
      flip_found   <= '0;
      lsb_code  <= '0;
    end else if (symbol_end) begin
      count <= count + 5'd1;
      case (state)
        WARM: if (count == 5'(WARMUP - 1)) begin
          state     <= RAW;
          count     <= '0;
          amplitude <= '0;
        end

        RAW: begin
          bisect_step();
          if (count == 5'(RAW_STEPS - 1)) begin
            $display("raw_flip_mv = %.2f", millivolts(dec ? low : amplitude, dec ? amplitude : high));
            state     <= SIGN;
            amplitude <= '0;
          end else begin
            amplitude <= dec ? middle(low, amplitude) : middle(amplitude, high);
          end
        end

        // At zero amplitude, a decision of 1 needs a negative code. The
        // magnitude is then searched half an LSB off zero, on the far side,
        // so that the code kept leaves the flip nearest zero.
        SIGN: begin
          first_dec <= dec;
          sign      <= dec;
          magnitude <= 4'b1000;
          probe_bit <= 4'b1000;
          trim      <= {dec, 4'b1000};
          amplitude <= dec ? 10'(LSB / 2) : -10'(LSB / 2);
          state     <= MAGNITUDE;
        end

        MAGNITUDE: begin
          logic [3:0] kept;
          kept = (dec == first_dec) ? magnitude : (magnitude & ~probe_bit);
          if (probe_bit == 4'b0001) begin
            magnitude <= kept;
            trim      <= {sign, kept};
            state     <= FLIP;
            count     <= '0;
            low       <= -10'sd32;
            high      <= 10'sd32;
            amplitude <= '0;
          end else begin
            magnitude <= kept | (probe_bit >> 1);
            probe_bit <= probe_bit >> 1;
            trim      <= {sign, kept | (probe_bit >> 1)};
          end
        end

        FLIP: begin
          bisect_step();
          if (count == 5'(FLIP_STEPS - 1)) begin
            logic signed [9:0] flip;
            real               found;
            flip  = dec ? middle(low, amplitude) : middle(amplitude, high);
            found = millivolts(dec ? low : amplitude, dec ? amplitude : high);
            if (low_power) begin
              $display("lp_flip_mv = %.2f", found);
            end else begin
              $display("code = %0d", code);
              $display("fr_flip_mv = %.2f", found);
            end
            $display("flip_mv = %.2f", found);
            flip_found <= flip;
            lsb_code   <= (code == 6'sd15) ? code - 6'sd1 : code + 6'sd1;
            trim       <= encode((code == 6'sd15) ? code - 6'sd1 : code + 6'sd1);
            state      <= LSB_STEP;
            count      <= '0;
            low        <= next_flip(flip, code) - 10'sd16;
            high       <= next_flip(flip, code) + 10'sd16;
            amplitude  <= next_flip(flip, code);
          end else begin
            amplitude <= dec ? middle(low, amplitude) : middle(amplitude, high);
          end
        end

        LSB_STEP: begin
          bisect_step();
          if (count == 5'(LSB_STEPS - 1)) begin
            real step;
            step = (0.5 * real'(flip_found)
                    - millivolts(dec ? low : amplitude, dec ? amplitude : high))
                   / real'(lsb_code - code);
            if (low_power) $display("lp_lsb_mv = %.2f", step);
            else           $display("fr_lsb_mv = %.2f", step);
            trim      <= encode(code);
            amplitude <= '0;
            if (low_power) begin
              state <= DONE;
            end else begin
              mode  <= 1'b0;
              state <= SWITCH;
            end
          end else begin
            amplitude <= dec ? middle(low, amplitude) : middle(amplitude, high);
          end
        end

        SWITCH: if (!mode_q) begin
          state <= SETTLING;
          count <= '0;
        end

        SETTLING: if (count == 5'(SETTLE - 1)) begin
          state     <= FLIP;
          low_power <= 1'b1;
          count     <= '0;
          low       <= -10'sd32;
          high      <= 10'sd32;
          amplitude <= '0;
        end

        default: ;
      endcase
    end
  end

endmodule
