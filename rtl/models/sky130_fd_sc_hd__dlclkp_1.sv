// Simulation model of the kit's latch-based clock gate sky130_fd_sc_hd__dlclkp_1
// (for Icarus only; synthesis keeps the kit cell from its Liberty).
// GATE is taken through a latch that is transparent while CLK is low, so GCLK = CLK & latched GATE
// has no glitch when GATE changes while CLK is high.

`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
  logic gate_l;
  always_latch
    if (!CLK) gate_l = GATE;
  assign GCLK = CLK & gate_l;
endmodule
