`timescale 1ns/1ps
// tb_reset: the Icarus reset test of trim_sar (the specification, Use cases 5; the architecture,
// Logic and model: fails on any X or Z output after reset).
//
// Three instances start from an X state: Icarus gives every logic register X at time 0 and nothing
// here initialises one; the test counts the registers' X bits at 1 ns and stops with an error unless
// every register bit and every output bit is X then. The clock runs from time 0 (1 MHz, rising edges
// at 500 ns + k x 1 us), and the inputs are X or Z until the reset:
//   u_rst    reset by rst_n: rst_n X, start X, cmp Z (a floating comparator), en 1
//   u_en     reset by en, the regulator's EN: en X, then Z (a floating pin) from 1 us; rst_n 1,
//            start Z, cmp X
//   u_float  reset by rst_n after it floats: rst_n Z, start X, cmp X, en X
// The reset (rst_n or en low) comes at 2.2 us, between clock edges, with start and cmp still X or Z;
// they are driven (start 0, cmp 0) at 4.0 us, and the reset is released at 5.2 us. Each instance
// then runs one search (start pulse at 7.0 us) against a comparator pattern, to 45 us.
// The static pins sel and stored (the SoC's mode select and stored code) are X until the reset's
// assertion and driven with it: u_rst and u_float select the search (sel 1, stored 3 and 27), u_en
// the stored code (sel 0, stored 9), as a part in mission mode whose EN is cycled.
// From 10 ns after the reset's assertion to the end, every output bit (trim[4:0], result[4:0],
// strobe, done) is sampled 1 ns after each clock edge and halfway between edges; unknown_bits counts
// the output bits (12 an instance) that were X or Z at any sample. During the reset the outputs must
// read the reset state (result 16, strobe 0, done 0, and trim 16 with sel 1 or the stored code with
// sel 0): reset_value_errors counts the samples that do not.
// Prints (figures only): unknown_bits, reset_value_errors, initial_x_bits, register_bits,
// reset_cases.
module tb_reset;

  localparam int NI = 3;                 // instances (cases)
  localparam real TCLK = 1000.0;         // ns, 1 MHz trim clock

  logic clk = 1'b0;
  always #(TCLK / 2) clk = ~clk;         // first rising edge at 500 ns

  logic [NI-1:0] rst_n, en, start, cmp, sel;
  logic [4:0]    stored [NI];
  logic [4:0]    trim   [NI];
  logic [4:0]    result [NI];
  logic          strobe [NI];
  logic          done   [NI];

  trim_sar #(.SETTLE(5)) u_rst (.clk(clk), .rst_n(rst_n[0]), .en(en[0]), .start(start[0]),
    .cmp(cmp[0]), .sel(sel[0]), .stored(stored[0]), .trim(trim[0]), .result(result[0]),
    .strobe(strobe[0]), .done(done[0]));
  trim_sar #(.SETTLE(5)) u_en (.clk(clk), .rst_n(rst_n[1]), .en(en[1]), .start(start[1]),
    .cmp(cmp[1]), .sel(sel[1]), .stored(stored[1]), .trim(trim[1]), .result(result[1]),
    .strobe(strobe[1]), .done(done[1]));
  trim_sar #(.SETTLE(5)) u_float (.clk(clk), .rst_n(rst_n[2]), .en(en[2]), .start(start[2]),
    .cmp(cmp[2]), .sel(sel[2]), .stored(stored[2]), .trim(trim[2]), .result(result[2]),
    .strobe(strobe[2]), .done(done[2]));

  // X or Z bits among the low n bits of v
  function automatic int unknowns(input logic [31:0] v, input int n);
    int k;
    unknowns = 0;
    for (k = 0; k < n; k++) if (v[k] !== 1'b0 && v[k] !== 1'b1) unknowns++;
  endfunction

  // every register of one instance, as one vector, and its width
  `define REGS(u) {u.state, u.mask, u.cnt, u.start_q, u.rel, u.code, u.strobe, u.done}
  localparam int RBITS = $bits(`REGS(u_rst));

  logic [11:0] ever_unknown [NI];         // output bits seen X or Z after the reset's assertion
  int         value_errors = 0;
  bit         checking = 1'b0, in_reset = 1'b0;

  function automatic logic [11:0] outs(input int i);
    return {done[i], strobe[i], trim[i], result[i]};
  endfunction

  // the reset state: result 16, strobe 0, done 0; trim the search's 16 or the stored code, by sel
  function automatic logic [11:0] reset_outs(input int i);
    return {1'b0, 1'b0, sel[i] ? 5'd16 : stored[i], 5'd16};
  endfunction

  task automatic sample();
    int i;
    for (i = 0; i < NI; i++) begin
      logic [11:0] o;
      o = outs(i);
      for (int k = 0; k < 12; k++) if (o[k] !== 1'b0 && o[k] !== 1'b1) ever_unknown[i][k] = 1'b1;
      if (in_reset && o !== reset_outs(i)) value_errors++;
    end
  endtask

  always @(posedge clk) if (checking) begin #1; sample(); end
  always @(negedge clk) if (checking) begin #1; sample(); end

  initial begin
    int i, xi, xo, unk;
    for (i = 0; i < NI; i++) ever_unknown[i] = '0;
    // inputs before the reset: X or Z
    rst_n = 3'bz_1_x;  en = 3'bx_x_1;  start = 3'bx_z_x;  cmp = 3'bx_x_z;  sel = 'x;
    for (i = 0; i < NI; i++) stored[i] = 'x;

    #1;
    xi = unknowns(`REGS(u_rst), RBITS) + unknowns(`REGS(u_en), RBITS) + unknowns(`REGS(u_float), RBITS);
    xo = 0;
    for (i = 0; i < NI; i++) xo += unknowns(outs(i), 12);
    if (xi != NI * RBITS || xo != NI * 12)
      $fatal(1, "tb_reset: the test does not start from X (%0d of %0d register bits X, %0d of %0d outputs)",
             xi, NI * RBITS, xo, NI * 12);

    #999;  en[1] = 1'bz;                                        // 1.0 us: EN floats
    #1200; rst_n[0] = 1'b0; en[1] = 1'b0; rst_n[2] = 1'b0;      // 2.2 us: reset asserted,
    sel = 3'b1_0_1; stored[0] = 5'd3; stored[1] = 5'd9; stored[2] = 5'd27;  // static pins driven
    #10;   checking = 1'b1; in_reset = 1'b1;
    #1790; start = '0; cmp = '0; en[2] = 1'b1;                  // 4.0 us: inputs driven
    #1190; in_reset = 1'b0;                                      // 5.19 us: end of reset-value checks
    #10;   rst_n[0] = 1'b1; en[1] = 1'b1; rst_n[2] = 1'b1;      // 5.2 us: reset released
    #1800; start = '1;                                          // 7.0 us: start
    #1000; start = '0;
    // comparator pattern over the search: 1 on trials 1, 3 and 5 (search lands on code 10)
    repeat (40) begin
      @(posedge clk);
      #100;
      if (u_rst.strobe === 1'b1) cmp = (u_rst.mask & 5'b10101) != 0 ? '1 : '0;
    end
    #1000;
    unk = 0;
    for (i = 0; i < NI; i++) for (int k = 0; k < 12; k++) unk += ever_unknown[i][k];
    $display("unknown_bits = %0d", unk);
    $display("reset_value_errors = %0d", value_errors);
    $display("initial_x_bits = %0d", xi);
    $display("register_bits = %0d", NI * RBITS);
    $display("reset_cases = %0d", NI);
    $finish;
  end

endmodule
