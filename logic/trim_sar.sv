`timescale 1ns/1ps
// trim_sar: 5-bit successive-approximation search of the output trim code.
//
// Trim law (fb_divider): VOUT = 1.2 V x (1 + (code - 16) x 0.25%), so a larger code gives a
// higher VOUT. trim_comp latches cmp = 1 when VOUT > VTARGET: on cmp = 1 the trial bit is
// cleared, on cmp = 0 it is kept. The search lands on the largest code whose VOUT is not above
// the target (or 0 if every code is above it).
//
// Timing, one trial (SETTLE + 1 clocks):
//   edge n          : trial code applied (kept bits, trial bit set, lower bits 0)
//   edges n+1..n+S  : code held; at edge n+SETTLE strobe rises
//   edge n+SETTLE+1 : strobe falls, cmp is sampled at this same edge, the decision is applied
//                     and the next trial code (or done) is set
// cmp is sampled at the clock edge that ends the strobe pulse: trim_comp's SR latch holds the
// decision from shortly (< 100 ns) after the strobe's rising edge, a full clock period earlier,
// and keeps it after the strobe falls, so the sample is clean at that edge.
// A search is five trials: 5 x (SETTLE + 1) clocks from the clock edge that sees start rise
// (30 us at SETTLE = 5 and a 1 MHz clock). The comparator is strobed only on those five pulses.
//
// start is sampled synchronously; its rising edge (start high at an edge, low at the one
// before) starts a search, also in the middle of one (a restart from code 16). A level held
// high starts one search only. done rises with the fifth decision and holds the final code
// until the next reset or start. An unknown cmp counts as 0 (bit kept), so no X reaches code.
module trim_sar #(
  parameter int SETTLE = 5          // clocks each trial code is held before its strobe (>= 1)
) (
  input  logic       clk,
  input  logic       rst_n,         // asynchronous assert, active low
  input  logic       start,
  input  logic       cmp,           // 1: VOUT > VTARGET (trim_comp's latched decision)
  output logic [4:0] code,
  output logic       strobe,        // one clock high per trial
  output logic       done
);

  if (SETTLE < 1) begin : g_settle_check
    $error("trim_sar: SETTLE must be at least 1");
  end

  localparam int CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;   // settle counter width

  typedef enum logic [1:0] {IDLE = 2'd0, HOLD = 2'd1, FIRE = 2'd2} state_t;

  state_t          state;
  logic [4:0]      mask;            // one-hot trial bit, MSB first
  logic [CW-1:0]   cnt;             // settle clocks left
  logic            start_q;         // start at the previous edge

  wire go = start & ~start_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      mask    <= 5'b10000;
      cnt     <= '0;
      start_q <= 1'b0;
      code    <= 5'b10000;          // nominal tap until a search runs
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
      start_q <= start;
      if (go) begin
        state  <= HOLD;
        mask   <= 5'b10000;
        cnt    <= CW'(SETTLE - 1);
        code   <= 5'b10000;         // first trial: MSB set, lower bits 0
        strobe <= 1'b0;
        done   <= 1'b0;
      end else begin
        case (state)
          HOLD: begin
            if (cnt == '0) begin
              state  <= FIRE;
              strobe <= 1'b1;
            end else begin
              cnt <= cnt - 1'b1;
            end
          end
          FIRE: begin
            strobe <= 1'b0;
            // decision on the trial bit, and the next trial bit set (mask >> 1 is 0 after bit 0)
            if (cmp) code <= (code & ~mask) | (mask >> 1);
            else     code <=  code          | (mask >> 1);
            mask <= mask >> 1;
            if (mask[0]) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              state <= HOLD;
              cnt   <= CW'(SETTLE - 1);
            end
          end
          default: ;                // IDLE: hold code and done
        endcase
      end
    end
  end

endmodule
