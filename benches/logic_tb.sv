// ARITS controller: logic bench
//
// Self-checking Icarus bench of rtl/arits_ctrl.sv around the oscillator model
// rtl/arits_osc_model.sv, whose parameters come from +arits_params=FILE (rows t27, t-40, t125).
// benches/logic.py builds it twice:
//   EN_ZERO = 1: en is low from time zero by its declaration, with no edge; one case.
//   EN_ZERO = 0: every other case; en starts unknown.
//
// Each case prints "case NAME pass" or "case NAME FAIL checks K" as it ends; the run ends with
// "failed_checks N" (checks failed in the function cases) and "failed_reset_cases N" (reset cases
// with an output unknown or not 0 two clk cycles after en fell, or a failed check after it).
//
// chop: 0 at the first osc edge, one change after each osc edge but the stop edge (2 to 4 clk
// edges after it: synchroniser and ck_s), N/2 counted periods in each phase (read at the osc edge
// that ends each period), and 0 through done and sleep.
//
// Reference count: the clk rising edges between osc rising edges 5 and 5 + N, taken from the
// edges themselves. A clk edge at the same instant as one of those osc edges may fall on either
// side of the synchroniser, so it widens the accepted range by one.

`timescale 1ns / 1ps

// Reference: for each rising osc edge since clear(), the clk rising edges strictly before it, and
// whether a clk rising edge came at the same instant
module edge_ref (
    input logic clk,
    input logic osc
);
  int      n_clk = 0;
  realtime t_clk = -1.0, t_osc = -2.0;
  int      prior[$];
  bit      tie[$];

  always @(posedge clk) begin
    n_clk++;
    t_clk = $realtime;
    if (t_osc == t_clk && tie.size() > 0) tie[tie.size() - 1] = 1'b1;
  end

  always @(posedge osc) begin
    t_osc = $realtime;
    if (t_osc == t_clk) begin
      prior.push_back(n_clk - 1);
      tie.push_back(1'b1);
    end else begin
      prior.push_back(n_clk);
      tie.push_back(1'b0);
    end
  end

  function automatic void clear();
    prior = {};
    tie = {};
  endfunction

  function automatic int edges();
    return prior.size();
  endfunction

  // clk edges strictly between osc edges j and k (1 = the first after clear)
  function automatic int between(int j, int k);
    return prior[k - 1] - prior[j - 1] - tie[j - 1];
  endfunction
endmodule


// Chop monitor: chop at each rising osc edge since clear(), and for each change of chop the osc
// edge before it and the clk rising edges since that osc edge
module chop_mon (
    input logic clk,
    input logic osc,
    input logic chop
);
  int   n_clk = 0;
  int   osc_clk[$];
  logic at_edge[$];
  int   change_edge[$];
  int   change_lag[$];

  always @(posedge clk) n_clk++;

  always @(posedge osc) begin
    osc_clk.push_back(n_clk);
    at_edge.push_back(chop);
  end

  always @(chop) begin
    change_edge.push_back(osc_clk.size());
    change_lag.push_back(osc_clk.size() > 0 ? n_clk - osc_clk[osc_clk.size() - 1] : -1);
  end

  function automatic void clear();
    osc_clk = {};
    at_edge = {};
    change_edge = {};
    change_lag = {};
  endfunction
endmodule


module logic_tb #(
    parameter bit EN_ZERO = 1'b0
);
  localparam real T_CLK = 31.25;     // 32 MHz
  localparam int  BOUND = 120000;    // clk cycles a conversion may take
  localparam int  DONE_LAG = 6;      // clk cycles from the stop edge to done

  // ---------------------------------------------------------------- clk32, duty and frequency set by cases
  real  t_high = T_CLK / 2.0, t_low = T_CLK / 2.0;
  logic clk = 1'b0;
  always begin
    #(t_low) clk = 1'b1;
    #(t_high) clk = 1'b0;
  end

  // ---------------------------------------------------------------- controller and oscillator
  logic        en = EN_ZERO ? 1'b0 : 1'bx;
  logic [2:0]  navg = 3'd0;
  logic        cont = 1'b0;
  logic [15:0] trip = 16'd0;
  logic        hot_rst_n = 1'b1;
  logic        osc, run, chop, done, hot;
  logic [15:0] count;

  arits_ctrl      dut (.clk, .en, .navg, .cont, .trip, .hot_rst_n, .osc, .run, .chop, .count, .done,
                       .hot);
  arits_osc_model u_osc (.run, .osc);
  edge_ref        u_ref (.clk, .osc);
  chop_mon        u_chop (.clk, .osc, .chop);

  string params;
  initial
    if (!$value$plusargs("arits_params=%s", params)) $fatal(1, "logic_tb: no +arits_params=FILE");

  // scale_i set at rising osc edge k to scale_at[k - 1], 1.0 past the list; the model has taken
  // ramp A's time at that edge already, so period k runs ramp A at the old value, ramp B at the new
  real scale_at[$];
  int  k_osc = 0;
  always @(posedge osc) begin
    k_osc++;
    if (scale_at.size() > 0) u_osc.scale_i = (k_osc <= scale_at.size()) ? scale_at[k_osc - 1] : 1.0;
  end

  // gated clocks, counted to check that they stop
  int n_ck = 0;
  always @(posedge dut.ck_f) n_ck++;
  always @(posedge dut.ck_s) n_ck++;

  // ---------------------------------------------------------------- checks
  int    failed_checks = 0, failed_reset = 0;
  int    case_failed;
  bit    reset_case;
  string case_name;

  task automatic begin_case(input string name, input bit reset = 1'b0);
    case_name = name;
    reset_case = reset;
    case_failed = 0;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failed++;
      $display("  %s: FAIL %s (run %b chop %b done %b count %h osc %b)", case_name, what, run, chop,
               done, count, osc);
    end
  endtask

  task automatic end_case();
    if (reset_case) failed_reset += (case_failed > 0);
    else failed_checks += case_failed;
    if (case_failed == 0) $display("case %s pass", case_name);
    else $display("case %s FAIL checks %0d", case_name, case_failed);
  endtask

  function automatic bit outputs_known();
    return (^{run, chop, done, count, osc}) !== 1'bx;
  endfunction

  function automatic int n_of(input logic [2:0] code);
    return (code >= 3'd4) ? 64 : (4 << code);
  endfunction

  // away from clk edges
  task automatic off_edge();
    @(posedge clk);
    #(7.3);
  endtask

  task automatic condition(input string name);
    u_osc.load_params(params, name);
  endtask

  // ---------------------------------------------------------------- sleep
  // en falls: run at once, every output known and 0 within two clk cycles, clocks stopped after
  task automatic sleep();
    int n0;
    off_edge();
    en = 1'b0;
    #1;
    check(run === 1'b0, "run falls with en");
    repeat (2) @(posedge clk);
    #1;
    check(outputs_known(), "outputs known two clk cycles after en fell");
    check(run === 1'b0 && chop === 1'b0 && done === 1'b0 && count === 16'h0000,
          "en low holds run, chop, done and count at 0");
    n0 = n_ck;
    repeat (20) @(posedge clk);
    #1;
    check(n_ck == n0, "gated clocks stopped while en is low");
    check(osc === 1'b0 && run === 1'b0 && chop === 1'b0 && done === 1'b0 && count === 16'h0000,
          "sleep holds");
  endtask

  // ---------------------------------------------------------------- conversion
  int n_done;   // clk edges counted by u_ref when done rose

  task automatic start(input logic [2:0] code);
    navg = code;
    off_edge();
    u_ref.clear();
    u_chop.clear();
    k_osc = 0;
    check(chop === 1'b0, "chop 0 before the conversion");
    en = 1'b1;
  endtask

  // until done, with run high and count at 0 on the way
  task automatic wait_done(input int bound);
    bit early = 1'b0, bad_run = 1'b0;
    repeat (3) @(posedge clk);
    for (int i = 0; i < bound; i++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) break;
      if (count !== 16'h0000) early = 1'b1;
      if (run !== 1'b1) bad_run = 1'b1;
    end
    n_done = u_ref.n_clk;
    check(done === 1'b1, $sformatf("done within %0d clk cycles", bound));
    check(!early, "count held at 0 until done");
    check(!bad_run, "run high until done");
    check(run === 1'b0, "run falls with done");
  endtask

  // the count against edges 5 .. 5 + N; done soon after the stop edge
  task automatic check_count(input int n);
    int lo, hi;
    if (u_ref.edges() < 5 + n) begin
      check(1'b0, $sformatf("%0d osc edges, %0d expected", u_ref.edges(), 5 + n));
      return;
    end
    lo = u_ref.between(5, 5 + n);
    hi = lo + u_ref.tie[4] + u_ref.tie[4 + n];
    $display("  %s: count %0d, reference %0d..%0d", case_name, count, lo, hi);
    check(count >= lo && count <= hi, $sformatf("count %0d, reference %0d..%0d", count, lo, hi));
    check(u_ref.edges() == 5 + n, $sformatf("osc stops at the stop edge: %0d edges, %0d expected",
                                             u_ref.edges(), 5 + n));
    check(n_done - u_ref.prior[4 + n] <= DONE_LAG,
          $sformatf("done %0d clk cycles after the stop edge", n_done - u_ref.prior[4 + n]));
    check_chop(n);
  endtask

  // chop over a whole conversion: one change after each osc edge before the stop edge, and N/2
  // counted periods in each phase
  task automatic check_chop(input int n);
    int ones = 0;
    bit bad_change = 1'b0;
    check(u_chop.at_edge.size() == 5 + n && u_chop.at_edge[0] === 1'b0,
          "chop 0 at the first osc edge");
    check(u_chop.change_edge.size() == 4 + n,
          $sformatf("chop changes %0d times, %0d expected", u_chop.change_edge.size(), 4 + n));
    for (int i = 0; i < u_chop.change_edge.size(); i++)
      if (u_chop.change_edge[i] != i + 1 || u_chop.change_lag[i] < 2 || u_chop.change_lag[i] > 4)
        bad_change = 1'b1;
    check(!bad_change, "chop changes once after each osc edge, 2 to 4 clk edges after it");
    for (int k = 6; k <= 5 + n && k <= u_chop.at_edge.size(); k++)
      ones += (u_chop.at_edge[k - 1] === 1'b1);
    $display("  %s: counted periods with chop 1: %0d of %0d", case_name, ones, n);
    check(2 * ones == n, $sformatf("%0d of %0d counted periods with chop 1", ones, n));
  endtask

  // done holds, count holds, run and osc low, gated clocks stopped
  task automatic hold(input int cycles);
    logic [15:0] held;
    bit moved = 1'b0;
    int n0;
    held = count;
    n0 = n_ck;
    repeat (cycles) begin
      @(posedge clk);
      if (done !== 1'b1 || run !== 1'b0 || chop !== 1'b0 || count !== held || osc !== 1'b0)
        moved = 1'b1;
    end
    #1;
    check(!moved, $sformatf("done, count, run, chop and osc hold for %0d clk cycles", cycles));
    check(n_ck == n0, "gated clocks stopped after done");
  endtask

  // until osc edge k of the conversion, within BOUND clk cycles
  task automatic wait_edges(input int k);
    for (int i = 0; i < BOUND && u_ref.edges() < k; i++) @(posedge clk);
    check(u_ref.edges() >= k, $sformatf("osc edge %0d within %0d clk cycles", k, BOUND));
  endtask

  task automatic conversion(input logic [2:0] code);
    start(code);
    wait_done(BOUND);
    check_count(n_of(code));
    hold(50);
    sleep();
  endtask

  task automatic error_conversion(input logic [2:0] code, input int bound);
    start(code);
    wait_done(bound);
    check(count === 16'hFFFF, "count reads FFFF");
    hold(50);
    sleep();
  endtask

  // ---------------------------------------------------------------- stimulus hooks
  // random state in every flop and clock-gate latch
  logic [2:0]  r_state, r_presc, r_navg;
  logic [5:0]  r_ec;
  logic [12:0] r_upper;
  logic        r_rst_n, r_rs1, r_os1, r_os2, r_os3, r_err, r_chop, r_gate_f, r_gate_s;
  logic        r_cont_q, r_have, r_drop, r_gate_p;
  logic [10:0] r_lst;
  logic [9:0]  r_ref0, r_ref1;
  logic [15:0] r_res;

  task deposit(inout int seed, input int state_code);
    r_state = (state_code < 0) ? 3'($random(seed)) : 3'(state_code);
    r_presc = 3'($random(seed));
    r_navg  = 3'($random(seed));
    r_ec    = 6'($random(seed));
    r_upper = 13'($random(seed));
    {r_rst_n, r_rs1, r_os1, r_os2, r_os3, r_err, r_gate_f, r_gate_s} = 8'($random(seed));
    r_chop  = 1'($random(seed));
    {r_cont_q, r_have, r_drop, r_gate_p} = 4'($random(seed));
    r_lst   = 11'($random(seed));
    r_ref0  = 10'($random(seed));
    r_ref1  = 10'($random(seed));
    r_res   = 16'($random(seed));
    force dut.state = r_state;
    force dut.presc = r_presc;
    force dut.navg_q = r_navg;
    force dut.ec = r_ec;
    force dut.upper = r_upper;
    force dut.rst_n = r_rst_n;
    force dut.rs1 = r_rs1;
    force dut.os1 = r_os1;
    force dut.os2 = r_os2;
    force dut.os3 = r_os3;
    force dut.err = r_err;
    force dut.chop_q = r_chop;
    force dut.u_cg_f.gate_l = r_gate_f;
    force dut.u_cg_s.gate_l = r_gate_s;
    force dut.cont_q = r_cont_q;
    force dut.have = r_have;
    force dut.drop = r_drop;
    force dut.lst = r_lst;
    force dut.ref0 = r_ref0;
    force dut.ref1 = r_ref1;
    force dut.res = r_res;
    force dut.u_cg_p.gate_l = r_gate_p;
    #0;
    release dut.state;
    release dut.presc;
    release dut.navg_q;
    release dut.ec;
    release dut.upper;
    release dut.rst_n;
    release dut.rs1;
    release dut.os1;
    release dut.os2;
    release dut.os3;
    release dut.err;
    release dut.chop_q;
    release dut.u_cg_f.gate_l;
    release dut.u_cg_s.gate_l;
    release dut.cont_q;
    release dut.have;
    release dut.drop;
    release dut.lst;
    release dut.ref0;
    release dut.ref1;
    release dut.res;
    release dut.u_cg_p.gate_l;
  endtask

  // power-up with en high from random flop states; then en low for two clk cycles
  task automatic power_up(input int seed, input int state_code);
    int s;
    bit parked_bad = 1'b0;
    s = seed;
    navg = 3'd1;
    off_edge();
    en = 1'b1;
    #1 deposit(s, state_code);
    repeat (40) begin
      @(posedge clk);
      #1;
      if (dut.state[2] === 1'b1 && dut.state !== 3'b110
          && (run !== 1'b0 || chop !== 1'b0 || done !== 1'b0))
        parked_bad = 1'b1;
    end
    check(!parked_bad, "an unused state reads as idle: run, chop and done at 0");
    sleep();
    conversion(3'd1);
  endtask

  // ---------------------------------------------------------------- cases
  int n, lo4, lo5;

  // the whole run takes about 7 ms of simulated time
  initial begin
    #(100_000_000.0);
    $fatal(1, "logic_tb: still running after 100 ms of simulated time");
  end

  initial begin
    #0;
    condition("t27");

    if (EN_ZERO) begin
      begin_case("reset_en_low_from_time_zero", 1'b1);
      repeat (2) @(posedge clk);
      #1;
      check(outputs_known(), "outputs known two clk cycles from time zero");
      check(run === 1'b0 && chop === 1'b0 && done === 1'b0 && count === 16'h0000,
            "run, chop, done and count at 0");
      repeat (5) @(posedge clk);
      conversion(3'd0);
      end_case();
    end else begin
      begin_case("reset_en_unknown_to_low", 1'b1);
      repeat (5) @(posedge clk);
      sleep();
      conversion(3'd1);
      end_case();

      // every navg code at 27 C, and the longest code at both ends of the temperature range
      for (int code = 0; code < 8; code++) begin
        begin_case($sformatf("navg%0d", code));
        conversion(code[2:0]);
        end_case();
      end
      begin_case("navg7_cold");
      condition("t-40");
      conversion(3'd7);
      end_case();
      begin_case("navg4_hot");
      condition("t125");
      conversion(3'd4);
      end_case();
      condition("t27");

      // four discarded periods: periods 1 and 2 run much slower than the counted ones, periods 3
      // and 4 (the window's references) 2 % faster, within the window, so a count that starts an
      // edge early or late misses the reference
      begin_case("four_periods_discarded");
      scale_at = {0.62, 1.02, 1.02, 1.02, 1.0};
      u_osc.scale_i = 0.7;
      start(3'd0);
      wait_done(BOUND);
      check_count(4);
      lo4 = u_ref.between(4, 8);
      lo5 = u_ref.between(5, 9);
      check(lo4 - lo5 > 3 || lo5 - lo4 > 3, "stimulus: period 4 differs from period 8");
      hold(20);
      sleep();
      scale_at = {};
      u_osc.scale_i = 1.0;
      end_case();

      begin_case("done_and_power_down");
      start(3'd2);
      wait_done(BOUND);
      check_count(16);
      hold(2000);
      sleep();
      end_case();

      begin_case("en_abort_in_discard");
      start(3'd1);
      wait_edges(3);
      repeat (10) @(posedge clk);
      check(run === 1'b1 && done === 1'b0, "converting before the abort");
      sleep();
      conversion(3'd1);
      end_case();

      begin_case("en_abort_in_count");
      start(3'd1);
      wait_edges(9);
      repeat (10) @(posedge clk);
      check(run === 1'b1 && done === 1'b0, "converting before the abort");
      sleep();
      conversion(3'd1);
      end_case();

      begin_case("en_pulse_100ns");
      navg = 3'd1;
      off_edge();
      u_ref.clear();
      en = 1'b1;
      #100;
      en = 1'b0;
      n = u_ref.edges();
      #1;
      check(run === 1'b0 && chop === 1'b0 && done === 1'b0 && count === 16'h0000,
            "outputs at 0 as en falls");
      repeat (2) @(posedge clk);
      #1;
      check(outputs_known() && run === 1'b0 && chop === 1'b0 && done === 1'b0 && count === 16'h0000,
            "outputs known and 0 two clk cycles after the pulse");
      repeat (200) @(posedge clk);
      check(done === 1'b0 && osc === 1'b0 && u_ref.edges() == n, "no conversion after the pulse");
      conversion(3'd1);
      end_case();

      // navg sampled once, at the start: changes later do not move N
      begin_case("navg_changed_during_conversion");
      start(3'd1);
      repeat (20) @(posedge clk);
      navg = 3'd4;
      wait_edges(7);
      navg = 3'd0;
      wait_done(BOUND);
      check_count(8);
      hold(20);
      sleep();
      end_case();

      // clk32 duty and frequency
      begin_case("clk_duty_40pct");
      t_high = 0.4 * T_CLK;
      t_low = 0.6 * T_CLK;
      conversion(3'd2);
      end_case();
      begin_case("clk_duty_60pct");
      t_high = 0.6 * T_CLK;
      t_low = 0.4 * T_CLK;
      conversion(3'd2);
      end_case();
      begin_case("clk_fast_2pct");
      t_high = T_CLK / 1.02 / 2.0;
      t_low = T_CLK / 1.02 / 2.0;
      conversion(3'd2);
      end_case();
      begin_case("clk_slow_2pct");
      t_high = T_CLK / 0.98 / 2.0;
      t_low = T_CLK / 0.98 / 2.0;
      conversion(3'd2);
      end_case();
      t_high = T_CLK / 2.0;
      t_low = T_CLK / 2.0;

      // oscillator at the wrong speed, or stuck: FFFF with done
      begin_case("osc_quarter_current_cold");
      condition("t-40");
      u_osc.scale_i = 0.25;
      error_conversion(3'd1, BOUND);
      end_case();
      begin_case("osc_four_times_current_hot");
      condition("t125");
      u_osc.scale_i = 4.0;
      error_conversion(3'd1, BOUND);
      end_case();
      u_osc.scale_i = 1.0;
      condition("t27");

      begin_case("osc_stuck");
      u_osc.stuck = 1'b1;
      error_conversion(3'd1, 4096 + 40);
      u_osc.stuck = 1'b0;
      end_case();

      begin_case("osc_stuck_in_count");
      start(3'd1);
      wait_edges(7);
      u_osc.stuck = 1'b1;
      wait_done(1024 + 40);
      check(count === 16'hFFFF, "count reads FFFF");
      hold(50);
      sleep();
      u_osc.stuck = 1'b0;
      end_case();

      // power-up with en high from random flop states (fixed seeds), and from each unused state
      for (int seed = 1; seed <= 6; seed++) begin
        begin_case($sformatf("reset_random_flops_seed%0d", seed), 1'b1);
        power_up(seed * 7919, -1);
        end_case();
      end
      begin_case("reset_random_flops_state101", 1'b1);
      power_up(101, 3'b101);
      end_case();
      begin_case("reset_random_flops_state111", 1'b1);
      power_up(111, 3'b111);
      end_case();
      begin_case("reset_random_flops_state100", 1'b1);
      power_up(100, 3'b100);
      end_case();
    end

    $display("failed_checks %0d", failed_checks);
    $display("failed_reset_cases %0d", failed_reset);
    $finish;
  end
endmodule
