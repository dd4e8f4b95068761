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

  localparam logic [2:0] S_ARM  = 3'b000;  // run = 0: sample navg, leave when presc reads 0
  localparam logic [2:0] S_WAIT = 3'b001;  // run = 1, wait for the first osc edge
  localparam logic [2:0] S_DISC = 3'b011;  // four discarded periods
  localparam logic [2:0] S_CNT  = 3'b010;  // N counted periods, again and again while cont
  localparam logic [2:0] S_DONE = 3'b110;  // result held, clocks off
  localparam logic [2:0] S_IDLE = 3'b100;  // parked (also 101, 111), clocks off

  localparam logic [2:0] PRESC_OFF = 3'd5; // after an error in continuous mode: run low 4 cycles

  // ---------------------------------------------------------------- clock gates
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic rst_n, rs1;           // synchronised release of en
  logic gate_f, gate_s, gate_p;
  logic ck_f, ck_s, ck_p;

  logic [2:0] presc;          // low count bits and prescaler
  logic       tick;           // prescaler carry: presc wraps on the next ck_f edge
  logic       osc_edge;       // a synchronised rising osc edge, seen on the next edge
  logic       drop;           // done low for one cycle: a new result replaced the last
  logic       fail;           // the conversion ends in an error on the next edge

  // ck_f also runs while the reset synchroniser is not settled: asleep until it reads 0, awake
  // until it reads 1. In silicon both last no longer than the clear and the release themselves,
  // as the clear holds every flop; in simulation, flops still unknown or in a state the clear
  // would not leave (en low from time zero with no edge, random power-up states) get clock edges,
  // so the clear acts on the level of en and the release always completes.
  assign gate_f = en ? (~state[2] | ~rst_n) : (rs1 | rst_n);
  assign gate_s = rst_n & ((~state[2] & (tick | osc_edge | (state == S_ARM))) | drop);
  // ck_p: the period stores, the result and hot, once an osc edge and at an error. It also runs
  // while hot_rst_n is low, so that its level sets hot in simulation with no edge of it.
  assign gate_p = ~hot_rst_n | (rst_n & ~state[2] & (osc_edge | fail));

  sky130_fd_sc_hd__dlclkp_1 u_cg_f (.CLK(clk), .GATE(gate_f), .GCLK(ck_f));
  sky130_fd_sc_hd__dlclkp_1 u_cg_s (.CLK(clk), .GATE(gate_s), .GCLK(ck_s));
  sky130_fd_sc_hd__dlclkp_1 u_cg_p (.CLK(clk), .GATE(gate_p), .GCLK(ck_p));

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

  // ---------------------------------------------------------------- decisions of this edge
  logic [2:0]  navg_q;
  logic [5:0]  ec;            // osc edges seen in the current phase
  logic [12:0] upper;         // count bits 15:3
  logic        err;           // the held result is an error
  logic        chop_q;
  logic        cont_q;        // cont, sampled on every ck_s edge
  logic        have;          // a result is held
  logic [10:0] lst;           // count bits 10:0 at the last osc edge
  logic [9:0]  ref0, ref1;    // each chop phase's reference period
  logic [15:0] res;           // the last valid result

  logic [5:0] nm1;            // N - 1
  always_comb
    case (navg_q)
      3'd0:    nm1 = 6'd3;
      3'd1:    nm1 = 6'd7;
      3'd2:    nm1 = 6'd15;
      3'd3:    nm1 = 6'd31;
      default: nm1 = 6'd63;
    endcase

  logic s_arm, s_wait, s_disc, s_cnt, timed;
  assign s_arm  = (state == S_ARM);
  assign s_wait = (state == S_WAIT);
  assign s_disc = (state == S_DISC);
  assign s_cnt  = (state == S_CNT);
  assign timed  = s_disc | s_cnt;                 // every period is judged

  // the osc edge that ends the discard (the fifth) or a conversion (N later): ec at its limit
  logic [5:0] lim;
  logic       at_lim, last_two;
  assign lim      = s_cnt ? nm1 : 6'd3;
  assign at_lim   = (ec == lim);
  assign last_two = (ec[5:1] == lim[5:1]);        // the last two periods: references

  // Period: count bits 10:0 now less those at the last osc edge (modulo 2048). The operand is
  // held at 0 except on an osc edge or a tick, so the subtractor and comparators do not toggle
  // on every clk edge.
  logic [10:0] c_now, per;
  assign c_now = (osc_edge | tick) ? {upper[7:0], presc} : 11'd0;
  assign per   = c_now - lst;

  // window: the reference of the period's own chop phase (chop_q before its toggle), +-1/32
  logic [9:0]  rsel;
  logic [10:0] hi;
  logic [9:0]  lo;
  assign rsel = chop_q ? ref1 : ref0;
  assign hi   = {1'b0, rsel} + {6'd0, rsel[9:5]};
  assign lo   = rsel - {5'd0, rsel[9:5]};

  logic short_p, long_p, outside, no_first, ovf;
  assign short_p  = osc_edge & timed & (per[10:6] == 5'd0);                  // under 64 cycles
  assign long_p   = (osc_edge | tick) & timed & per[10];                     // 1,024 or more
  assign outside  = osc_edge & s_cnt & ((per > hi) | (per < {1'b0, lo}));
  assign no_first = tick & ~osc_edge & s_wait & (upper == 13'd511);          // 4,096 cycles
  assign ovf      = tick & s_cnt & (&upper);
  assign fail     = short_p | long_p | outside | no_first | ovf;

  logic fin, start, go_on, go_off;
  assign fin    = fail | (osc_edge & s_cnt & at_lim);      // a result on the next edge
  assign start  = ~fail & osc_edge & timed & at_lim & (s_disc | cont_q); // counting (re)starts
  assign go_on  = start & s_cnt;                           // continuous: the next conversion
  assign go_off = fail & cont_q;                           // continuous: again from power-down

  // ---------------------------------------------------------------- ck_f: every clk edge
  // Reset to 0 on a start edge; every later edge, the stop edge included, adds one, so
  // {upper, presc} holds the number of clk edges from the start edge to the stop edge.
  always_ff @(posedge ck_f or negedge rst_n)
    if (!rst_n)      presc <= 3'd0;
    else if (start)  presc <= 3'd0;
    else if (go_off) presc <= PRESC_OFF;
    else             presc <= presc + 3'd1;

  // ---------------------------------------------------------------- ck_s: ticks and osc edges
  always_ff @(posedge ck_s or negedge rst_n)
    if (!rst_n) begin
      state  <= S_ARM;
      navg_q <= 3'd0;
      ec     <= 6'd0;
      upper  <= 13'd0;
      err    <= 1'b0;
      chop_q <= 1'b0;
      cont_q <= 1'b0;
      have   <= 1'b0;
      drop   <= 1'b0;
    end else begin
      cont_q <= cont;
      drop   <= fin & have;
      if (fin) begin
        have <= 1'b1;
        err  <= fail;
      end

      // the count runs from ARM on, so the last discarded periods can be measured
      if (s_arm || start)                  upper <= 13'd0;
      else if (tick && (s_wait || timed))  upper <= upper + 13'd1;

      case (state)
        S_ARM: begin
          navg_q <= navg;
          chop_q <= 1'b0;
          if (presc == 3'd0) state <= S_WAIT;
        end
        S_WAIT:
          if (fail) begin
            chop_q <= 1'b0; state <= go_off ? S_ARM : S_DONE;
          end else if (osc_edge) begin
            ec <= 6'd0; chop_q <= ~chop_q; state <= S_DISC;
          end
        S_DISC:
          if (fail) begin
            chop_q <= 1'b0; state <= go_off ? S_ARM : S_DONE;
          end else if (start) begin
            ec <= 6'd0; chop_q <= ~chop_q; state <= S_CNT;
          end else if (osc_edge) begin
            ec <= ec + 6'd1; chop_q <= ~chop_q;
          end
        S_CNT:
          if (fail) begin
            chop_q <= 1'b0; state <= go_off ? S_ARM : S_DONE;
          end else if (go_on) begin
            ec <= 6'd0; chop_q <= ~chop_q; navg_q <= navg;
          end else if (fin) begin
            chop_q <= 1'b0; state <= S_DONE;
          end else if (osc_edge) begin
            ec <= ec + 6'd1; chop_q <= ~chop_q;
          end
        S_DONE: begin
          chop_q <= 1'b0; state <= S_DONE;
        end
        default: begin
          chop_q <= 1'b0; state <= S_IDLE;
        end
      endcase
    end

  // ---------------------------------------------------------------- ck_p: osc edges and errors
  // The new count: {upper, presc} after this edge, held at 0 except on an osc edge
  logic [15:0] c_next, c_res;
  assign c_next = {upper + {12'd0, tick}, presc + 3'd1};
  assign c_res  = osc_edge ? c_next : 16'd0;

  always_ff @(posedge ck_p or negedge rst_n)
    if (!rst_n) begin
      lst  <= 11'd0;
      ref0 <= 10'd0;
      ref1 <= 10'd0;
      res  <= 16'd0;
    end else if (osc_edge) begin
      // after a start edge the count reads 0 one edge later, so the next period is c + 1
      lst <= start ? 11'h7FF : {upper[7:0], presc};
      if (timed && last_two) begin
        if (chop_q) ref1 <= per[9:0];
        else        ref0 <= per[9:0];
      end
      if (fin && !fail) res <= c_res;
    end

  // hot: set by an error or a count at or under trip, cleared by a count at or over trip + trip/64
  logic [16:0] release_at;
  logic        at_trip, cool;
  assign release_at = {1'b0, trip} + {7'd0, trip[15:6]};
  assign at_trip    = (c_res <= trip);
  assign cool       = ({1'b0, c_res} >= release_at);

  always_ff @(posedge ck_p or negedge hot_rst_n)
    if (!hot_rst_n)               hot <= 1'b1;
    else if (fin) begin
      if (fail || at_trip)        hot <= 1'b1;
      else if (cool)              hot <= 1'b0;
    end

  // ---------------------------------------------------------------- outputs
  // a parked state (random power-up) stops ck_s with chop_q and have as they were: chop, done
  // and count read 0 there too
  logic shown;
  assign shown = have & (~state[2] | (state == S_DONE));
  assign run   = ~state[2] & (state[1] | state[0]);
  assign done  = shown & ~drop;
  assign chop  = chop_q & ~state[2];
  assign count = shown ? (err ? 16'hFFFF : res) : 16'h0000;

endmodule
