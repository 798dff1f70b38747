// en low clears every flop at once, with the clock stopped if need be. the
// state flops take en directly: while the synchroniser output is low their
// next value equals their reset value, so en released near an edge is safe.
module cusp_seq (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] fc_cyc,
    output logic       fc,
    output logic       clamp,
    output logic       ready
);

  typedef enum logic [1:0] {
    S_SYNC   = 2'd0,
    S_CHARGE = 2'd1,
    S_SETTLE = 2'd2,
    S_READY  = 2'd3
  } state_t;

  // the counter runs down and a state ends on the edge where it reads
  // CNT_END: charge loads 16 + fc_cyc for 8 + fc_cyc cycles, settle loads 24
  // for 16 cycles
  localparam logic [4:0] CNT_END    = 5'd9;
  localparam logic [4:0] CNT_SETTLE = 5'd24;

  logic   sync1, sync2;
  state_t state, state_d;
  logic [4:0] cnt, cnt_d;

  // enable synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  always_comb begin
    state_d = state;
    cnt_d   = cnt;
    case (state)
      S_SYNC: begin
        if (sync2) begin
          state_d = S_CHARGE;
          cnt_d   = {1'b1, fc_cyc};
        end
      end
      S_CHARGE: begin
        if (cnt == CNT_END) begin
          state_d = S_SETTLE;
          cnt_d   = CNT_SETTLE;
        end else begin
          cnt_d = cnt - 5'd1;
        end
      end
      S_SETTLE: begin
        if (cnt == CNT_END) state_d = S_READY;
        else cnt_d = cnt - 5'd1;
      end
      S_READY: ;
    endcase
  end

  // registered outputs, so the analog switches never see a glitch
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= S_SYNC;
      cnt   <= 5'd0;
      fc    <= 1'b0;
      clamp <= 1'b1;
      ready <= 1'b0;
    end else begin
      state <= state_d;
      cnt   <= cnt_d;
      fc    <= (state_d == S_CHARGE);
      clamp <= (state_d != S_READY);
      ready <= (state_d == S_READY);
    end
  end

endmodule
