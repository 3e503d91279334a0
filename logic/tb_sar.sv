`timescale 1ns/1ps
// tb_sar: the self-checking bench of trim_sar around the real-number model of VOUT (the specification,
// Use cases 5; the architecture, Logic and model; design review R5 and R7).
//
// Each case is trim_sar with its own ldo_model (model/ldo_model.sv) and a bench comparator
// (cmp = VOUT > VTARGET, taken at the strobe's rising edge and held, as trim_comp's hold latch does;
// cleared while rst_n or EN is low, as CMP_RST clears trim_comp). Clock 1 MHz, SETTLE 5 (the
// product's), VIN 1.8 V, VTARGET 1.2 V, the trim load 2.5 mA, bulk_en high; an untrimmed error is
// injected through the model's vos. EN rises at 0.1 us, rst_n at 2.2 us, and start pulses at 30.2 us,
// after start-up has settled (the architecture, Budgets: the trim is made only then).
//
// Offsets: vos = -33 mV + 4.4 mV x i, i = 0 .. 15 (about -5.5 to +5.5 % of VOUT), which crosses the
// trim span (-4 to +3.75 %) and passes both ends, past code 31 and past code 0, with room for the
// model's own systematic error.
//
// The expected code comes from the model alone, never from the SAR: for each offset a second model
// instance (ref_walk) holds one code at a time for 8 us and reads its settled VOUT (settled: VOUT moved
// less than RES / 10 over the last 2 us), starting at code 16 and walking one code at a time from the
// code that the trim law predicts, until it finds the largest code whose VOUT is not above the target
// (or 0 if every code is above it). A code one away is accepted only where VOUT at the boundary code
// lies within RES of the target (0.1 mV, the bench comparator's resolution: the comparator is ideal,
// so it resolves what VOUT's settling leaves at the strobe; step_check below fails if the residue
// that SETTLE clocks leave after a one-code step exceeds RES).
//
// Cases: one search for each offset; three more on offsets of the grid, one at a light load, and two on the
// stored code and the select:
//   restart  (offset 11, +15.4 mV): a new start edge in the third trial; the search restarts from 16
//   reset    (offset 10, +11 mV): rst_n low for 3 us in the second trial, then a new start
//   EN low   (offset 6, -6.6 mV): the regulator's EN low for 2 us in the third trial (SAR, comparator
//            and model alike), then, once VOUT has settled again (30 us), a new start
//   50 uA    (offset 7, -2.2 mV): one search at design review R5's light load, with its own reference
//   kept     (offset 13, +24.2 mV; the design review of the drawn core, F3): a search; once done, its result
//            is written to the stored-code port (as the tester writes the SoC's store) and sel goes to 0
//            (mission mode); the clock stops; EN low for 2 us, then rst_n low for 2 us; 30 us later VOUT
//            must equal its value before the EN cycle within RES / 4, and TRIM must still be the stored code
//   select   (offset 3, -19.8 mV): no search; stored = 7 from the start, sel 0; sel to 1 and back with EN
//            high (42 and 46 us), sel to 1 and back with EN low (50.5 and 51 us, EN low 50 to 52 us); a
//            second model held at code 7 with the same EN gives the VOUT that the case's must equal at the end
// In every case sel and stored are driven (sel 1 and stored 5 in the search cases, so that a trim that
// took stored would show) and the model's TRIM is trim_sar's trim output, the select's output: the model
// runs on the search's code where sel is 1 and on the stored code where sel is 0, so the model covers the
// select. Every case checks, every 100 ns, that trim is result where sel is 1 and stored where sel is 0,
// in reset, with EN low and with the clock stopped alike.
// Every search case checks: the final code is the expected one (done high); done rises once only, 30 clocks
// after the start edge of the search that is judged (never while rst_n or EN is low, never on a
// search cut by a restart, a reset or EN); that search gives 5 strobes of one clock each, each after
// its trial code has been held SETTLE clocks; while rst_n or EN is low the outputs read code 16,
// strobe 0, done 0 (result, the search's code); and after every downward trial VOUT falls no faster than the load, the divider
// and main_amp's minimum load can discharge the output, (IL + VOUT / R_DIV + I_MIN) / C_OUT with the
// model's own parameters (design review R5; its largest 20 ns fall rate against that, within 2 %).
// The fall ratio is printed: the model's VOUT falls at its gate loop's pace, far under the sink limit
// (2.5 mA into about 50 pF is about 50 V/us), so at these loads the limit does not bind.
//
// Time step: the cases run the model at DT = 0.5 ns (its own default read 0.25 ns) to keep the run near
// two minutes; step_check runs one stimulus through the model at its own default step and at DT,
// and counts a failure unless their VOUT agree within RES / 4 where settled and their fall rates
// within 1 %; it also reads the settling residue that SETTLE clocks leave after a one-code step,
// which must be under RES.
//
// Prints (figures only): failures, cases, ambiguous_cases (cases where two codes are accepted),
// falls_checked, fall_ratio_max (over every fall judged), fall_ratio_min (over falls of 8 codes or
// more), step_dev_mv, settle_residue_mv. The log has a line a reference, a line a case and one a
// failure.

package sar_bench_pkg;
  localparam int  SETTLE  = 5;          // clocks a trial is held (the product's trim_sar default)
  localparam real TCLK    = 1000.0;     // ns, 1 MHz trim clock
  localparam real VIN     = 1.8;        // V, tt
  localparam real VTARGET = 1.2;        // V, tester pad
  localparam real ILOAD   = 2.5e-3;     // A, the trim load (design review R5)
  localparam real DT      = 0.5;        // ns, the cases' model step
  localparam real RES     = 0.1e-3;     // V, comparator resolution for the one-code ambiguity
  localparam real T_START = 30200.0;    // ns, start pulse of the first search
  localparam real T_END   = 108000.0;   // ns, final checks
  localparam real T_HOLD  = 8000.0;     // ns, reference hold a code
  localparam real TRIM_LAW = 0.0025;    // VOUT step a code (the architecture, Ports), for the walk's first guess
  // the offset grid: vos = -33 mV + 4.4 mV x i
  function automatic real vos_of(input int i);
    return -0.033 + 0.0044 * i;
  endfunction
endpackage

// ---------------------------------------------------------------------------------------------------
// ref_walk: the expected code for one offset, from a model holding one code at a time.
module ref_walk #(parameter real VOS = 0.0, parameter real IL = 2.5e-3) (
  output int   acc_lo,                  // lowest accepted code
  output int   acc_hi,                  // highest accepted code
  output int   c_exp,                   // largest code whose VOUT is not above the target, or 0
  output logic ready,
  output int   unsettled                // holds whose VOUT had not settled
);
  import sar_bench_pkg::*;
  real        vout;
  real        vin = VIN, iload = IL, vos = VOS;
  logic       en = 1'b0;
  logic [4:0] trim = 5'd16;
  real        vk [32];
  bit         known [32];

  ldo_model #(.DT_NS(DT)) u_m (.vin(vin), .iload(iload), .en(en), .bulk_en(1'b1), .trim(trim),
                               .vos(vos), .vout(vout));

  task automatic hold(input int c, input real t);
    real va;
    trim = c[4:0];
    #(t - 2000.0) va = vout;
    #2000.0;
    if (va - vout > RES / 10.0 || vout - va > RES / 10.0) unsettled++;
    vk[c] = vout;
    known[c] = 1'b1;
  endtask

  initial begin
    int    c, est;
    string up;
    ready = 1'b0; unsettled = 0; acc_lo = -1; acc_hi = -1; c_exp = -1;
    for (c = 0; c < 32; c++) known[c] = 1'b0;
    #100.0 en = 1'b1;
    hold(16, T_START - 100.0);          // start-up at code 16, read where the cases start their search
    est = $rtoi($floor(16.0 + (VTARGET / vk[16] - 1.0) / TRIM_LAW));
    if (est < 0) est = 0;
    if (est > 31) est = 31;
    c = est;
    if (!known[c]) hold(c, T_HOLD);
    if (vk[c] <= VTARGET) begin
      while (c < 31) begin
        if (!known[c + 1]) hold(c + 1, T_HOLD);
        if (vk[c + 1] > VTARGET) break;
        c++;
      end
    end else begin
      while (c > 0) begin
        c--;
        if (!known[c]) hold(c, T_HOLD);
        if (vk[c] <= VTARGET) break;
      end
      if (c == 0 && vk[0] > VTARGET && !known[1]) hold(1, T_HOLD);
    end
    c_exp = c;
    if (vk[c] <= VTARGET) begin
      acc_lo = (c > 0 && VTARGET - vk[c] <= RES) ? c - 1 : c;
      acc_hi = (c < 31 && vk[c + 1] - VTARGET <= RES) ? c + 1 : c;
    end else begin                       // code 0 and every code above the target
      acc_lo = 0;
      acc_hi = (vk[1] - VTARGET <= RES) ? 1 : 0;
    end
    ready = 1'b1;
    up = "no code up";
    if (c < 31) up = $sformatf("%.5f V a code up", vk[c + 1]);
    $display("ref vos %6.1f mV, %.2f mA: expected %0d (accepted %0d..%0d), VOUT %.5f V there, %s%s",
             VOS * 1e3, IL * 1e3, c_exp, acc_lo, acc_hi, vk[c], up, unsettled ? ", NOT SETTLED" : "");
  end
endmodule

// ---------------------------------------------------------------------------------------------------
// sar_case: trim_sar, its model and comparator, one stimulus, and its checks.
module sar_case #(parameter int IDX = 0, parameter int KIND = 0, parameter real VOS = 0.0,
                  parameter real IL = 2.5e-3) (
  input logic clk,
  input int   acc_lo,
  input int   acc_hi,
  input logic ref_ready
);
  import sar_bench_pkg::*;
  logic       rst_n = 1'b0, en = 1'b0, start = 1'b0, cmp_q = 1'b0;
  logic       sel = (KIND == 5) ? 1'b0 : 1'b1;                // the select (KIND 5 starts in mission mode)
  logic [4:0] stored = (KIND == 5) ? 5'd7 : 5'd5;              // the SoC's stored code
  logic [4:0] code, trim;                                      // code: the search's result
  logic       strobe, done;
  logic       clk_on = 1'b1;                                   // KIND 4 stops the clock in mission mode
  wire        clk_g = clk & clk_on;
  real        vout, vout_ref, v_before;
  real        vin = VIN, iload = IL, vos = VOS;

  trim_sar #(.SETTLE(SETTLE)) u_sar (.clk(clk_g), .rst_n(rst_n), .en(en), .start(start), .cmp(cmp_q),
                                     .sel(sel), .stored(stored), .trim(trim), .result(code),
                                     .strobe(strobe), .done(done));
  ldo_model #(.DT_NS(DT)) u_m (.vin(vin), .iload(iload), .en(en), .bulk_en(1'b1), .trim(trim),
                               .vos(vos), .vout(vout));
  // KIND 5's reference: the same model held at the stored code, with the same EN
  ldo_model #(.DT_NS(DT)) u_mref (.vin(vin), .iload(iload), .en(en), .bulk_en(1'b1), .trim(5'd7),
                                  .vos(vos), .vout(vout_ref));

  // bench comparator: decision at the strobe's rising edge, out 50 ns later (trim_comp: < 100 ns),
  // held until the next strobe; cleared while rst_n or EN is low (CMP_RST)
  wire cmp_rst = !(rst_n && en);
  always @(posedge strobe) if (!cmp_rst) cmp_q <= #50 (vout > VTARGET);
  always @(posedge cmp_rst) cmp_q <= 1'b0;

  // the start edge of the judged search (the clock edge that sees start rise) and its done
  localparam real T_GO = (KIND == 0 || KIND == 4) ? 30500.0 : (KIND == 1) ? 44500.0 : (KIND == 2) ? 45500.0
                        : (KIND == 3) ? 75500.0 : 1.0e9;             // KIND 5 runs no search
  localparam real T_DONE = T_GO + 5.0 * (SETTLE + 1) * TCLK;

  string name;
  int    fails = 0;

  task automatic fail(input string why);
    fails++;
    tb_sar.failures++;
    $display("FAIL case %0d (%s, vos %.1f mV, %.2f mA) at %.1f us: %s", IDX, name, VOS * 1e3, IL * 1e3,
             $realtime / 1000.0, why);
  endtask

  // stimulus
  initial begin
    name = (KIND == 0) ? "search" : (KIND == 1) ? "restart" : (KIND == 2) ? "reset" : (KIND == 3) ? "EN low"
         : (KIND == 4) ? "kept" : "select";
    rst_n = 1'bx;
    #10.0   rst_n = 1'b0;
    #90.0   en = 1'b1;                                      // 0.1 us
    #2100.0 rst_n = 1'b1;                                   // 2.2 us
    #(T_START - 2200.0) start = (KIND != 5);                // 30.2 us
    #1000.0 start = 1'b0;
    case (KIND)
      1: begin #13000.0 start = 1'b1; #1000.0 start = 1'b0; end               // 44.2 us, trial 3
      2: begin #7500.0 rst_n = 1'b0; #3000.0 rst_n = 1'b1;                     // 38.7 to 41.7 us
               #3500.0 start = 1'b1; #1000.0 start = 1'b0; end                // 45.2 us
      3: begin #11500.0 en = 1'b0; #2000.0 en = 1'b1;                          // 42.7 to 44.7 us
               #30500.0 start = 1'b1; #1000.0 start = 1'b0; end               // 75.2 us
      4: begin #32800.0 stored = code;                                         // 64.0 us: result stored
               #1000.0 sel = 1'b0;                                             // 65.0 us: mission mode
               #1000.0 clk_on = 1'b0;                                          // 66.0 us: clock stopped
               #3900.0 v_before = vout;                                        // 69.9 us
               #100.0 en = 1'b0; #2000.0 en = 1'b1;                            // 70 to 72 us
               #2000.0 rst_n = 1'b0; #2000.0 rst_n = 1'b1; end                 // 74 to 76 us
      5: begin #10800.0 sel = 1'b1; #4000.0 sel = 1'b0;                        // 42 and 46 us, EN high
               #4000.0 en = 1'b0; #500.0 sel = 1'b1; #500.0 sel = 1'b0;        // EN low 50 us; 50.5, 51 us
               #1000.0 en = 1'b1; end                                          // 52 us
      default: ;
    endcase
  end

  // KIND 4: the search's result, judged before it is stored (the store and the EN cycle follow)
  initial if (KIND == 4) begin
    #(T_DONE + 2000.0);
    if (code === 5'bx || code < acc_lo || code > acc_hi)
      fail($sformatf("the search's result %0d, expected %0d..%0d", code, acc_lo, acc_hi));
  end

  // done: once only, at the judged search's fifth decision
  int n_done = 0;
  always @(posedge done) begin
    n_done++;
    if (!(rst_n && en)) fail("done rose while rst_n or EN was low");
    if ($realtime < T_DONE - 1.0 || $realtime > T_DONE + 1.0)
      fail($sformatf("done rose at %.3f us, expected only at %.3f us", $realtime / 1000.0, T_DONE / 1000.0));
  end

  // reset state while rst_n or EN is low (from 10 ns after it falls)
  real t_low = 0.0;
  always @(negedge rst_n or negedge en) t_low = $realtime;
  // (sampled at 50 ns past each 100 ns, off the bench's own event times)
  initial begin
    #50.0;
    forever begin
      if ($realtime > 1000.0 && !(rst_n && en) && $realtime - t_low > 10.0)
        if (code !== 5'd16 || strobe !== 1'b0 || done !== 1'b0)
          fail($sformatf("in reset: result %b strobe %b done %b, expected 10000 0 0", code, strobe, done));
      if ($realtime > 1000.0 && trim !== (sel ? code : stored))
        fail($sformatf("trim %b with sel %b, result %b, stored %b, rst_n %b, EN %b", trim, sel, code, stored,
                       rst_n, en));
      #100.0;
    end
  end

  // strobes of the judged search: five, one clock each, each after SETTLE clocks of a held code
  int  n_strobe = 0;
  real t_code = 0.0, t_strobe = -1.0;
  always @(code) t_code = $realtime;
  always @(posedge strobe) begin
    t_strobe = $realtime;
    if ($realtime > T_GO && $realtime < T_DONE + 1.0) n_strobe++;
    if ($realtime - t_code < SETTLE * TCLK - 1.0)
      fail($sformatf("strobe %.3f us after its trial code was applied, under SETTLE clocks",
                     ($realtime - t_code) / 1000.0));
  end
  always @(negedge strobe)
    if (t_strobe >= 0.0 && ($realtime - t_strobe < TCLK - 1.0 || $realtime - t_strobe > TCLK + 1.0))
      fail($sformatf("strobe %.3f us wide", ($realtime - t_strobe) / 1000.0));

  // VOUT's fall after each downward trial (design review R5): never faster than the sinks allow; a
  // fall that another code change interrupts within its 2.5 us window is not judged
  int   code_last = 16, code_now = 16;
  event code_moved;
  always @(code) begin code_last = code_now; code_now = int'(code); -> code_moved; end
  always @(code_moved) begin : fall
    int  k, drop, c_meas;
    bit  cut;
    real v0, s, r, rmax, vs [0:250];
    drop = code_last - code_now;
    c_meas = code_now;
    if (drop > 0 && rst_n === 1'b1 && en === 1'b1 && $realtime > T_START) begin
      v0 = vout;
      s = (IL + v0 / u_m.R_DIV + u_m.I_MIN) / u_m.C_OUT;       // V/s, sink-limited slope
      rmax = 0.0;
      cut = 1'b0;
      for (k = 0; k <= 250; k++) begin
        vs[k] = vout;
        if (k >= 2) begin
          r = (vs[k - 2] - vs[k]) / 20.0e-9;
          if (r > rmax) rmax = r;
        end
        #10.0;
        if (code_now != c_meas || rst_n !== 1'b1 || en !== 1'b1) cut = 1'b1;
      end
      if (!cut) begin
        tb_sar.falls_checked++;
        if (rmax / s > tb_sar.fall_ratio_max) tb_sar.fall_ratio_max = rmax / s;
        if (drop >= 8 && rmax / s < tb_sar.fall_ratio_min) tb_sar.fall_ratio_min = rmax / s;
        if (rmax > 1.02 * s)
          fail($sformatf("VOUT fell at %.3f V/us after a %0d-code trial, faster than the sinks allow (%.3f V/us)",
                         rmax * 1e-6, drop, s * 1e-6));
      end
    end
  end

  // final checks
  initial begin
    #(T_END);
    tb_sar.cases++;
    if (KIND == 5) begin                                        // no search: the stored code alone
      if (done !== 1'b0 || code !== 5'd16) fail($sformatf("done %b result %0d with no search", done, code));
      if (trim !== stored) fail($sformatf("trim %0d at the end, stored %0d", trim, stored));
      if (vout - vout_ref > RES / 4.0 || vout_ref - vout > RES / 4.0)
        fail($sformatf("VOUT %.5f V, the model held at the stored code %.5f V", vout, vout_ref));
      if (n_done != 0 || n_strobe != 0) fail($sformatf("%0d done, %0d strobes with no search", n_done, n_strobe));
    end else begin
      if (!ref_ready) fail("the reference walk had not finished");
      else begin
        if (acc_hi > acc_lo) tb_sar.ambiguous_cases++;
        if (KIND == 4) begin                                    // judged on what the store kept
          if (trim === 5'bx || trim < acc_lo || trim > acc_hi || trim !== stored)
            fail($sformatf("trim %0d after the EN cycle, stored %0d, expected %0d..%0d", trim, stored,
                           acc_lo, acc_hi));
          if (done !== 1'b0 || code !== 5'd16)
            fail($sformatf("after the EN cycle done %b result %0d, expected the search's reset state", done, code));
          if (vout - v_before > RES / 4.0 || v_before - vout > RES / 4.0)
            fail($sformatf("VOUT %.5f V after the EN cycle, %.5f V before it", vout, v_before));
        end else begin
          if (done !== 1'b1) fail("done is not high at the end");
          if (code === 5'bx || code < acc_lo || code > acc_hi)
            fail($sformatf("code %0d, expected %0d..%0d", code, acc_lo, acc_hi));
        end
      end
      if (n_done != 1) fail($sformatf("done rose %0d times", n_done));
      if (n_strobe != 5) fail($sformatf("%0d strobes in the judged search", n_strobe));
    end
    $display("case %0d (%s, vos %.1f mV, %.2f mA): result %0d, trim %0d, expected %0d..%0d, VOUT %.5f V, %s",
             IDX, name, VOS * 1e3, IL * 1e3, code, trim, acc_lo, acc_hi, vout, fails ? "FAILED" : "ok");
  end
endmodule

// ---------------------------------------------------------------------------------------------------
// step_check: the model at its own default step against the cases' step DT, on one stimulus (start-up,
// an 8-code fall, a rise, both ends of the span, EN low for 2 us); also the settling residue that
// SETTLE clocks leave after a one-code step.
module step_check;
  import sar_bench_pkg::*;
  real        va, vb;
  real        vin = VIN, iload = ILOAD, vos = 0.0;
  logic       en = 1'b0;
  logic [4:0] trim = 5'd16;

  ldo_model               u_a (.vin(vin), .iload(iload), .en(en), .bulk_en(1'b1), .trim(trim), .vos(vos), .vout(va));
  ldo_model #(.DT_NS(DT)) u_b (.vin(vin), .iload(iload), .en(en), .bulk_en(1'b1), .trim(trim), .vos(vos), .vout(vb));

  real dev = 0.0, residue = 0.0;

  task automatic compare();
    real d;
    d = (va > vb) ? va - vb : vb - va;
    if (d > dev) dev = d;
  endtask

  // largest fall rate of each model over 20 ns windows, for 2.5 us after a downward step
  task automatic fall_rates(output real ra, output real rb);
    real a0, a1, a2, b0, b1, b2;
    ra = 0.0; rb = 0.0;
    a0 = va; b0 = vb; #10.0; a1 = va; b1 = vb;
    repeat (250) begin
      #10.0; a2 = va; b2 = vb;
      if ((a0 - a2) / 20.0e-9 > ra) ra = (a0 - a2) / 20.0e-9;
      if ((b0 - b2) / 20.0e-9 > rb) rb = (b0 - b2) / 20.0e-9;
      a0 = a1; a1 = a2; b0 = b1; b1 = b2;
    end
  endtask

  initial begin
    real ra, rb, v5;
    #100.0 en = 1'b1;
    #(T_START - 100.0) compare();                      // 30.2 us, settled at 16
    trim = 5'd8;  fall_rates(ra, rb);                  // 8-code fall
    if (ra <= 0.0 || (ra > rb ? ra - rb : rb - ra) > 0.01 * ra) begin
      tb_sar.failures++;
      $display("FAIL step_check: fall rate %.4f V/us at the model's step, %.4f at DT", ra * 1e-6, rb * 1e-6);
    end
    #(6000.0 - 2510.0) compare();
    trim = 5'd9;  #(SETTLE * TCLK) v5 = vb;            // one code up, read after SETTLE clocks
    #(6000.0 - SETTLE * TCLK) compare();
    residue = (v5 > vb) ? v5 - vb : vb - v5;
    trim = 5'd31; #6000.0 compare();
    trim = 5'd0;  #8000.0 compare();
    trim = 5'd16; #8000.0 compare();
    en = 1'b0; #2000.0 en = 1'b1; #30000.0 compare();
    if (dev > RES / 4.0) begin
      tb_sar.failures++;
      $display("FAIL step_check: settled VOUT differs by %.4f mV between the model's step and DT", dev * 1e3);
    end
    if (residue > RES) begin
      tb_sar.failures++;
      $display("FAIL step_check: a one-code step is %.4f mV from settled after SETTLE clocks, over RES", residue * 1e3);
    end
    $display("step_check: largest settled difference %.4f mV, fall rates %.4f and %.4f V/us, residue %.4f mV",
             dev * 1e3, ra * 1e-6, rb * 1e-6, residue * 1e3);
  end
endmodule

// ---------------------------------------------------------------------------------------------------
module tb_sar;
  import sar_bench_pkg::*;
  localparam int NOFF = 16;

  logic clk = 1'b0;
  always #(TCLK / 2.0) clk = ~clk;      // rising edges at 0.5 us + k x 1 us

  int  failures = 0, cases = 0, ambiguous_cases = 0, falls_checked = 0;
  real fall_ratio_min = 1.0e9, fall_ratio_max = 0.0;

  int   acc_lo [NOFF], acc_hi [NOFF], c_exp [NOFF], unsettled [NOFF];
  logic ready [NOFF];
  int   acc_lo_l, acc_hi_l, c_exp_l, unsettled_l;
  logic ready_l;

  for (genvar i = 0; i < NOFF; i++) begin : g_off
    ref_walk #(.VOS(vos_of(i))) u_ref (.acc_lo(acc_lo[i]), .acc_hi(acc_hi[i]), .c_exp(c_exp[i]),
                                               .ready(ready[i]), .unsettled(unsettled[i]));
    sar_case #(.IDX(i), .KIND(0), .VOS(vos_of(i))) u_case (.clk(clk), .acc_lo(acc_lo[i]),
                                               .acc_hi(acc_hi[i]), .ref_ready(ready[i]));
  end
  // the cases of restart (offset 11, +15.4 mV), reset (offset 10, +11 mV) and EN (offset 6, -6.6 mV),
  // chosen to land inside the trim span
  sar_case #(.IDX(16), .KIND(1), .VOS(vos_of(11))) u_restart (.clk(clk), .acc_lo(acc_lo[11]),
                                               .acc_hi(acc_hi[11]), .ref_ready(ready[11]));
  sar_case #(.IDX(17), .KIND(2), .VOS(vos_of(10))) u_reset (.clk(clk), .acc_lo(acc_lo[10]),
                                               .acc_hi(acc_hi[10]), .ref_ready(ready[10]));
  sar_case #(.IDX(18), .KIND(3), .VOS(vos_of(6))) u_en (.clk(clk), .acc_lo(acc_lo[6]),
                                               .acc_hi(acc_hi[6]), .ref_ready(ready[6]));
  // a search at 50 uA (design review R5's failing load), offset 7 (-2.2 mV), with its own reference
  ref_walk #(.VOS(vos_of(7)), .IL(50.0e-6)) u_ref_light (.acc_lo(acc_lo_l), .acc_hi(acc_hi_l),
                                               .c_exp(c_exp_l), .ready(ready_l), .unsettled(unsettled_l));
  sar_case #(.IDX(19), .KIND(0), .VOS(vos_of(7)), .IL(50.0e-6)) u_light (.clk(clk),
                                               .acc_lo(acc_lo_l), .acc_hi(acc_hi_l), .ref_ready(ready_l));
  // the kept code (offset 13, +24.2 mV) and the select (offset 3, -19.8 mV; judged against its own
  // model held at the stored code, so its reference inputs are unused)
  sar_case #(.IDX(20), .KIND(4), .VOS(vos_of(13))) u_kept (.clk(clk), .acc_lo(acc_lo[13]),
                                               .acc_hi(acc_hi[13]), .ref_ready(ready[13]));
  sar_case #(.IDX(21), .KIND(5), .VOS(vos_of(3))) u_select (.clk(clk), .acc_lo(acc_lo[3]),
                                               .acc_hi(acc_hi[3]), .ref_ready(ready[3]));
  step_check u_step ();

  initial begin
    int i;
    #(T_END + 10.0);
    for (i = 0; i < NOFF; i++) if (unsettled[i] != 0) begin
      failures++;
      $display("FAIL reference %0d: %0d holds had not settled", i, unsettled[i]);
    end
    if (unsettled_l != 0) begin
      failures++;
      $display("FAIL reference at 50 uA: %0d holds had not settled", unsettled_l);
    end
    if (cases != NOFF + 6) begin
      failures++;
      $display("FAIL %0d cases judged, expected %0d", cases, NOFF + 6);
    end
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("ambiguous_cases = %0d", ambiguous_cases);
    $display("falls_checked = %0d", falls_checked);
    $display("fall_ratio_min = %.4f", fall_ratio_min);
    $display("fall_ratio_max = %.4f", fall_ratio_max);
    $display("step_dev_mv = %.5f", u_step.dev * 1e3);
    $display("settle_residue_mv = %.5f", u_step.residue * 1e3);
    $finish;
  end
endmodule
