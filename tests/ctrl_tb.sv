// Self-checking bench of arits_ctrl around a simple oscillator stimulus.
// The oscillator is held low while run = 0 and starts with a rising edge t_first after run rises,
// then runs at period p_ns with 50 % duty. The reference count is the number of clk rising edges
// between the 5th and the (5 + N)th rising osc edge, taken from the edges themselves.
// Prints "failures = N" and "unknown_outputs = N"; exits with $fatal when a check fails.

`timescale 1ns / 1ps

module ctrl_tb;
  localparam real TCLK = 31.25;

  logic        clk = 1'b0, en, osc = 1'b0;   // en starts unknown, as at power-up
  logic [2:0]  navg = 3'd1;
  logic        run, done;
  logic [15:0] count;

  arits_ctrl dut (.clk, .en, .navg, .osc, .run, .count, .done);

  always #(TCLK / 2) clk = ~clk;

  // ---- oscillator stimulus
  real p_ns = 8000.0, t_first = 3000.0;
  bit  osc_on = 1'b1, osc_busy = 1'b0;
  always begin
    osc = 1'b0;
    osc_busy = 1'b0;
    wait (run === 1'b1);
    osc_busy = 1'b1;
    if (!osc_on) wait (run !== 1'b1);
    else begin
      #(t_first);
      while (run === 1'b1) begin
        osc = 1'b1; #(p_ns / 2.0);
        osc = 1'b0; #(p_ns / 2.0);
      end
    end
  end

  // ---- reference: clk rising edges between osc edges 5 and 5 + N
  int clk_edges = 0, osc_edges = 0, at5 = 0, at_stop = 0, n_ref = 8;
  always @(posedge clk) clk_edges++;
  always @(posedge osc) begin
    osc_edges++;
    if (osc_edges == 5) at5 = clk_edges;
    if (osc_edges == 5 + n_ref) at_stop = clk_edges;
  end

  int failures = 0, unknown = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s (count %h done %b run %b)", what, count, done, run);
    end
  endtask

  task automatic sleep_check();
    en = 1'b0;
    #(3 * TCLK);
    if ((^{run, done, count}) === 1'bx) begin
      unknown++;
      $display("unknown: run %b done %b count %h", run, done, count);
    end
    check(run === 1'b0 && done === 1'b0 && count === 16'h0, "en low holds outputs at 0");
    wait (osc_busy == 1'b0);
  endtask

  // one conversion; returns when done rises or after a bound of clk cycles
  task automatic convert(input logic [2:0] na, input real p, input bit on, input int bound);
    navg = na; p_ns = p; osc_on = on;
    n_ref = (na >= 3'd4) ? 64 : (4 << int'(na));
    osc_edges = 0; at5 = 0; at_stop = 0;
    #(7.3);                       // en off the clk edge
    en = 1'b1;
    repeat (6) @(posedge clk);
    check(run === 1'b1, "run rises after en");
    for (int i = 0; i < bound && done !== 1'b1; i++) @(posedge clk);
    #1;
    check(done === 1'b1, "done rises");
    check(run === 1'b0, "run falls with done");
    repeat (20) @(posedge clk);
    check(done === 1'b1, "done holds");
  endtask

  int exp_cnt;
  initial begin
    #1;
    sleep_check();

    // counted conversions at every navg; the period is off the clk grid
    for (int na = 0; na < 8; na++) begin
      convert(na[2:0], 3718.3 + 1001.7 * na, 1'b1, 600000);
      exp_cnt = at_stop - at5;
      $display("navg %0d: count %0d, reference %0d", na, count, exp_cnt);
      check(count === exp_cnt[15:0], $sformatf("navg %0d: count %0d, reference %0d", na, count, exp_cnt));
      sleep_check();
    end

    // slow-cold period, N = 8
    convert(3'd1, 16017.9, 1'b1, 600000);
    exp_cnt = at_stop - at5;
    check(count === exp_cnt[15:0], $sformatf("16 us: count %0d, reference %0d", count, exp_cnt));
    sleep_check();

    // errors: no first edge, period too short, period too long
    convert(3'd1, 8000.0, 1'b0, 6000);
    check(count === 16'hFFFF, "no osc edge reads FFFF");
    sleep_check();
    convert(3'd1, 1500.0, 1'b1, 60000);
    check(count === 16'hFFFF, "1.5 us period reads FFFF");
    sleep_check();
    convert(3'd1, 40000.0, 1'b1, 60000);
    check(count === 16'hFFFF, "40 us period reads FFFF");
    sleep_check();

    // en falls in the middle of a conversion
    navg = 3'd1; p_ns = 8000.0; osc_on = 1'b1;
    en = 1'b1;
    #(50000.0);
    check(run === 1'b1, "run during a conversion");
    sleep_check();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    if (failures != 0 || unknown != 0) $fatal(1, "ctrl_tb failed");
    $finish;
  end
endmodule
