// real-number model of cusp. small-signal parameters come from the block
// benches of model/blocks.sp at one corner; the wake-up delay comes from the
// wake bench at fc_cyc 0 and 15
module cusp_model #(
    // time base of tick
    parameter real TICK_NS   = 1.0,

    // enable to output common mode settled, at fc_cyc 0 and 15
    parameter real WAKE0_US  = 0.0,
    parameter real WAKE15_US = 0.0,

    // transconductances at the operating point (S)
    parameter real GM1  = 0.0,
    parameter real GMB1 = 0.0,
    parameter real GDS1 = 0.0,
    parameter real GM2  = 0.0,
    parameter real GM3B = 0.0,
    parameter real GM4B = 0.0,

    // coupled gate drives over the pin voltage in band, and their high-pass corners (Hz)
    parameter real K2   = 0.0,
    parameter real AK3  = 0.0,
    parameter real K4   = 0.0,
    parameter real FHP2 = 1.0,
    parameter real FHP3 = 1.0,
    parameter real FHP4 = 1.0,

    // output loads with the pin at ac ground (S, F)
    parameter real G1 = 1.0,
    parameter real C1 = 0.0,
    parameter real G2 = 1.0,
    parameter real C2 = 0.0,

    // excess noise of each group over the source's, at 900 MHz
    parameter real NOISE_M1       = 0.0,
    parameter real NOISE_M5       = 0.0,
    parameter real NOISE_M2       = 0.0,
    parameter real NOISE_M3       = 0.0,
    parameter real NOISE_M4       = 0.0,
    parameter real NOISE_INVERTER = 0.0,
    parameter real NOISE_SENSE    = 0.0,
    parameter real NOISE_REST     = 0.0,

    // supply to differential output (dB)
    parameter real SUPPLY_1MHZ_DB  = 0.0,
    parameter real SUPPLY_10MHZ_DB = 0.0,

    // supply current of each power state
    parameter real IDD_OFF_UA    = 0.0,
    parameter real IDD_SETTLE_MA = 0.0,
    parameter real IDD_CHARGE_MA = 0.0,
    parameter real IDD_READY_MA  = 0.0
) (
    input  logic       tick,
    input  logic       en,
    input  logic [3:0] fc_cyc,
    input  logic       fc,
    input  logic       clamp,
    input  real        freq_hz,
    output logic       valid,
    output real        gain_db,
    output real        nf_db,
    output real        supply_db,
    output real        idd_ma
);

  localparam real PI = 3.141592653589793;

  // first-order high-pass, real and imaginary parts
  function automatic real highpass_re(input real f, input real corner);
    real x;
    x = f / corner;
    return x * x / (1.0 + x * x);
  endfunction

  function automatic real highpass_im(input real f, input real corner);
    real x;
    x = f / corner;
    return x / (1.0 + x * x);
  endfunction

  // differential gain from the pin:
  //   G(f) = (gm1 + gmb1 + gds1 + |a| k3 gm3b) Z1(f) + (k2 gm2 + k4 gm4b) Z2(f)
  //   Z(f) = 1 / (G + j 2 pi f C)
  function automatic real gain_at(input real f);
    real w, cg_re, cg_im, cs_re, cs_im, z1_re, z1_im, z2_re, z2_im, den1, den2, g_re, g_im;
    w = 2.0 * PI * f;

    cg_re = GM1 + GMB1 + GDS1 + AK3 * GM3B * highpass_re(f, FHP3);
    cg_im = AK3 * GM3B * highpass_im(f, FHP3);
    cs_re = K2 * GM2 * highpass_re(f, FHP2) + K4 * GM4B * highpass_re(f, FHP4);
    cs_im = K2 * GM2 * highpass_im(f, FHP2) + K4 * GM4B * highpass_im(f, FHP4);

    den1  = G1 * G1 + w * C1 * w * C1;
    z1_re = G1 / den1;
    z1_im = -w * C1 / den1;
    den2  = G2 * G2 + w * C2 * w * C2;
    z2_re = G2 / den2;
    z2_im = -w * C2 / den2;

    g_re = cg_re * z1_re - cg_im * z1_im + cs_re * z2_re - cs_im * z2_im;
    g_im = cg_re * z1_im + cg_im * z1_re + cs_re * z2_im + cs_im * z2_re;
    return 10.0 * $log10(g_re * g_re + g_im * g_im);
  endfunction

  // noise factor is one plus the sum of the contributor terms
  localparam real NOISE_FACTOR = 1.0 + NOISE_M1 + NOISE_M5 + NOISE_M2 + NOISE_M3 + NOISE_M4
                                 + NOISE_INVERTER + NOISE_SENSE + NOISE_REST;

  // supply coupling, straight in log frequency between 1 and 10 MHz
  function automatic real supply_at(input real f);
    real decade;
    decade = $log10(f / 1.0e6);
    if (decade < 0.0) decade = 0.0;
    if (decade > 1.0) decade = 1.0;
    return SUPPLY_1MHZ_DB + (SUPPLY_10MHZ_DB - SUPPLY_1MHZ_DB) * decade;
  endfunction

  assign gain_db   = gain_at(freq_hz);
  assign nf_db     = 10.0 * $log10(NOISE_FACTOR);
  assign supply_db = supply_at(freq_hz);

  // power state from the control pins: off, charge, ready, else sync or settle
  assign idd_ma = !en    ? IDD_OFF_UA / 1000.0 :
                  fc     ? IDD_CHARGE_MA :
                  !clamp ? IDD_READY_MA : IDD_SETTLE_MA;

  // wake-up delay in ticks, linear in the fast-charge count
  localparam int WAKE0_TICKS  = int'(WAKE0_US * 1000.0 / TICK_NS);
  localparam int WAKE15_TICKS = int'(WAKE15_US * 1000.0 / TICK_NS);

  int delay_ticks;
  int elapsed;

  always_comb delay_ticks = WAKE0_TICKS + (WAKE15_TICKS - WAKE0_TICKS) * int'(fc_cyc) / 15;

  // en low clears at once, like the power-down switches
  always_ff @(posedge tick or negedge en) begin
    if (!en) elapsed <= 0;
    else if (elapsed < delay_ticks) elapsed <= elapsed + 1;
  end

  assign valid = en && (elapsed >= delay_ticks);

endmodule
