`timescale 1ns / 1ps

module model_tb;

  `include "params.svh"

  logic       tick = 1'b0;
  logic       en = 1'b0;
  logic       fc = 1'b0;
  logic       clamp = 1'b1;
  logic       gain_lo = 1'b0;
  logic [3:0] fc_cyc = 4'd0;
  real        freq_hz = 900.0e6;
  logic       valid;
  real        gain_db, nf_db, supply_db, idd_ma;
  real        gain_900_db, gain_lo_900_db, supply_worst_db, start_ns;
  logic [3:0] fc_cyc_ends[2] = '{4'd0, 4'd15};

  cusp_model #(
      .WAKE0_US(WAKE0_US), .WAKE15_US(WAKE15_US),
      .GM1(GM1), .GMB1(GMB1), .GDS1(GDS1), .GM2(GM2), .GM3B(GM3B), .GM4B(GM4B),
      .K2(K2), .AK3(AK3), .K4(K4), .FHP2(FHP2), .FHP3(FHP3), .FHP4(FHP4),
      .G1(G1), .C1(C1), .G2(G2), .C2(C2),
      .NOISE_M1(NOISE_M1), .NOISE_M5(NOISE_M5), .NOISE_M2(NOISE_M2), .NOISE_M3(NOISE_M3),
      .NOISE_M4(NOISE_M4), .NOISE_INVERTER(NOISE_INVERTER), .NOISE_SENSE(NOISE_SENSE),
      .NOISE_STEP(NOISE_STEP), .NOISE_REST(NOISE_REST),
      .SUPPLY_1MHZ_DB(SUPPLY_1MHZ_DB), .SUPPLY_10MHZ_DB(SUPPLY_10MHZ_DB),
      .IDD_OFF_UA(IDD_OFF_UA), .IDD_SETTLE_MA(IDD_SETTLE_MA), .IDD_CHARGE_MA(IDD_CHARGE_MA),
      .IDD_READY_MA(IDD_READY_MA),
      .GM1_LO(GM1_LO), .GMB1_LO(GMB1_LO), .GDS1_LO(GDS1_LO), .GM2_LO(GM2_LO),
      .GM3B_LO(GM3B_LO), .GM4B_LO(GM4B_LO),
      .K1_LO(K1_LO), .K2_LO(K2_LO), .AK3_LO(AK3_LO), .K4_LO(K4_LO),
      .FHP2_LO(FHP2_LO), .FHP3_LO(FHP3_LO), .FHP4_LO(FHP4_LO),
      .G11_LO(G11_LO), .C11_LO(C11_LO), .G12_LO(G12_LO), .C12_LO(C12_LO),
      .G21_LO(G21_LO), .C21_LO(C21_LO), .G22_LO(G22_LO), .C22_LO(C22_LO),
      .NOISE_M1_LO(NOISE_M1_LO), .NOISE_M5_LO(NOISE_M5_LO), .NOISE_M2_LO(NOISE_M2_LO),
      .NOISE_M3_LO(NOISE_M3_LO), .NOISE_M4_LO(NOISE_M4_LO),
      .NOISE_INVERTER_LO(NOISE_INVERTER_LO), .NOISE_SENSE_LO(NOISE_SENSE_LO),
      .NOISE_STEP_LO(NOISE_STEP_LO), .NOISE_REST_LO(NOISE_REST_LO),
      .SUPPLY_1MHZ_LO_DB(SUPPLY_1MHZ_LO_DB), .SUPPLY_10MHZ_LO_DB(SUPPLY_10MHZ_LO_DB),
      .IDD_OFF_LO_UA(IDD_OFF_LO_UA), .IDD_SETTLE_LO_MA(IDD_SETTLE_LO_MA),
      .IDD_CHARGE_LO_MA(IDD_CHARGE_LO_MA), .IDD_READY_LO_MA(IDD_READY_LO_MA)
  ) dut (
      .tick(tick), .en(en), .fc_cyc(fc_cyc), .fc(fc), .clamp(clamp), .gain_lo(gain_lo),
      .freq_hz(freq_hz), .valid(valid), .gain_db(gain_db), .nf_db(nf_db), .supply_db(supply_db),
      .idd_ma(idd_ma)
  );

  always #0.5 tick = ~tick;

  initial begin
    // gain on the grid of the ac bench, 40 points a decade from 1 MHz
    for (int k = 0; k <= 172; k++) begin
      freq_hz = 1.0e6 * 10.0 ** (k / 40.0);
      #1;
      $display("gain %.6e %.6f", freq_hz, gain_db);
    end

    freq_hz = 900.0e6;
    #1 gain_900_db = gain_db;
    $display("gain_900_db = %.4f", gain_900_db);
    $display("nf_db = %.4f", nf_db);

    freq_hz = 1.0e6;
    #1 supply_worst_db = supply_db;
    $display("supply_1mhz_db = %.4f", supply_db);
    freq_hz = 10.0e6;
    #1 if (supply_db > supply_worst_db) supply_worst_db = supply_db;
    $display("supply_10mhz_db = %.4f", supply_db);
    $display("psrr_db = %.4f", gain_900_db - supply_worst_db);

    // power states in the order the sequencer steps through them
    #1 $display("idd_off_ua = %.4f", idd_ma * 1000.0);
    en = 1'b1;
    #1 $display("idd_sync_ma = %.4f", idd_ma);
    fc = 1'b1;
    #1 $display("idd_charge_ma = %.4f", idd_ma);
    fc = 1'b0;
    #1 $display("idd_settle_ma = %.4f", idd_ma);
    clamp = 1'b0;
    #1 $display("idd_ready_ma = %.4f", idd_ma);

    // low gain on the same grid and at the same points
    gain_lo = 1'b1;
    for (int k = 0; k <= 172; k++) begin
      freq_hz = 1.0e6 * 10.0 ** (k / 40.0);
      #1;
      $display("gain_lo %.6e %.6f", freq_hz, gain_db);
    end

    freq_hz = 900.0e6;
    #1 gain_lo_900_db = gain_db;
    $display("gain_lo_900_db = %.4f", gain_lo_900_db);
    $display("nf_lo_db = %.4f", nf_db);

    freq_hz = 1.0e6;
    #1 supply_worst_db = supply_db;
    $display("supply_1mhz_lo_db = %.4f", supply_db);
    freq_hz = 10.0e6;
    #1 if (supply_db > supply_worst_db) supply_worst_db = supply_db;
    $display("supply_10mhz_lo_db = %.4f", supply_db);
    $display("psrr_lo_db = %.4f", gain_lo_900_db - supply_worst_db);

    en = 1'b0;
    clamp = 1'b1;
    #1 $display("idd_off_lo_ua = %.4f", idd_ma * 1000.0);
    en = 1'b1;
    #1 $display("idd_sync_lo_ma = %.4f", idd_ma);
    fc = 1'b1;
    #1 $display("idd_charge_lo_ma = %.4f", idd_ma);
    fc = 1'b0;
    #1 $display("idd_settle_lo_ma = %.4f", idd_ma);
    clamp = 1'b0;
    #1 $display("idd_ready_lo_ma = %.4f", idd_ma);
    gain_lo = 1'b0;

    // wake-up delay at both ends of the fast-charge count
    foreach (fc_cyc_ends[i]) begin
      en = 1'b0;
      clamp = 1'b1;
      fc_cyc = fc_cyc_ends[i];
      #10 en = 1'b1;
      start_ns = $realtime;
      @(posedge valid);
      $display("wake%0d_us = %.4f", fc_cyc, ($realtime - start_ns) / 1000.0);
    end
    $finish;
  end

endmodule
