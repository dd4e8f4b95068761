// ARITS model sweep: every case of a params file through the oscillator model.
//
// +arits_params=FILE   the params file (the model reads it too)
// +arits_edges=FILE    the edges file written: one line "case rising_edge_time_s" per rising osc
//                      edge, time from that case's run rise
//
// Each case in file order: run low, load the case, run high for EDGES rising edges or WINDOW_S,
// whichever comes first (a case that stops short is left for the reader to reject).

`timescale 1ns / 1ps

module model_sweep;

  localparam int  EDGES = 12;           // periods 6 to 9 settle the period, with margin
  localparam real WINDOW_S = 2.0e-3;    // longest wait a case: 12 periods of 32 us, start-up
  localparam real NS_PER_S = 1.0e9;

  logic run = 1'b0;
  logic osc;

  arits_osc_model model (.run(run), .osc(osc));

  string file, edges_file, line, names[$], words[$];
  int    fd, at_case;
  real   t_run;

  // Case names, in file order
  task automatic read_names;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_sweep: cannot open params file %s", file);
    at_case = -1;
    while ($fgets(line, fd)) begin
      if (line.len() > 0 && line[0] == "#") continue;
      words = model.split(line);
      if (words.size() == 0) continue;
      if (at_case < 0) begin
        foreach (words[k]) if (words[k] == "case") at_case = k;
        if (at_case < 0) $fatal(1, "model_sweep: %s: no column case", file);
      end else if (words.size() > at_case) begin
        names.push_back(words[at_case]);
      end
    end
    $fclose(fd);
    if (names.size() == 0) $fatal(1, "model_sweep: %s: no cases", file);
  endtask

  initial begin
    if (!$value$plusargs("arits_params=%s", file)) $fatal(1, "model_sweep: no +arits_params=FILE");
    if (!$value$plusargs("arits_edges=%s", edges_file)) $fatal(1, "model_sweep: no +arits_edges=FILE");
    #1;
    read_names();

    fd = $fopen(edges_file, "w");
    if (fd == 0) $fatal(1, "model_sweep: cannot write %s", edges_file);
    $fdisplay(fd, "# rising osc edges of arits_osc_model, written by benches/model_sweep.sv");
    $fdisplay(fd, "# params %s", file);
    $fdisplay(fd, "# case rising_edge_time_s (from the case's run rise)");

    foreach (names[n]) begin
      run = 1'b0;
      model.load_params(file, names[n]);
      #10;
      run = 1'b1;
      t_run = $realtime;
      fork
        repeat (EDGES) begin
          @(posedge osc);
          $fdisplay(fd, "%s %.12e", names[n], ($realtime - t_run) / NS_PER_S);
        end
        #(WINDOW_S * NS_PER_S);
      join_any
      disable fork;
    end

    $fclose(fd);
    $finish;
  end

endmodule
