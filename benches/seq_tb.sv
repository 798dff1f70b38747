`timescale 1ns / 1ps

// wake-ups of one corner, on its own sequencer, model and clock
module seq_corner #(
    parameter CORNER = "tt",
    parameter real WAKE0_US = 0.0,
    parameter real WAKE15_US = 0.0
);

  localparam real PERIOD = 31.25;
  localparam real TICK_NS = 1.0;

  // outputs are sampled 1 ps after an event, never on a clock or tick edge
  localparam real STEP = 0.001;

  // rising clock edges after EN rises, the first edge after EN being edge 1.
  // the synchroniser takes edges 1 and 2 and the state register leaves sync on
  // edge 3, so sync spans the two cycles of the power-state table.
  localparam int FC_RISE = 3;
  localparam int CHARGE = 8;
  localparam int SETTLE = 16;
  localparam int HOLD = 8;

  localparam logic [2:0] OFF = 3'b010;
  localparam logic [2:0] FAST = 3'b110;
  localparam logic [2:0] READY = 3'b001;

  logic clk = 1'b0;
  logic tick = 1'b0;
  logic en = 1'bx;
  logic [3:0] fc_cyc = 4'd0;
  logic fc, clamp, ready, valid;
  bit clock_on = 1'b0;
  realtime en_rose = 0.0;
  realtime moved = 0.0;
  string step = "power-up";

  cusp_seq dut (
      .clk(clk),
      .en(en),
      .fc_cyc(fc_cyc),
      .fc(fc),
      .clamp(clamp),
      .ready(ready)
  );

  cusp_model #(
      .TICK_NS(TICK_NS),
      .WAKE0_US(WAKE0_US),
      .WAKE15_US(WAKE15_US)
  ) model (
      .tick(tick),
      .en(en),
      .fc_cyc(fc_cyc),
      .fc(fc),
      .clamp(clamp),
      .valid(valid)
  );

  always #(TICK_NS / 2) tick = ~tick;

  always @(fc or clamp or ready) moved = $realtime;

  // a stopped clock keeps its grid, so edges stay on whole periods
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  task automatic fail(string what);
    $display("FAIL %s %s fc_cyc %0d %s: %s", seq_tb.netlist, CORNER, fc_cyc, step, what);
    seq_tb.failures++;
  endtask

  // unknowns go to reset_x, and any value but the off state fails the caller's check
  function automatic bit is_off();
    seq_tb.reset_x += $isunknown(fc) + $isunknown(clamp) + $isunknown(ready);
    return {fc, clamp, ready} === OFF;
  endfunction

  task automatic expect_off(string when);
    if (!is_off()) fail($sformatf("outputs %b %b %b %s, expected the off state 0 1 0",
                                  fc, clamp, ready, when));
  endtask

  task automatic idle(int edges, string when);
    int wrong = 0;
    repeat (edges) begin
      @(posedge clk);
      #(STEP);
      if (!is_off()) wrong++;
    end
    if (wrong > 0) fail($sformatf("outputs left the off state on %0d of %0d edges %s",
                                  wrong, edges, when));
  endtask

  task automatic raise_en(real lead);
    @(posedge clk);
    #(PERIOD - lead);
    en = 1'b1;
    en_rose = $realtime;
    #(STEP);
    expect_off("just after EN rose");
  endtask

  // EN falls a third of a period after an edge, or at any time with the clock stopped
  task automatic drop_en(string when);
    realtime fell;
    if (clock_on) begin
      @(posedge clk);
      #(PERIOD / 3);
    end
    en = 1'b0;
    fell = $realtime;
    #(STEP);
    expect_off($sformatf("1 ps after EN fell %s", when));
    if (moved > fell) fail($sformatf("outputs still moved %.3f ns after EN fell %s", moved - fell, when));
  endtask

  task automatic stop_clock(bit level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    #(7.0);
    clock_on = 1'b1;
  endtask

  // one wake-up from EN rising, checked edge by edge against the table
  task automatic wake(int count, real lead);
    int ready_edge = FC_RISE + CHARGE + count + SETTLE;
    int last = ready_edge + HOLD;
    logic [2:0] seen[1:64];
    int fc_first = 0, fc_last = 0, fc_high = 0, clamp_open = 0, ready_rise = 0;
    int odd = 0, held = 1;

    fc_cyc = count;
    raise_en(lead);
    for (int n = 1; n <= last; n++) begin
      @(posedge clk);
      #(STEP);
      seen[n] = {fc, clamp, ready};
    end

    for (int n = 1; n <= last; n++) begin
      if (seen[n] !== OFF && seen[n] !== FAST && seen[n] !== READY && odd == 0) odd = n;
      if (seen[n][2] === 1'b1) begin
        if (fc_first == 0) fc_first = n;
        fc_last = n;
        fc_high++;
      end
      if (seen[n][1] === 1'b0 && clamp_open == 0) clamp_open = n;
      if (seen[n][0] === 1'b1 && ready_rise == 0) ready_rise = n;
      if (n >= ready_edge && seen[n] !== READY) held = 0;
    end

    if (odd != 0)
      fail($sformatf("outputs %b %b %b after edge %0d are no state of the table",
                     seen[odd][2], seen[odd][1], seen[odd][0], odd));
    if (fc_first != FC_RISE)
      fail($sformatf("FC rose on edge %0d after EN, expected %0d", fc_first, FC_RISE));
    if (fc_high != CHARGE + count || fc_last - fc_first + 1 != fc_high)
      fail($sformatf("FC high for %0d cycles between edges %0d and %0d, expected %0d in one pulse",
                     fc_high, fc_first, fc_last, CHARGE + count));
    if (fc_high > 0 && clamp_open > fc_last && clamp_open - fc_last - 1 != SETTLE)
      fail($sformatf("settle lasted %0d cycles, expected %0d", clamp_open - fc_last - 1, SETTLE));
    if (clamp_open != ready_edge)
      fail($sformatf("CLAMP opened on edge %0d after EN, expected %0d", clamp_open, ready_edge));
    if (ready_rise != ready_edge)
      fail($sformatf("READY rose on edge %0d after EN, expected %0d", ready_rise, ready_edge));
    if (!held) fail($sformatf("ready state not held from edge %0d to %0d", ready_edge, last));
  endtask

  // EN rises and falls again in the middle of charge
  task automatic abort_charge(int count, real lead, bit stopped);
    fc_cyc = count;
    raise_en(lead);
    repeat (FC_RISE + (CHARGE + count) / 2) @(posedge clk);
    #(STEP);
    if (fc !== 1'b1) fail("not in charge when EN was to fall");
    if (stopped) begin
      stop_clock(1'b0);
      #(200.0);
      drop_en("in charge, clock stopped low");
      #(100.0);
      expect_off("100 ns after EN fell, clock stopped");
      #(1000.0);
      expect_off("1 us after EN fell, clock stopped");
      start_clock();
    end else begin
      drop_en("in charge, clock running");
    end
    idle(4, "with EN low after a charge abort");
  endtask

  // READY must not rise before the output common mode has settled
  always @(posedge ready) begin
    #(STEP);
    if (en === 1'b1 && valid !== 1'b1)
      fail($sformatf("READY rose %.1f ns after EN, before the model's output was valid",
                     $realtime - STEP - en_rose));
  end

  // fast-charge counts, and the time from EN rising to the next clock edge
  int counts[3] = '{0, 7, 15};
  real leads[4] = '{0.5, 9.0, 17.5, 29.0};

  initial begin
    seq_tb.corners++;
    seq_tb.running++;

    // power-up from an unknown state, clock stopped
    #(1.0);
    en = 1'b0;
    #(STEP);
    expect_off("1 ps after EN fell at power-up, clock stopped");
    #(100.0);
    expect_off("100 ns after EN fell at power-up, clock stopped");
    start_clock();
    idle(4, "after power-up");

    foreach (counts[i]) begin
      step = "wake-up";
      wake(counts[i], leads[i]);
      drop_en("in ready, clock running");
      idle(4, "after ready");

      step = "charge abort";
      abort_charge(counts[i], leads[i + 1], 1'b0);
      step = "wake-up after a charge abort";
      wake(counts[i], leads[(i + 2) % 4]);
      drop_en("in ready, clock running");
      idle(2, "after ready");

      step = "charge abort, clock stopped";
      abort_charge(counts[i], leads[(i + 3) % 4], 1'b1);
      step = "wake-up after a stopped-clock abort";
      wake(counts[i], leads[i]);

      step = "reset in ready, clock stopped high";
      stop_clock(1'b1);
      #(50.0);
      drop_en("in ready, clock stopped high");
      #(1000.0);
      expect_off("1 us after EN fell, clock stopped high");
      start_clock();
      idle(4, "after the clock restarted");
    end

    seq_tb.running--;
  end

endmodule

module seq_tb;

  int failures = 0;
  int reset_x = 0;
  int corners = 0;
  int running = 0;
  string netlist;

`define WAKE_CORNER(name, wake0, wake15) \
  if (1) begin \
    seq_corner #(.CORNER(name), .WAKE0_US(wake0), .WAKE15_US(wake15)) check (); \
  end
`include "wake_delay.svh"
`undef WAKE_CORNER

  task automatic finish();
    $display("failures = %0d", failures);
    $display("reset_x = %0d", reset_x);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("netlist=%s", netlist)) netlist = "rtl";
    #(1.0);
    if (corners == 0) begin
      $display("FAIL %s: wake_delay.svh names no corner", netlist);
      failures++;
    end
    wait (running == 0);
    finish();
  end

  // bound in simulated time, far beyond the longest run
  initial begin
    #(1_000_000.0);
    $display("FAIL %s: %0d corners still running at 1 ms", netlist, running);
    failures++;
    finish();
  end

endmodule
