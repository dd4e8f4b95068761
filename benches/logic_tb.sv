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
  // the controller's clk: unknown at power-up in the EN_ZERO = 0 build until a case starts it
  bit   clk_unknown = !EN_ZERO;
  logic clk_dut;
  assign clk_dut = clk_unknown ? 1'bx : clk;

  // ---------------------------------------------------------------- controller and oscillator
  // EN_ZERO = 1: hot_rst_n low from time zero by its declaration; EN_ZERO = 0: every input unknown
  logic        en = EN_ZERO ? 1'b0 : 1'bx;
  logic [2:0]  navg = EN_ZERO ? 3'd0 : 3'bx;
  logic        cont = EN_ZERO ? 1'b0 : 1'bx;
  logic [15:0] trip = EN_ZERO ? 16'd0 : 16'bx;
  logic        hot_rst_n = EN_ZERO ? 1'b0 : 1'bx;
  logic        osc, run, chop, done, hot;
  logic [15:0] count;

  arits_ctrl      dut (.clk(clk_dut), .en, .navg, .cont, .trip, .hot_rst_n, .osc, .run, .chop, .count, .done,
                       .hot);
  arits_osc_model u_osc (.run, .osc);
  edge_ref        u_ref (.clk, .osc);
  chop_mon        u_chop (.clk, .osc, .chop);

  string params, vcd;
  initial
    if (!$value$plusargs("arits_params=%s", params)) $fatal(1, "logic_tb: no +arits_params=FILE");

  // +arits_vcd=FILE: the ports over the case hot_trip_up_and_down (for scripts/ctrl_waveform.py)
  task automatic vcd_on();
    if ($value$plusargs("arits_vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, en, cont, hot_rst_n, run, chop, osc, done, count, hot, trip);
    end
  endtask

  task automatic vcd_off();
    if ($value$plusargs("arits_vcd=%s", vcd)) begin
      $dumpoff;
      $dumpflush;
    end
  endtask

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
      $display("  %s: FAIL %s (run %b chop %b done %b count %h osc %b hot %b)", case_name, what,
               run, chop, done, count, osc, hot);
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

  // results as they come (watch): the count at each new result (each rising edge of done), hot
  // then, u_ref's clk edges at the edge that brought the result, and each stretch of run low
  logic [15:0] res_val[$];
  logic        res_hot[$];
  int          res_clk[$];
  int          run_low[$];
  bit          any_result;

  task automatic start(input logic [2:0] code);
    navg = code;
    off_edge();
    u_ref.clear();
    u_chop.clear();
    k_osc = 0;
    res_val = {};
    res_hot = {};
    res_clk = {};
    run_low = {};
    any_result = 1'b0;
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

  // a conversion with osc stuck from power-up: no first edge, so FFFF after the 4,096-cycle limit
  task automatic stuck_conversion(input logic [2:0] code);
    u_osc.stuck = 1'b1;
    error_conversion(code, 4096 + 40);
    u_osc.stuck = 1'b0;
  endtask

  // ---------------------------------------------------------------- continuous conversions
  // Polls every clk cycle, 1 ns after the edge, until `results` new results or `bound` cycles. A
  // new result after the first: done low for exactly one cycle, count and hot changing only on
  // the edge where done fell; the first: done rising, count and hot changing on that edge. run
  // stays high, once seen high, but on a result's edge and the one after (the last result of a
  // run), unless allow_run_low; each stretch of run low in between goes to run_low.
  task automatic watch(input int results, input int bound, input bit allow_run_low = 1'b0);
    logic        d0, h0;
    logic [15:0] c0;
    int          got = 0, fall_at = -10, at = -10, low = 0;
    bit          bad_pulse = 1'b0, bad_count = 1'b0, bad_hot = 1'b0, bad_run = 1'b0;
    bit          seen_run = 1'b0;
    d0 = done;
    c0 = count;
    h0 = hot;
    for (int i = 0; i < bound && got < results; i++) begin
      @(posedge clk);
      #1;
      if (d0 === 1'b1 && done === 1'b0) begin           // a later result: done falls
        fall_at = i;
        at = i;
        res_clk.push_back(u_ref.n_clk);
      end else if (d0 !== 1'b1 && done === 1'b1) begin  // done rises: each new result
        if (any_result) begin
          if (fall_at != i - 1) bad_pulse = 1'b1;
        end else begin
          at = i;
          res_clk.push_back(u_ref.n_clk);
        end
        any_result = 1'b1;
        res_val.push_back(count);
        res_hot.push_back(hot);
        got++;
      end else if (done !== d0 || (done === 1'b0 && fall_at == i - 1)) begin
        bad_pulse = 1'b1;
      end
      if (count !== c0 && at != i) bad_count = 1'b1;
      if (hot !== h0 && at != i) bad_hot = 1'b1;
      // run: from the first cycle it is seen high in this call (a run may still be waking)
      if (run === 1'b1) begin
        if (low > 0) run_low.push_back(low);
        low = 0;
        seen_run = 1'b1;
      end else if (seen_run) begin
        low++;
        if (!allow_run_low && at != i && at != i - 1) bad_run = 1'b1;
      end
      d0 = done;
      c0 = count;
      h0 = hot;
    end
    check(got == results, $sformatf("%0d new results within %0d clk cycles, %0d expected", got,
                                    bound, results));
    check(!bad_pulse, "done low for exactly one clk cycle at each new result after the first");
    check(!bad_count, "count changes only at a new result");
    check(!bad_hot, "hot changes only at a new result");
    check(!bad_run, "run high between the results");
  endtask

  // result j (0 = the first since start) against the clk edges between osc edges s and s + n,
  // and brought by the edge after the synchronised stop edge
  task automatic check_result(input int j, input int s, input int n);
    int lo, hi, lag;
    if (j >= res_val.size() || u_ref.edges() < s + n) begin
      check(1'b0, $sformatf("result %0d: %0d results, %0d osc edges (%0d expected)", j,
                            res_val.size(), u_ref.edges(), s + n));
      return;
    end
    lo = u_ref.between(s, s + n);
    hi = lo + u_ref.tie[s - 1] + u_ref.tie[s + n - 1];
    lag = res_clk[j] - u_ref.prior[s + n - 1];
    $display("  %s: result %0d: count %0d, reference %0d..%0d (osc edges %0d to %0d), hot %b",
             case_name, j, res_val[j], lo, hi, s, s + n, res_hot[j]);
    check(res_val[j] >= lo && res_val[j] <= hi,
          $sformatf("result %0d: count %0d, reference %0d..%0d", j, res_val[j], lo, hi));
    check(lag >= 0 && lag <= DONE_LAG,
          $sformatf("result %0d: %0d clk cycles after its stop edge", j, lag));
  endtask

  // chop over a run from its first osc edge: 0 at it, then changing after every osc edge
  task automatic check_chop_run(input int first, input int last);
    bit bad = 1'b0;
    for (int k = first; k <= last && k <= u_chop.at_edge.size(); k++)
      if (u_chop.at_edge[k - 1] !== 1'((k - first) % 2)) bad = 1'b1;
    check(!bad && u_chop.at_edge.size() >= last,
          $sformatf("chop 0 at osc edge %0d, changing after every edge to edge %0d", first, last));
  endtask

  // the end of a run after cont fell: no osc edge after the last stop edge, result held
  task automatic check_stopped(input int last_edge);
    check(u_ref.edges() == last_edge, $sformatf("osc stops at the stop edge: %0d edges, %0d expected",
                                                u_ref.edges(), last_edge));
  endtask

  // three results at N = 8 after cont fell in the third conversion: each against its own osc
  // edges, chop over the run, and after settle clk cycles no osc edge past the last stop edge
  task automatic check_three_n8_stopped(input int settle);
    for (int j = 0; j < 3; j++) check_result(j, 5 + 8 * j, 8);
    check_chop_run(1, 5 + 24);
    hold(settle);
    check_stopped(5 + 24);
  endtask

  // continuous conversions at N = 4 with trip 0, from en rising to two osc edges into the third
  // conversion (two results recorded)
  task automatic cont_n4_into_third();
    cont = 1'b1;
    trip = 16'd0;
    start(3'd0);
    watch(2, 2 * 2000);
    wait_edges(5 + 8 + 2);
  endtask

  // ---------------------------------------------------------------- set periods
  // Periods in whole clk cycles (rtl/arits_osc_model.sv's per_ns): odd periods (chop 1 in the
  // controller, the reference ref1) P1, even ones (chop 0) P0. The first osc edge comes 64.5 clk
  // cycles after run rises, and run rises on a clk edge, so every osc edge falls half a clk cycle
  // from the clk edges and every period reads exactly its cycles.
  localparam int P1 = 256, P0 = 240;

  task automatic set_periods(input int n, input int p1 = P1, input int p0 = P0);
    u_osc.per_ns = {};
    for (int k = 1; k <= n; k++) u_osc.per_ns.push_back(real'((k % 2) ? p1 : p0) * T_CLK);
    u_osc.t_start = 64.5 * T_CLK * 1.0e-9;
  endtask

  task automatic set_period(input int k, input int cycles);
    u_osc.per_ns[k - 1] = real'(cycles) * T_CLK;
  endtask

  task automatic free_periods();
    u_osc.per_ns = {};
    condition("t27");
  endtask

  function automatic int release_of(input int t);
    return t + (t >> 6);
  endfunction

  task automatic hot_reset();
    off_edge();
    hot_rst_n = 1'b0;
    #1;
    check(hot === 1'b1, "hot set at once by hot_rst_n low");
    repeat (3) @(posedge clk);
    #7;
    hot_rst_n = 1'b1;
    #1;
    check(hot === 1'b1, "hot held as hot_rst_n rises");
  endtask

  // one conversion of set periods (4 + N of them, then 4 more) with a trip; the count against the
  // periods' sum, and hot after it, through en low and 1,000 clk cycles of sleep
  task automatic set_conversion(input logic [2:0] code, input int t, input logic hot_after,
                                input string why);
    int n;
    n = n_of(code);
    set_periods(8 + n);
    trip = 16'(t);
    start(code);
    wait_done(BOUND);
    check_count(n);
    check(count == (n / 2) * (P1 + P0), $sformatf("count %0d, the set periods' sum %0d", count,
                                                   (n / 2) * (P1 + P0)));
    $display("  %s: count %0d, trip %0d, release %0d: hot %b", case_name, count, t, release_of(t),
             hot);
    check(hot === hot_after, why);
    hold(20);
    sleep();
    repeat (1000) @(posedge clk);
    check(hot === hot_after, "hot held through en low");
    free_periods();
  endtask

  // one counted period of the given phase set to its reference +- the window (inside) or one
  // cycle further (outside), in the middle of the count; trip 0, so a valid count clears hot
  task automatic window_case(input logic [2:0] code, input bit phase, input bit longer,
                             input bit in_win);
    int n, r, w, p, k;
    n = n_of(code);
    r = phase ? P1 : P0;
    w = r >> 5;
    p = longer ? r + w + 32'(!in_win) : r - w - 32'(!in_win);
    k = 4 + n / 2 + 32'(phase);   // periods 5 .. 4 + N counted; odd ones in phase 1
    set_periods(8 + n);
    set_period(k, p);
    trip = 16'd0;
    $display("  %s: period %0d of %0d cycles, reference %0d, window %0d..%0d", case_name, k, p, r,
             r - w, r + w);
    start(code);
    wait_done(BOUND);
    if (in_win) begin
      check_count(n);
      check(count == (n / 2) * (P1 + P0) + p - r, $sformatf("count %0d, the set periods' sum %0d",
                                                          count, (n / 2) * (P1 + P0) + p - r));
      check(hot === 1'b0, "a valid count over the release clears hot");
    end else begin
      check(count === 16'hFFFF, "count reads FFFF");
      check(u_ref.edges() == k + 1, $sformatf("the conversion ends at osc edge %0d: %0d edges",
                                              k + 1, u_ref.edges()));
      check(u_ref.edges() == k + 1 && n_done - u_ref.prior[k] <= DONE_LAG,
            "done within the lag of the edge that ends the period outside");
      check(hot === 1'b1, "an error reading sets hot");
    end
    hold(20);
    sleep();
    free_periods();
  endtask

  // ---------------------------------------------------------------- stimulus hooks
  // random state in every flop and clock-gate latch
  logic [2:0]  r_state, r_presc, r_navg;
  logic [5:0]  r_ec;
  logic [12:0] r_upper;
  logic        r_rst_n, r_rs1, r_os1, r_os2, r_os3, r_err, r_chop, r_gate_f, r_gate_s;
  logic        r_cont_q, r_have, r_drop, r_gate_p, r_hot;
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
    {r_cont_q, r_have, r_drop, r_gate_p, r_hot} = 5'($random(seed));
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
    force dut.hot = r_hot;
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
    release dut.hot;
  endtask

  // power-up with en high from random flop states; then en low for two clk cycles
  task automatic power_up(input int seed, input int state_code);
    int s;
    bit parked_bad = 1'b0;
    s = seed;
    navg = 3'd1;
    cont = 1'bx;
    trip = 16'bx;
    hot_rst_n = 1'bx;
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
    hot_reset();
    sleep();
    cont = 1'b0;
    trip = 16'd0;
    conversion(3'd1);
    check(hot === 1'b0, "the first valid count over the release clears hot");
  endtask

  // ---------------------------------------------------------------- cases
  int n, lo4, lo5, e0, t, ok;
  logic h;
  int s_at[$], n_at[$];
  logic [2:0] codes[$];
  int per_at[$];
  string side, at_w;
  logic hot_at[$];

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
      check(hot === 1'b1, "hot set two clk cycles from time zero by hot_rst_n low since then");
      repeat (5) @(posedge clk);
      off_edge();
      hot_rst_n = 1'b1;
      #1;
      check(hot === 1'b1, "hot held as hot_rst_n rises");
      conversion(3'd0);
      check(hot === 1'b0, "the first valid count over the release clears hot");
      end_case();
    end else begin
      // hot's own reset at power-up: every input unknown, clk too
      begin_case("reset_hot_at_power_up", 1'b1);
      #(100.0);
      hot_rst_n = 1'b0;
      #1;
      check(hot === 1'b1, "hot set at once by hot_rst_n low, every other input and clk unknown");
      #(100.0);
      clk_unknown = 1'b0;
      repeat (10) begin
        @(posedge clk);
        #1;
        if (hot !== 1'b1) ok = 0;
      end
      check(hot === 1'b1, "hot held while hot_rst_n is low and clk runs, en unknown");
      off_edge();
      hot_rst_n = 1'b1;
      #1;
      check(hot === 1'b1, "hot held as hot_rst_n rises");
      cont = 1'b0;
      trip = 16'd0;
      end_case();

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
      stuck_conversion(3'd1);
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

      // ------------------------------------------------------------ the hot flag
      // trip crossed upward (hotter: shorter counts) and back down, in continuous mode, N = 4:
      // every period of conversion j is per_at[j] cycles, trip 1000, release 1015
      begin_case("hot_trip_up_and_down");
      vcd_on();
      hot_reset();
      per_at = {256, 252, 250, 248, 252, 254, 252, 252};
      hot_at = {1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
      set_periods(4 + 4 * per_at.size() + 4, 256, 256);
      for (int j = 0; j < per_at.size(); j++)
        for (int k = 0; k < 4; k++) set_period(5 + 4 * j + k, per_at[j]);
      trip = 16'd1000;
      check(release_of(1000) == 1015, "stimulus: release 1015");
      cont = 1'b1;
      start(3'd0);
      watch(7, 7 * 2000);
      cont = 1'b0;       // the conversion under way completes; the sensor then powers down
      watch(1, 2000);
      for (int j = 0; j < per_at.size(); j++) begin
        check_result(j, 5 + 4 * j, 4);
        if (j < res_val.size()) begin
          check(res_val[j] == 4 * per_at[j], $sformatf("result %0d: count %0d, set %0d", j,
                                                       res_val[j], 4 * per_at[j]));
          check(res_hot[j] === hot_at[j], $sformatf("result %0d: count %0d, hot %b, expected %b",
                                                    j, res_val[j], res_hot[j], hot_at[j]));
        end
      end
      check_chop_run(1, 5 + 4 * per_at.size());
      hold(50);
      check_stopped(5 + 4 * per_at.size());
      sleep();
      vcd_off();
      free_periods();
      end_case();

      // a count exactly at each threshold: count 992 (N = 4, periods 256 and 240)
      begin_case("hot_count_at_each_threshold");
      hot_reset();
      check(release_of(977) == 992 && release_of(978) == 993, "stimulus: releases 992 and 993");
      set_conversion(3'd0, 977, 1'b0, "a count at the release clears hot");
      set_conversion(3'd0, 991, 1'b0, "a count one above trip leaves hot clear");
      set_conversion(3'd0, 992, 1'b1, "a count at trip sets hot");
      set_conversion(3'd0, 978, 1'b1, "a count one below the release leaves hot set");
      trip = 16'd0;
      end_case();

      // an error reading (osc stuck) sets hot whether it was clear or set
      begin_case("hot_error_while_cool");
      trip = 16'd0;
      conversion(3'd1);
      check(hot === 1'b0, "a valid count over the release clears hot");
      stuck_conversion(3'd1);
      check(hot === 1'b1, "an error reading sets hot");
      end_case();

      begin_case("hot_error_while_hot");
      trip = 16'hFFFE;
      conversion(3'd1);
      check(hot === 1'b1, "a valid count at or under trip sets hot");
      trip = 16'd0;
      stuck_conversion(3'd1);
      check(hot === 1'b1, "an error reading leaves hot set, with trip 0");
      conversion(3'd1);
      check(hot === 1'b0, "the next valid count over the release clears it");
      end_case();

      // hot through en low, and between results in continuous mode with counts between trip and
      // release (992 with trip 985, release 1000)
      begin_case("hot_held_en_low_and_between");
      trip = 16'd0;
      conversion(3'd0);
      check(hot === 1'b0, "a valid count over the release clears hot");
      repeat (3000) @(posedge clk);
      check(hot === 1'b0, "hot held clear through 3,000 clk cycles of en low");
      trip = 16'hFFFE;
      conversion(3'd0);
      check(hot === 1'b1, "a valid count at or under trip sets hot");
      repeat (3000) @(posedge clk);
      check(hot === 1'b1, "hot held set through 3,000 clk cycles of en low");
      for (int pass = 0; pass < 2; pass++) begin
        set_periods(4 + 4 * 4 + 4);
        trip = 16'd985;
        cont = 1'b1;
        start(3'd0);
        h = hot;
        watch(3, 3 * 2000);
        for (int j = 0; j < 3; j++) begin
          check_result(j, 5 + 4 * j, 4);
          if (j < res_val.size()) check(res_hot[j] === h, $sformatf("result %0d (count %0d): hot held at %b",
                                                               j, res_val[j], h));
        end
        sleep();         // en low mid-conversion
        check(hot === h, "hot held as en falls mid-conversion");
        cont = 1'b0;
        free_periods();
        trip = 16'd0;    // the second pass from hot clear
        conversion(3'd0);
      end
      end_case();

      // ------------------------------------------------------------ continuous conversions
      // several results at 27 C, navg changed in the middle of each conversion for the next one
      // (N = 8, 4, 16, 4, 32, then 32 again after cont falls)
      begin_case("cont_results_navg_changed");
      codes = {3'd1, 3'd0, 3'd2, 3'd0, 3'd3, 3'd3};
      trip = 16'd0;
      cont = 1'b1;
      s_at = {5};
      n_at = {};
      start(codes[0]);
      for (int j = 0; j < codes.size(); j++) begin
        n_at.push_back(n_of(codes[j]));
        s_at.push_back(s_at[j] + n_at[j]);
        wait_edges(s_at[j] + 2);
        if (j + 1 < codes.size()) navg = codes[j + 1];
        if (j == codes.size() - 1) cont = 1'b0;   // the last conversion completes, then power-down
        watch(1, BOUND);
      end
      for (int j = 0; j < codes.size(); j++) check_result(j, s_at[j], n_at[j]);
      for (int j = 0; j < res_hot.size(); j++)
        if (res_hot[j] !== 1'b0) check(1'b0, $sformatf("result %0d: hot clear with trip 0", j));
      check_chop_run(1, s_at[codes.size()]);
      hold(50);
      check_stopped(s_at[codes.size()]);
      sleep();
      end_case();

      // cont lowered in the middle of the third conversion: it completes, its result is held and
      // the sensor powers down; cont raised again while the result is held starts nothing
      begin_case("cont_lowered_mid_conversion");
      cont = 1'b1;
      start(3'd1);
      watch(2, 2 * 4000);
      wait_edges(5 + 16 + 3);
      cont = 1'b0;
      watch(1, 4000);
      check_three_n8_stopped(200);
      cont = 1'b1;
      hold(3000);
      check_stopped(5 + 24);
      sleep();
      cont = 1'b0;
      end_case();

      // cont raised in the counted periods of a single conversion: sampled at its stop edge, so
      // conversions go on from there
      begin_case("cont_raised_mid_conversion");
      cont = 1'b0;
      start(3'd1);
      wait_edges(7);
      check(run === 1'b1 && done === 1'b0, "counting");
      cont = 1'b1;
      watch(2, 2 * 4000);
      cont = 1'b0;
      watch(1, 4000);
      check_three_n8_stopped(50);
      sleep();
      end_case();

      // en dropped in the middle of the third conversion in continuous mode: everything clears
      // but hot; the next conversion starts from power-down with its four discarded periods
      begin_case("cont_en_dropped");
      cont_n4_into_third();
      for (int j = 0; j < 2; j++) check_result(j, 5 + 4 * j, 4);
      repeat (10) @(posedge clk);
      h = hot;
      sleep();
      check(hot === h, "hot held as en falls");
      cont = 1'b0;
      conversion(3'd1);
      end_case();

      // an error in continuous mode (osc stuck in the third conversion, as a core left at zero
      // current): FFFF and hot, run low for 4 clk cycles, then the start-up and four discarded
      // periods again, and a valid result that clears hot
      begin_case("cont_error_wake");
      cont_n4_into_third();
      u_osc.stuck = 1'b1;
      e0 = u_ref.edges();
      fork
        begin
          @(negedge run);
          u_osc.stuck = 1'b0;
        end
      join_none
      watch(2, 2000 + 4000, 1'b1);
      cont = 1'b0;
      watch(1, 2000);
      for (int j = 0; j < 2; j++) check_result(j, 5 + 4 * j, 4);
      if (res_val.size() >= 5) begin
        $display("  %s: result 2: count %h, hot %b; run low for %0d clk cycles", case_name,
                 res_val[2], res_hot[2], run_low.size() > 0 ? run_low[0] : -1);
        check(res_val[2] === 16'hFFFF && res_hot[2] === 1'b1, "the error reads FFFF and sets hot");
        check(run_low.size() == 1 && run_low[0] == 4, "run low for 4 clk cycles after the error");
        check(u_ref.edges() == e0 + 5 + 4 + 4, $sformatf("%0d osc edges after the wake, %0d expected",
                                                         u_ref.edges() - e0, 13));
        check_result(3, e0 + 5, 4);
        check_result(4, e0 + 9, 4);
        check(res_hot[3] === 1'b0, "the first valid result after the wake clears hot");
        check_chop_run(e0 + 1, e0 + 13);
      end else check(1'b0, $sformatf("%0d results, 5 expected", res_val.size()));
      hold(50);
      sleep();
      end_case();

      // ------------------------------------------------------------ the period check
      // one period at the edge of its phase's window, inside and one cycle outside, longer and
      // shorter, in both chop phases, at N = 4 and 64
      for (int c = 0; c < 2; c++)
        for (int ph = 1; ph >= 0; ph--)
          for (int lg = 1; lg >= 0; lg--)
            for (int wi = 1; wi >= 0; wi--) begin
              side = lg ? "longer" : "shorter";
              at_w = wi ? "inside" : "outside";
              begin_case($sformatf("window_n%0d_phase%0d_%s_%s", c ? 64 : 4, ph, side, at_w));
              window_case(c ? 3'd4 : 3'd0, 1'(ph), 1'(lg), 1'(wi));
              end_case();
            end

      // R28: periods walking up in pairs (one period of each chop phase), each pair one cycle under
      // the window above the pair before, so that each period is within the window of the period
      // before it and of the one before in its phase; the third pair passes the window against
      // the references (256): the error code at the end of period 7
      begin_case("window_walk_under_each_step");
      set_periods(4 + 8 + 4, 256, 256);
      t = 256;
      ok = 1;
      for (int k = 5; k <= 12; k += 2) begin
        t = t + (t >> 5) - 1;
        set_period(k, t);
        set_period(k + 1, t);
      end
      for (int k = 5; k <= 12; k++) begin
        lo4 = int'(u_osc.per_ns[k - 2] / T_CLK);   // the period before it, and the one before that
        lo5 = int'(u_osc.per_ns[k - 3] / T_CLK);
        t = int'(u_osc.per_ns[k - 1] / T_CLK);
        if (t - lo4 > (lo4 >> 5) || t - lo5 > (lo5 >> 5)) ok = 0;
      end
      check(ok == 1 && int'(u_osc.per_ns[6] / T_CLK) > 256 + 8,
            "stimulus: each period within the window of the two before it, period 7 outside the reference's");
      $display("  %s: periods 5 to 10: %0.0f %0.0f %0.0f %0.0f %0.0f %0.0f cycles, references 256",
               case_name, u_osc.per_ns[4] / T_CLK, u_osc.per_ns[5] / T_CLK, u_osc.per_ns[6] / T_CLK,
               u_osc.per_ns[7] / T_CLK, u_osc.per_ns[8] / T_CLK, u_osc.per_ns[9] / T_CLK);
      trip = 16'd0;
      start(3'd1);
      wait_done(BOUND);
      check(count === 16'hFFFF, "count reads FFFF");
      check(u_ref.edges() == 8, $sformatf("the conversion ends at osc edge 8 (period 7 outside): %0d edges",
                                          u_ref.edges()));
      check(hot === 1'b1, "the error sets hot");
      hold(20);
      sleep();
      free_periods();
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
