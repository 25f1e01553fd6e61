// Davlo sequencer for cosimulation

// The shim steps Icarus in units of the finest precision, and a design with no timescale
// runs in whole seconds, so that no event reaches ngspice. This file comes first, so the
// RTL compiled after it runs on the same timescale.
`timescale 1ns / 1ps

module tcam_seq_cosim (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [1:0]  OP,
  input  logic [15:0] DATA,
  input  logic [15:0] CARE,
  input  logic [3:0]  WORD,
  input  logic [15:0] MLSO,
  output logic        READY,
  output logic [15:0] MATCH,
  output logic        HIT,
  output logic [3:0]  ADDR,
  output logic [15:0] KEY,
  output logic [15:0] D1,
  output logic [15:0] D2,
  output logic [15:0] WL,
  output logic        WE,
  output logic        SE,
  output logic        MLP,
  output logic        MLC,
  output logic        LE
);

  // Each output lags the clock by the gate netlist's delay at tt, from the clock pin to the
  // output at half the supply, less the 116 ps that the bridges add. The input bridge sees the
  // clock at the first time step past its midpoint, about 20 ps late in the whole-macro decks,
  // and takes 1 ps, d_cosim adds 50 ps and the output bridge half of its 90 ps edge.
  localparam realtime BRIDGES = 116ps;

  logic        ready, hit, we, se, mlp, mlc, le;
  logic [15:0] match, key, d1, d2, wl;
  logic [3:0]  addr;

  tcam_seq sequencer (
    .CLK, .RST_N, .OP, .DATA, .CARE, .WORD, .MLSO,
    .READY(ready), .MATCH(match), .HIT(hit), .ADDR(addr), .KEY(key), .D1(d1), .D2(d2),
    .WL(wl), .WE(we), .SE(se), .MLP(mlp), .MLC(mlc), .LE(le)
  );

  // Start in P3 of an idle slot
  // The decks start in the last cycle of slot 0 with RST_N high, so no reset sets the
  // registers. They are held in that state for the first picosecond instead.
  initial begin
    force sequencer.phase        = 2'b10;
    force sequencer.READY        = 1'b1;
    force sequencer.SE           = 1'b0;
    force sequencer.WE           = 1'b0;
    force sequencer.invalidate   = 1'b0;
    force sequencer.KEY          = '0;
    force sequencer.cared        = '0;
    force sequencer.address      = '0;
    force sequencer.mlp_n        = 1'b0;
    force sequencer.MLC          = 1'b0;
    force sequencer.LE           = 1'b0;
    force sequencer.write_window = 1'b0;
    force sequencer.MATCH        = '0;
    #1ps;
    release sequencer.phase;
    release sequencer.READY;
    release sequencer.SE;
    release sequencer.WE;
    release sequencer.invalidate;
    release sequencer.KEY;
    release sequencer.cared;
    release sequencer.address;
    release sequencer.mlp_n;
    release sequencer.MLC;
    release sequencer.LE;
    release sequencer.write_window;
    release sequencer.MATCH;
  end

  // Delay the outputs
  assign #(200ps - BRIDGES) READY = ready;
  assign #(225ps - BRIDGES) MATCH = match;
  assign #(350ps - BRIDGES) HIT   = hit;
  assign #(625ps - BRIDGES) ADDR  = addr;
  assign #(220ps - BRIDGES) KEY   = key;
  assign #(460ps - BRIDGES) D1    = d1;
  assign #(460ps - BRIDGES) D2    = d2;
  assign #(355ps - BRIDGES) WL    = wl;
  assign #(185ps - BRIDGES) WE    = we;
  assign #(205ps - BRIDGES) SE    = se;
  assign #(200ps - BRIDGES) MLP   = mlp;
  assign #(175ps - BRIDGES) MLC   = mlc;
  assign #(175ps - BRIDGES) LE    = le;

endmodule
