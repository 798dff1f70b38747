// real-number model of cusp. small-signal parameters come from the block
// benches of model/blocks.sp at one corner, in each gain mode; the wake-up
// delay comes from the wake bench at fc_cyc 0 and 15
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
    parameter real NOISE_STEP     = 0.0,
    parameter real NOISE_REST     = 0.0,

    // supply to differential output (dB)
    parameter real SUPPLY_1MHZ_DB  = 0.0,
    parameter real SUPPLY_10MHZ_DB = 0.0,

    // supply current of each power state
    parameter real IDD_OFF_UA    = 0.0,
    parameter real IDD_SETTLE_MA = 0.0,
    parameter real IDD_CHARGE_MA = 0.0,
    parameter real IDD_READY_MA  = 0.0,

    // low gain: transconductances and gate drives, m1's gate included
    parameter real GM1_LO  = 0.0,
    parameter real GMB1_LO = 0.0,
    parameter real GDS1_LO = 0.0,
    parameter real GM2_LO  = 0.0,
    parameter real GM3B_LO = 0.0,
    parameter real GM4B_LO = 0.0,
    parameter real K1_LO   = 0.0,
    parameter real K2_LO   = 0.0,
    parameter real AK3_LO  = 0.0,
    parameter real K4_LO   = 0.0,
    parameter real FHP2_LO = 1.0,
    parameter real FHP3_LO = 1.0,
    parameter real FHP4_LO = 1.0,

    // low gain: output admittance matrix with the pin at ac ground (S, F)
    parameter real G11_LO = 1.0,
    parameter real C11_LO = 0.0,
    parameter real G12_LO = 0.0,
    parameter real C12_LO = 0.0,
    parameter real G21_LO = 0.0,
    parameter real C21_LO = 0.0,
    parameter real G22_LO = 1.0,
    parameter real C22_LO = 0.0,

    // low gain: noise, supply coupling and supply currents as above
    parameter real NOISE_M1_LO       = 0.0,
    parameter real NOISE_M5_LO       = 0.0,
    parameter real NOISE_M2_LO       = 0.0,
    parameter real NOISE_M3_LO       = 0.0,
    parameter real NOISE_M4_LO       = 0.0,
    parameter real NOISE_INVERTER_LO = 0.0,
    parameter real NOISE_SENSE_LO    = 0.0,
    parameter real NOISE_STEP_LO     = 0.0,
    parameter real NOISE_REST_LO     = 0.0,
    parameter real SUPPLY_1MHZ_LO_DB  = 0.0,
    parameter real SUPPLY_10MHZ_LO_DB = 0.0,
    parameter real IDD_OFF_LO_UA    = 0.0,
    parameter real IDD_SETTLE_LO_MA = 0.0,
    parameter real IDD_CHARGE_LO_MA = 0.0,
    parameter real IDD_READY_LO_MA  = 0.0
) (
    input  logic       tick,
    input  logic       en,
    input  logic [3:0] fc_cyc,
    input  logic       fc,
    input  logic       clamp,
    input  logic       gain_lo,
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

  // differential gain from the pin in low gain, where the shunt couples the outputs:
  //   [Y11 Y12; Y21 Y22] [vp; vn] = [i1; -i2],  Y(f) = G + j 2 pi f C
  //   G(f) = vp - vn = (i1 (Y22 + Y21) + i2 (Y11 + Y12)) / (Y11 Y22 - Y12 Y21)
  //   i1 = gm1 (1 - k1) + gmb1 + gds1 + |a| k3 gm3b,  i2 = k2 gm2 + k4 gm4b
  // m1's gate follows the pin by k1, about 5 %, through its bias. gain_at leaves k1 out, and
  // there it nearly cancels the coupling between the outputs that gain_at also leaves out
  function automatic real gain_lo_at(input real f);
    real w, i1_re, i1_im, i2_re, i2_im;
    real y11_re, y11_im, y12_re, y12_im, y21_re, y21_im, y22_re, y22_im;
    real yp_re, yp_im, yn_re, yn_im, num_re, num_im, det_re, det_im;
    w = 2.0 * PI * f;

    i1_re = GM1_LO * (1.0 - K1_LO) + GMB1_LO + GDS1_LO + AK3_LO * GM3B_LO * highpass_re(f, FHP3_LO);
    i1_im = AK3_LO * GM3B_LO * highpass_im(f, FHP3_LO);
    i2_re = K2_LO * GM2_LO * highpass_re(f, FHP2_LO) + K4_LO * GM4B_LO * highpass_re(f, FHP4_LO);
    i2_im = K2_LO * GM2_LO * highpass_im(f, FHP2_LO) + K4_LO * GM4B_LO * highpass_im(f, FHP4_LO);

    y11_re = G11_LO;
    y11_im = w * C11_LO;
    y12_re = G12_LO;
    y12_im = w * C12_LO;
    y21_re = G21_LO;
    y21_im = w * C21_LO;
    y22_re = G22_LO;
    y22_im = w * C22_LO;

    // each output's admittance to ground
    yp_re = y11_re + y12_re;
    yp_im = y11_im + y12_im;
    yn_re = y22_re + y21_re;
    yn_im = y22_im + y21_im;

    num_re = i1_re * yn_re - i1_im * yn_im + i2_re * yp_re - i2_im * yp_im;
    num_im = i1_re * yn_im + i1_im * yn_re + i2_re * yp_im + i2_im * yp_re;
    det_re = y11_re * y22_re - y11_im * y22_im - (y12_re * y21_re - y12_im * y21_im);
    det_im = y11_re * y22_im + y11_im * y22_re - (y12_re * y21_im + y12_im * y21_re);
    return 10.0 * $log10((num_re * num_re + num_im * num_im) / (det_re * det_re + det_im * det_im));
  endfunction

  // noise factor is one plus the sum of the contributor terms
  localparam real NOISE_FACTOR = 1.0 + NOISE_M1 + NOISE_M5 + NOISE_M2 + NOISE_M3 + NOISE_M4
                                 + NOISE_INVERTER + NOISE_SENSE + NOISE_STEP + NOISE_REST;
  localparam real NOISE_FACTOR_LO = 1.0 + NOISE_M1_LO + NOISE_M5_LO + NOISE_M2_LO + NOISE_M3_LO
                                    + NOISE_M4_LO + NOISE_INVERTER_LO + NOISE_SENSE_LO
                                    + NOISE_STEP_LO + NOISE_REST_LO;

  // supply coupling, straight in log frequency between 1 and 10 MHz
  function automatic real supply_at(input real f, input real at_1mhz_db, input real at_10mhz_db);
    real decade;
    decade = $log10(f / 1.0e6);
    if (decade < 0.0) decade = 0.0;
    if (decade > 1.0) decade = 1.0;
    return at_1mhz_db + (at_10mhz_db - at_1mhz_db) * decade;
  endfunction

  assign gain_db   = gain_lo ? gain_lo_at(freq_hz) : gain_at(freq_hz);
  assign nf_db     = gain_lo ? 10.0 * $log10(NOISE_FACTOR_LO) : 10.0 * $log10(NOISE_FACTOR);
  assign supply_db = gain_lo ? supply_at(freq_hz, SUPPLY_1MHZ_LO_DB, SUPPLY_10MHZ_LO_DB) :
                               supply_at(freq_hz, SUPPLY_1MHZ_DB, SUPPLY_10MHZ_DB);

  // power state from the control pins: off, charge, ready, else sync or settle
  assign idd_ma = !en    ? (gain_lo ? IDD_OFF_LO_UA : IDD_OFF_UA) / 1000.0 :
                  fc     ? (gain_lo ? IDD_CHARGE_LO_MA : IDD_CHARGE_MA) :
                  !clamp ? (gain_lo ? IDD_READY_LO_MA : IDD_READY_MA) :
                           (gain_lo ? IDD_SETTLE_LO_MA : IDD_SETTLE_MA);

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
