// Sequencer reset test

`timescale 1ns / 10ps

module tcam_seq_reset;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic [1:0]  OP = 'x;
  logic [15:0] DATA = 'x;
  logic [15:0] CARE = 'x;
  logic [3:0]  WORD = 'x;
  logic [15:0] MLSO = 'x;

  logic        READY, HIT, WE, SE, MLP, MLC, LE;
  logic [15:0] MATCH, KEY, D1, D2, WL;
  logic [3:0]  ADDR;

  int unknown_outputs = 0;
  int checks = 0;

  tcam_seq dut (.*);

  localparam int OUTPUT_BITS = 1 + 16 + 1 + 4 + 16 + 16 + 16 + 16 + 1 + 1 + 1 + 1 + 1;

  // Count the unknown output bits
  // Each bit is tested with a reduction XOR because $isunknown gives wrong answers in this Icarus.
  task automatic check(input string label);
    logic [OUTPUT_BITS-1:0] outputs;
    int unknown = 0;
    outputs = {READY, MATCH, HIT, ADDR, KEY, D1, D2, WL, WE, SE, MLP, MLC, LE};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (^outputs[i] === 1'bx)
        unknown++;
    checks++;
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("reset: %t, %s: %0d unknown output bits (READY %b MATCH %b HIT %b ADDR %b KEY %b D1 %b D2 %b WL %b WE %b SE %b MLP %b MLC %b LE %b)",
               $time, label, unknown, READY, MATCH, HIT, ADDR, KEY, D1, D2, WL, WE, SE, MLP, MLC, LE);
  endtask

  // Run one slot and check at every falling edge
  task automatic slot(input logic [1:0] op, input logic [15:0] data, input logic [15:0] care,
                      input logic [3:0] word, input logic [15:0] mlso, input string label);
    OP   = op;
    DATA = data;
    CARE = care;
    WORD = word;
    MLSO = mlso;
    repeat (4) begin
      #1.25 CLK = 1'b1;
      #1.25 CLK = 1'b0;
      check(label);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Reset with the clock stopped and the inputs unknown
    $display("reset: RST_N falls with the clock stopped and every input unknown");
    #10 RST_N = 1'b0;
    #1 check("in reset");
    #20 check("in reset, 20 ns later");

    // Release and run
    $display("reset: RST_N rises, then idle, write, search, invalidate and idle slots");
    OP = 2'b00;
    DATA = '0;
    CARE = '1;
    WORD = '0;
    MLSO = '0;
    #5 RST_N = 1'b1;
    #5 check("after release");
    slot(2'b00, 16'h0000, 16'hffff, 4'd0, 16'h0000, "first idle slot");
    slot(2'b10, 16'ha5c3, 16'hff0f, 4'd9, 16'h0000, "write registered");
    slot(2'b01, 16'h5a3c, 16'hffff, 4'd0, 16'h0000, "write");
    slot(2'b11, 16'h0000, 16'hffff, 4'd6, 16'h0220, "search");
    slot(2'b10, 16'h1234, 16'hffff, 4'd2, 16'h0220, "invalidate");

    // Reset again inside the write window
    $display("reset: RST_N falls in P1 of a write, then the inputs go unknown and the clock stops");
    #1.25 CLK = 1'b1;
    #1.25 CLK = 1'b0;
    #1.25 CLK = 1'b1;
    #0.5 RST_N = 1'b0;
    #0.1 check("reset in a write");
    #0.65 CLK = 1'b0;
    OP = 'x;
    DATA = 'x;
    CARE = 'x;
    WORD = 'x;
    MLSO = 'x;
    #10 check("reset in a write, inputs unknown");

    // Release and run again
    $display("reset: RST_N rises, then the word is written again and searched");
    OP = 2'b00;
    DATA = '0;
    CARE = '1;
    WORD = '0;
    MLSO = '0;
    #5 RST_N = 1'b1;
    #5 check("after the second release");
    slot(2'b10, 16'h1234, 16'hffff, 4'd2, 16'h0000, "rewrite registered");
    slot(2'b01, 16'h1234, 16'hffff, 4'd0, 16'h0000, "rewrite");
    slot(2'b00, 16'h0000, 16'hffff, 4'd0, 16'h0004, "search");
    slot(2'b00, 16'h0000, 16'hffff, 4'd0, 16'h0004, "idle");

    $display("reset: %0d checks, unknown_outputs %0d", checks, unknown_outputs);
    $display("reset: done");
    $finish;
  end

endmodule
