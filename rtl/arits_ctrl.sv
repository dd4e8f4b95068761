// ARITS conversion controller

`timescale 1ns / 1ps

module arits_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic [2:0]  navg,
    input  logic        cont,
    input  logic [15:0] trip,
    input  logic        hot_rst_n,
    input  logic        osc,
    output logic        run,
    output logic        chop,
    output logic [15:0] count,
    output logic        done,
    output logic        hot
);

  localparam logic [2:0] S_ARM  = 3'b000;  // after reset: sample navg
  localparam logic [2:0] S_WAIT = 3'b001;  // run = 1, wait for the first osc edge
  localparam logic [2:0] S_DISC = 3'b011;  // four discarded periods
  localparam logic [2:0] S_CNT  = 3'b010;  // N counted periods
  localparam logic [2:0] S_DONE = 3'b110;  // result held, clocks off
  localparam logic [2:0] S_IDLE = 3'b100;  // parked (also 101, 111), clocks off

  // ---------------------------------------------------------------- clock gates
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic rst_n, rs1;     // synchronised release of en
  logic gate_f, gate_s; // clock-gate enables, latched while clk is low
  logic ck_f, ck_s;

  logic [2:0] presc;    // low count bits and prescaler
  logic       tick;     // prescaler carry: presc wraps on the next ck_f edge
  logic       osc_edge; // a synchronised rising osc edge, seen on the next edge

  // ck_f also runs while the reset synchroniser is not settled: asleep until it reads 0, awake
  // until it reads 1. In silicon both last no longer than the clear and the release themselves,
  // as the clear holds every flop; in simulation, flops still unknown or in a state the clear
  // would not leave (en low from time zero with no edge, random power-up states) get clock edges,
  // so the clear acts on the level of en and the release always completes.
  assign gate_f = en ? (~state[2] | ~rst_n) : (rs1 | rst_n);
  assign gate_s = rst_n & ~state[2] & (tick | osc_edge | (state == S_ARM));

  sky130_fd_sc_hd__dlclkp_1 u_cg_f (.CLK(clk), .GATE(gate_f), .GCLK(ck_f));
  sky130_fd_sc_hd__dlclkp_1 u_cg_s (.CLK(clk), .GATE(gate_s), .GCLK(ck_s));

  // ---------------------------------------------------------------- ck_f: every clk edge
  // sleep = ~en as an active-high clear, asynchronous, and also seen at every ck_f edge
  logic sleep;
  assign sleep = ~en;
  always_ff @(posedge ck_f or posedge sleep)
    if (sleep) {rst_n, rs1} <= 2'b00;
    else       {rst_n, rs1} <= {rs1, 1'b1};

  logic os1, os2, os3;
  always_ff @(posedge ck_f or negedge rst_n)
    if (!rst_n) {os3, os2, os1} <= 3'b000;
    else        {os3, os2, os1} <= {os2, os1, osc};

  assign osc_edge = os2 & ~os3;
  assign tick     = &presc;

  logic [5:0] ec;       // osc edges seen in the current phase
  logic [5:0] nm1;      // N - 1
  logic       start;    // the fifth osc edge: counting starts here
  logic       stop;     // the (5 + N)th osc edge: counting stops here
  assign start = osc_edge & (state == S_DISC) & (ec == 6'd3);
  assign stop  = osc_edge & (state == S_CNT) & (ec == nm1);

  // Reset to 0 on the start edge; every later edge, the stop edge included, adds one, so
  // {upper, presc} holds the number of clk edges from the start edge to the stop edge.
  always_ff @(posedge ck_f or negedge rst_n)
    if (!rst_n)     presc <= 3'd0;
    else if (start) presc <= 3'd0;
    else            presc <= presc + 3'd1;

  // ---------------------------------------------------------------- ck_s: ticks and osc edges
  logic [2:0]  navg_q;
  logic [8:0]  pc;      // prescaler ticks since the last osc edge (or since the start)
  logic [12:0] upper;   // count bits 15:3
  logic        err;
  logic        chop_q;

  always_comb
    case (navg_q)
      3'd0:    nm1 = 6'd3;
      3'd1:    nm1 = 6'd7;
      3'd2:    nm1 = 6'd15;
      3'd3:    nm1 = 6'd31;
      default: nm1 = 6'd63;
    endcase

  logic short_p, long_p, no_first, ovf;
  assign short_p  = osc_edge & ((state == S_DISC) | (state == S_CNT)) & (pc < 9'd8);
  assign long_p   = tick & ~osc_edge & ((state == S_DISC) | (state == S_CNT)) & (pc == 9'd127);
  assign no_first = tick & ~osc_edge & (state == S_WAIT) & (pc == 9'd511);
  assign ovf      = tick & (state == S_CNT) & (&upper);

  always_ff @(posedge ck_s or negedge rst_n)
    if (!rst_n) begin
      state  <= S_ARM;
      navg_q <= 3'd0;
      ec     <= 6'd0;
      pc     <= 9'd0;
      upper  <= 13'd0;
      err    <= 1'b0;
      chop_q <= 1'b0;
    end else begin
      // period counter: cleared on every osc edge, one step a tick
      if (osc_edge)  pc <= 9'd0;
      else if (tick) pc <= pc + 9'd1;

      if (start)                            upper <= 13'd0;
      else if (tick && (state == S_CNT))    upper <= upper + 13'd1;

      case (state)
        S_ARM: begin
          navg_q <= navg;
          pc     <= 9'd0;
          chop_q <= 1'b0;
          state  <= S_WAIT;
        end
        S_WAIT:
          if (no_first) begin
            err <= 1'b1; chop_q <= 1'b0; state <= S_DONE;
          end else if (osc_edge) begin
            ec <= 6'd0; chop_q <= ~chop_q; state <= S_DISC;
          end
        S_DISC:
          if (short_p || long_p) begin
            err <= 1'b1; chop_q <= 1'b0; state <= S_DONE;
          end else if (start) begin
            ec <= 6'd0; chop_q <= ~chop_q; state <= S_CNT;
          end else if (osc_edge) begin
            ec <= ec + 6'd1; chop_q <= ~chop_q;
          end
        S_CNT:
          if (short_p || long_p || ovf) begin
            err <= 1'b1; chop_q <= 1'b0; state <= S_DONE;
          end else if (stop) begin
            chop_q <= 1'b0; state <= S_DONE;
          end else if (osc_edge) begin
            ec <= ec + 6'd1; chop_q <= ~chop_q;
          end
        S_DONE:  begin
          chop_q <= 1'b0; state <= S_DONE;
        end
        default: begin
          chop_q <= 1'b0; state <= S_IDLE;
        end
      endcase
    end

  // ---------------------------------------------------------------- outputs
  assign run   = ~state[2] & (state[1] | state[0]);
  assign done  = (state == S_DONE);
  // a parked state (random power-up) stops ck_s with chop_q as it was: it reads 0 there too
  assign chop  = chop_q & ~state[2];
  assign count = done ? (err ? 16'hFFFF : {upper, presc}) : 16'h0000;

  // continuous mode and the thermal-shutdown flag: ports only so far, hot held low
  assign hot   = 1'b0;

endmodule
