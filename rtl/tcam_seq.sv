// Davlo sequencer

module tcam_seq (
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

  localparam logic [1:0] OP_SEARCH     = 2'b01;
  localparam logic [1:0] OP_WRITE      = 2'b10;
  localparam logic [1:0] OP_INVALIDATE = 2'b11;

  // Name the phases in Gray code
  localparam logic [1:0] P0 = 2'b00;
  localparam logic [1:0] P1 = 2'b01;
  localparam logic [1:0] P2 = 2'b11;
  localparam logic [1:0] P3 = 2'b10;

  logic [1:0]  phase;
  logic        invalidate;
  logic [15:0] cared;
  logic [3:0]  address;
  logic        mlp_n;
  logic        write_window;

  // Count the phases
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      phase <= P0;
    else
      unique case (phase)
        P0:      phase <= P1;
        P1:      phase <= P2;
        P2:      phase <= P3;
        default: phase <= P0;
      endcase

  // Flag the end of the slot
  // READY marks P3 from a flop of its own because it enables most of the registers.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      READY <= 1'b0;
    else
      READY <= phase == P2;

  // Register the command
  // SE and WE are the search and write flags themselves and stay high for the whole slot.
  // An invalidate is a write of the never-match state, so it raises WE too.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      SE         <= 1'b0;
      WE         <= 1'b0;
      invalidate <= 1'b0;
    end else if (READY) begin
      SE         <= OP == OP_SEARCH;
      WE         <= OP[1];
      invalidate <= OP == OP_INVALIDATE;
    end

  // Register the key and write data
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      KEY   <= '0;
      cared <= '0;
    end else if (READY && (OP == OP_SEARCH || OP == OP_WRITE)) begin
      KEY   <= DATA;
      cared <= CARE;
    end

  // Encode the write codes
  // D1 stores a 0, D2 a 1, neither an X and both the never-match state. The codes stay
  // low outside write slots, so they never follow the search key.
  assign D1 = {16{WE}} & ({16{invalidate}} | (cared & ~KEY));
  assign D2 = {16{WE}} & ({16{invalidate}} | (cared & KEY));

  // Register the word address
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      address <= '0;
    else if (READY && OP[1])
      address <= WORD;

  // Drive the phase lines
  // MLP is kept inverted because the only flop in use resets to 0 and MLP must park high.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      mlp_n        <= 1'b0;
      MLC          <= 1'b0;
      LE           <= 1'b0;
      write_window <= 1'b0;
    end else begin
      mlp_n        <= SE && !READY;
      MLC          <= SE && phase == P0;
      LE           <= SE && phase == P1;
      write_window <= WE && (phase == P0 || phase == P1);
    end

  assign MLP = !mlp_n;

  // Gate the word lines
  // Each line is gated in a cell of its own, so the address decode can only glitch behind
  // a low write window. The address register changes only while that window is low.
  for (genvar i = 0; i < 16; i++) begin : word_line
    tcam_seq_gate gate (
      .enable(write_window),
      .select(address == 4'(i)),
      .out   (WL[i])
    );
  end

  // Register the match
  // The latches are taken at the edge that ends the search slot, before a write or an
  // invalidate in the next slot can change the word. An invalid word never matches, so
  // no mask is needed.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      MATCH <= '0;
    else if (READY && SE)
      MATCH <= MLSO;

  // Encode the lowest match
  assign HIT = |MATCH;

  always_comb begin
    ADDR = '0;
    for (int i = 15; i >= 0; i--)
      if (MATCH[i])
        ADDR = 4'(i);
  end

endmodule

(* keep_hierarchy *)
module tcam_seq_gate (
  input  logic enable,
  input  logic select,
  output logic out
);

  assign out = enable & select;

endmodule
