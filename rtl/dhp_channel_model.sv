// ============================================================================
// dhp_channel_model.sv   real-number model of the correlator channel
// ============================================================================

`timescale 1ps / 1ps

module dhp_channel_model #(
  // Defaults are the model bench's extraction at tt (schematic blocks,
  // extracted core)

  // Multiplier: m = K_m * x * y_f * (1 - compression * y_f^2) behind one
  // output pole, with y_f the template behind a pole of its own
  parameter real K_M_FR               = 11.71,   // 1/V
  parameter real K_M_LP               = 11.41,   // 1/V
  parameter real COMPRESSION_FR       = 4.93,    // 1/V^2
  parameter real COMPRESSION_LP       = 9.36,    // 1/V^2
  parameter real POLE_FR_MHZ          = 1316.0,
  parameter real POLE_LP_MHZ          = 588.0,
  parameter real TEMPLATE_POLE_FR_MHZ = 1006.0,
  parameter real TEMPLATE_POLE_LP_MHZ = 400.0,

  // Offset storage: C_az divider and the leak of the gate bias legs
  parameter real AZ_GAIN_FR           = 0.848,
  parameter real AZ_GAIN_LP           = 0.826,
  parameter real AZ_TAU_NS            = 187.0,

  // Gm stage and integrating capacitors
  parameter real GM_FR_US             = 279.0,
  parameter real GM_LP_US             = 67.2,
  parameter real C_INT_FF             = 510.0,
  parameter real VPRE                 = 1.56,
  parameter real TAIL_FR_UA           = 42.8,
  parameter real TAIL_LP_UA           = 10.9,

  // Trim unit current into one integrator node
  parameter real LSB_FR_NA            = 204.0,
  parameter real LSB_LP_NA            = 41.1,

  // Latch threshold, referred to int_p - int_n
  parameter real LATCH_OFFSET_MV      = 0.05,

  parameter real STEP_PS              = 10.0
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

  localparam real PI = 3.14159265358979;

  real step_s;
  real pole_step_fr;
  real pole_step_lp;
  real template_step_fr;
  real template_step_lp;
  real leak_step;
  real template;
  real product;
  real mult_out;
  real stored;
  real gate;
  real int_cm;        // common mode, for benches that probe the droop
  real k_m;
  real compression;
  real gm;
  real tail;
  real trim_current;
  integer magnitude;

  // Trim pins are {sign, magnitude}; t4 high steers the units into int_n
  always @* begin
    magnitude    = trim[3:0];
    trim_current = (trim[4] ? -1.0 : 1.0) * magnitude * (mode_q ? LSB_FR_NA : LSB_LP_NA) * 1e-9;
  end

  initial begin
    step_s   = STEP_PS * 1e-12;

    // Step factors of the poles and the gate leak
    pole_step_fr     = 1.0 - $exp(-2.0 * PI * POLE_FR_MHZ * 1e6 * step_s);
    pole_step_lp     = 1.0 - $exp(-2.0 * PI * POLE_LP_MHZ * 1e6 * step_s);
    template_step_fr = 1.0 - $exp(-2.0 * PI * TEMPLATE_POLE_FR_MHZ * 1e6 * step_s);
    template_step_lp = 1.0 - $exp(-2.0 * PI * TEMPLATE_POLE_LP_MHZ * 1e6 * step_s);
    leak_step        = 1.0 - $exp(-step_s / (AZ_TAU_NS * 1e-9));

    template = 0.0;
    mult_out = 0.0;
    stored   = 0.0;
    gate     = 0.0;
    int_diff = 0.0;
    int_cm   = VPRE;
    dec      = 1'b0;
  end

  // Fixed-step integration
  always #(STEP_PS) begin
    k_m         = mode_q ? K_M_FR : K_M_LP;
    compression = mode_q ? COMPRESSION_FR : COMPRESSION_LP;
    gm          = (mode_q ? GM_FR_US : GM_LP_US) * 1e-6;
    tail        = (mode_q ? TAIL_FR_UA : TAIL_LP_UA) * 1e-6;

    // Multiplier and its poles
    template = template + (tpl - template) * (mode_q ? template_step_fr : template_step_lp);
    product  = k_m * rx * template * (1.0 - compression * template * template);
    mult_out = mult_out + (product - mult_out) * (mode_q ? pole_step_fr : pole_step_lp);

    // Offset storage: the gates are equalised while strobe is high, then
    // C_az holds the level and the bias legs slowly leak it away
    if (strobe)
      stored = mult_out;
    else
      stored = stored + (mult_out - stored) * leak_step;
    gate = (mode_q ? AZ_GAIN_FR : AZ_GAIN_LP) * (mult_out - stored);

    // Integrator, precharged in reset
    if (rst_int) begin
      int_diff = 0.0;
      int_cm   = VPRE;
    end else begin
      int_diff = int_diff + trim_current * step_s / (C_INT_FF * 1e-15);
      if (integ) begin
        int_diff = int_diff + gm * gate * step_s / (C_INT_FF * 1e-15);
        int_cm   = int_cm - 0.5 * tail * step_s / (C_INT_FF * 1e-15);
      end
    end
  end

  // Decision taken on the rising strobe, held by the SR latch
  always @(posedge strobe)
    dec <= (int_diff > LATCH_OFFSET_MV * 1e-3);

endmodule
