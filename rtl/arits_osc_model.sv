// ARITS oscillator: real-number model.
//
// Two ramps take turns. Ramp X (A or B) is released from its pedestal ped_X and charges C_X with
// a current that falls along the ramp, I(v) = I_X * (1 - fall_X * (v - ped_X)), I_X = ir_X * scale_i,
// until it reaches its comparator's trip point v_trip = veb + vos_X:
//
//   t_ramp_X = C_X / (I_X * fall_X) * ln(1 / (1 - fall_X * (v_trip - ped_X)))
//            = C_X * (v_trip - ped_X) / I_X                                     (fall_X = 0)
//
// The comparator and the latch then take td_X before the other ramp is released. Ramp A's release
// is osc's rising edge, ramp B's its falling edge, so the period is
//
//   P = t_ramp_a + td_a + t_ramp_b + td_b
//
// The core's op-amp is chopped: the controller toggles chop on every rising osc edge, so the
// periods alternate between two phases, starting with phase 1 at the first edge. I_X and veb take
// each phase's own value (ir_X_a, veb_v in phase 0; ir_X1_a, veb1_v in phase 1) for the whole
// period. The controller's toggle comes two or three clk cycles after the edge, and the core then
// settles; both shift charge between the two phases of a pair and cancel over an even count.
//
// run low holds both ramps and osc at 0 at once; t_start after run rises, ramp A is released.
// A ramp whose current falls to zero below its trip point never ends (osc stops).
//
// Parameters come only from a params file, in SI units: +arits_params=FILE, and +arits_case=NAME or
// the file's first data row. A harness may call load_params(file, case) between run pulses.
// Test hooks: scale_i scales both ramp currents (from the next release on); stuck holds osc at 0;
// per_ns sets whole periods: period k after run rises (from rising osc edge k to k + 1) lasts
// per_ns[k - 1] ns, high and low for half of it each; past the list the ramps run again.

