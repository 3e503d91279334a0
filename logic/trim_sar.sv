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
// Reset: rst_n (the tester's) and en (the regulator's EN) both reset the search. While either
// is low, the search's code (result) is 16, strobe 0 and done 0, so a search that EN cuts leaves no done
// and no code. Neither resets the stored code's path (below).
// Implementation: asynchronous assertion, synchronous release, through one release flop (rel).
//   - Asynchronous assertion, because EN is the regulator's own pin, asynchronous to the tester's
//     clock, and the clock may be stopped while EN is low: the reset state must not wait for a
//     clock edge.
//   - Synchronous release, because EN and rst_n rise at any time against the clock: released
//     directly, a rise near an edge would let some state flops leave reset at that edge and
//     others one edge later. rel leaves reset one edge after rst_n & en rise, and every state
//     flop is released by rel's output, a path the flow times (recovery and removal, clk to clk).
//   - One release stage, not two: rel's output is read one full clock period after it can go
//     metastable (1 us in the trim bench, 100 ns at the flow's clock), against rel's own clock to
//     output delay of 0.67 ns at the slow corner (the flow's timing report); and a second stage
//     would move the first clock edge that can see start one period later, past the trim bench's
//     start pulse (4 to 5 us, reset released at 3 us).
//
// The code the part runs on (design review of the drawn core, F3): trim, which drives the divider's
// TRIM[4:0], is a select between two sources and holds no state of its own:
//   sel = 1  (production test)  trim = result, the search's code: 16 in reset, the trial codes during a
//                               search, the final code from done on;
//   sel = 0  (mission mode)     trim = stored, the code the SoC supplies from its fuses or non-volatile
//                               memory (16 for a part that was never trimmed).
// The select is combinational: neither rst_n nor en nor the clock reaches it, so an EN cycle, a reset
// or a stopped clock leaves a stored code on TRIM as it was. result is an output for the tester to read
// once done is high, and to write into the SoC's store. sel and stored are static pins: the tester
// changes sel only with the search idle (done high, or in reset), and a change moves TRIM in one step
// (the divider's taps settle through the loop, as a trial's step does). The flow does not time them.
// start is sampled synchronously; its rising edge (start low at one edge and high at the next,
// rst_n and en high at both) starts a search, also in the middle of one (a restart from code 16).
// start_q, the sample of start at the edge before, is set to 1 while rst_n or en is low and is
// released with them (not through rel): the edge that releases rel takes start's first sample,
// so a start pulse that rises one clock after reset is released is seen (the trim bench's), and a
// start held high through a reset or while en is low starts nothing until it falls and rises
// again. start may rise after the first clock edge that follows the rise of rst_n and en by more
// than a flip-flop's recovery time (0.5 us in the trim bench); a release closer to an edge may move
// rel's release, and start_q's first sample, to the next edge, and a start edge then is missed.
// A level held high starts one search only. done rises with the fifth decision and holds the
// final code until the next reset or start. An unknown cmp counts as 0 (bit kept), so no X
// reaches code.
module trim_sar #(
  parameter int SETTLE = 5          // clocks each trial code is held before its strobe (>= 1)
) (
  input  logic       clk,
  input  logic       rst_n,         // asynchronous assert, synchronous release, active low
  input  logic       en,            // regulator EN (VIN logic): low resets the search, as rst_n
  input  logic       start,
  input  logic       cmp,           // 1: VOUT > VTARGET (trim_comp's latched decision)
  input  logic       sel,           // 1: trim = result (the search); 0: trim = stored (mission mode)
  input  logic [4:0] stored,        // the SoC's stored code (fuses or non-volatile memory)
  output logic [4:0] trim,          // the divider's TRIM[4:0]
  output logic [4:0] result,        // the search's code, for the tester to read and store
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
  logic            start_q;         // start at the previous edge (1 in reset)
  logic            rel;             // reset release: 0 in reset, 1 from the first edge after it
  logic [4:0]      code;            // the search's code register (16 in reset)

  wire arst_n = rst_n & en;         // either input low resets at once
  wire go     = start & ~start_q;

  // The divider's code: the search's or the stored one, by sel alone (see the header).
  assign trim   = sel ? code : stored;
  assign result = code;

  // Release flop: cleared at once by rst_n or en, set by the first clock edge after both are high.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rel <= 1'b0;
    else         rel <= 1'b1;
  end

  // start's previous sample, released with rst_n and en themselves (see the header).
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) start_q <= 1'b1;
    else         start_q <= start;
  end

  always_ff @(posedge clk or negedge rel) begin
    if (!rel) begin
      state   <= IDLE;
      mask    <= 5'b10000;
      cnt     <= '0;
      code    <= 5'b10000;          // nominal tap until a search runs
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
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