`timescale 1ns / 1ps

module arits_osc_model (
    input  logic run,
    output logic osc
);

  localparam real NS_PER_S = 1.0e9;

  // Test hooks
  real scale_i = 1.0;
  bit  stuck = 1'b0;
  real per_ns[$];

  // Present condition (SI units)
  string case_name;
  real   veb, veb1;
  real   ir_a, ir_b, ir_a1, ir_b1;
  real   c_a, c_b;
  real   fall_a, fall_b;
  real   ped_a, ped_b;
  real   vos_a, vos_b;
  real   td_a, td_b;
  real   t_start;

  // Ramp time from release to trip (s); negative if the ramp never trips
  function automatic real ramp_time(real c, real i, real fall, real ped, real v_trip);
    real dv, drop;
    dv = v_trip - ped;
    if (dv <= 0.0) return 0.0;
    if (i <= 0.0) return -1.0;
    if (fall == 0.0) return c * dv / i;
    drop = fall * dv;
    if (drop >= 1.0) return -1.0;
    return c / (i * fall) * $ln(1.0 / (1.0 - drop));
  endfunction

  // Oscillator: edge times kept in real time, so delay rounding does not add up
  logic osc_q = 1'b0;
  bit   phase = 1'b0;
  real  t_edge;
  assign osc = osc_q & ~stuck;

  // A ramp released now: its time to the trip point, then td to the other ramp's release
  task automatic ramp(input real c, input real ir, input real fall, input real ped, input real v_th,
                      input real vos, input real td);
    real t_ramp;
    t_ramp = ramp_time(c, ir * scale_i, fall, ped, v_th + vos);
    if (t_ramp < 0.0) begin  // current gone below the trip point: osc stops until run falls
      wait (run !== 1'b1);
      disable cycle;
    end
    if (t_ramp + td <= 0.0) $fatal(1, "arits_osc_model: case %s: a half period of zero", case_name);
    t_edge = t_edge + (t_ramp + td) * NS_PER_S;
    #(t_edge - $realtime);
  endtask

  int k_rise;  // rising osc edges since run rose

  always begin : cycle
    osc_q = 1'b0;
    phase = 1'b0;
    k_rise = 0;
    wait (run === 1'b1);
    t_edge = $realtime + t_start * NS_PER_S;
    #(t_edge - $realtime);
    forever begin
      osc_q = 1'b1;  // ramp A released, chop toggled
      phase = ~phase;
      k_rise++;
      if (k_rise <= per_ns.size()) begin  // a period set by the harness
        t_edge = t_edge + per_ns[k_rise - 1] / 2.0;
        #(t_edge - $realtime);
        osc_q = 1'b0;
        t_edge = t_edge + per_ns[k_rise - 1] / 2.0;
        #(t_edge - $realtime);
      end else begin
        ramp(c_a, phase ? ir_a1 : ir_a, fall_a, ped_a, phase ? veb1 : veb, vos_a, td_a);
        osc_q = 1'b0;  // ramp B released
        ramp(c_b, phase ? ir_b1 : ir_b, fall_b, ped_b, phase ? veb1 : veb, vos_b, td_b);
      end
    end
  end

  always @(negedge run) disable cycle;

  // Params file reading
  typedef string words_t[$];

  function automatic bit blank(input byte ch);
    return ch == " " || ch == "\t" || ch == "\n" || ch == 8'h0d;
  endfunction

  function automatic words_t split(input string line);
    words_t words;
    int     start;
    start = 0;
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || blank(line[k])) begin
        if (k > start) words.push_back(line.substr(start, k - 1));
        start = k + 1;
      end
    end
    return words;
  endfunction

  // Whether a data line can be the named case's row (a quick test when case is the first column)
  function automatic bit may_be(input string line, input string name, input int at_case);
    if (name == "" || at_case != 0) return 1'b1;
    return line.len() > name.len() && line.substr(0, name.len() - 1) == name && blank(line[name.len()]);
  endfunction

  words_t header, row, words;  // of the file being read (a queue local to a task crashes Icarus 13)

  function automatic real column(input string name, input string file);
    real   value;
    string rest;
    foreach (header[k]) begin
      if (header[k] == name) begin
        if ($sscanf(row[k], "%f%s", value, rest) != 1)
          $fatal(1, "arits_osc_model: %s: case %s: %s is not a number: %s", file, case_name,
                 name, row[k]);
        return value;
      end
    end
    $fatal(1, "arits_osc_model: %s: no column %s", file, name);
    return 0.0;
  endfunction

  task automatic load_params(input string file, input string name);
    int    fd, at_case;
    string line;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "arits_osc_model: cannot open params file %s", file);
    header = {};
    row = {};
    at_case = -1;
    while (row.size() == 0 && $fgets(line, fd)) begin
      if (line.len() > 0 && line[0] == "#") continue;
      if (header.size() > 0 && !may_be(line, name, at_case)) continue;
      words = split(line);
      if (words.size() == 0) continue;
      if (header.size() == 0) begin
        header = words;
        foreach (header[k]) if (header[k] == "case") at_case = k;
        if (at_case < 0) $fatal(1, "arits_osc_model: %s: no column case", file);
      end else begin
        if (words.size() != header.size())
          $fatal(1, "arits_osc_model: %s: row of %0d fields under a header of %0d", file,
                 words.size(), header.size());
        if (name == "" || words[at_case] == name) row = words;
      end
    end
    $fclose(fd);
    if (header.size() == 0) $fatal(1, "arits_osc_model: %s: no header", file);
    if (row.size() == 0) $fatal(1, "arits_osc_model: %s: no case %s", file, name);

    case_name = row[at_case];
    veb     = column("veb_v", file);
    veb1    = column("veb1_v", file);
    ir_a    = column("ir_a_a", file);
    ir_b    = column("ir_b_a", file);
    ir_a1   = column("ir_a1_a", file);
    ir_b1   = column("ir_b1_a", file);
    c_a     = column("c_a_f", file);
    c_b     = column("c_b_f", file);
    fall_a  = column("fall_a_pv", file);
    fall_b  = column("fall_b_pv", file);
    ped_a   = column("ped_a_v", file);
    ped_b   = column("ped_b_v", file);
    vos_a   = column("vos_a_v", file);
    vos_b   = column("vos_b_v", file);
    td_a    = column("td_a_s", file);
    td_b    = column("td_b_s", file);
    t_start = column("t_start_s", file);
  endtask

  initial begin : from_plusargs
    string file, name;
    if (!$value$plusargs("arits_params=%s", file))
      $fatal(1, "arits_osc_model: no +arits_params=FILE");
    if (!$value$plusargs("arits_case=%s", name)) name = "";
    load_params(file, name);
  end

endmodule
