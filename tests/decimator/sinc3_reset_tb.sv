// Reset test of the sinc3 decimator: unknown output bits at every clk edge.
`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam int HELD_EDGES = 5;
  localparam int FIRST_RUN  = 1400;          // edges after the first release
  localparam int TOGGLE     = 700;           // edge of the mode change in the first run
  localparam int SECOND_RUN = 1200;          // edges after the second release

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'bx;
  logic bit_in = 1'bx;
  logic signed [23:0] data;
  logic valid;

  sinc3 dut (
    .clk   (clk),
    .rst_n (rst_n),
    .fast  (fast),
    .\bit  (bit_in),
    .data  (data),
    .valid (valid)
  );

  always #244.140625 clk = ~clk;

  // UNKNOWN COUNT
  int unknowns = 0;
  int edges = 0;
  int valid_words = 0;
  logic [31:0] lfsr = 32'h1;

  function automatic int unknown_bits(logic [24:0] value);
    int count = 0;
    for (int i = 0; i < 25; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // While reset is held, valid must read 0, so a 1 counts as well as an x
  always @(posedge clk) begin
    #1;
    edges++;
    if (!rst_n)
      unknowns += unknown_bits({1'b0, data}) + (valid !== 1'b0);
    else
      unknowns += unknown_bits({valid, data});
    if (valid === 1'b1) valid_words++;
  end

  // Inputs change between edges and follow a pseudo-random bitstream
  task automatic run(int count, int toggle_at);
    for (int n = 1; n <= count; n++) begin
      lfsr   = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      bit_in = lfsr[0];
      if (n == toggle_at) fast = ~fast;
      @(negedge clk);
    end
  endtask

  initial begin
    // Inputs unknown while reset is held, so reset alone must clear every state
    repeat (HELD_EDGES) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    fast  = 1'b0;
    run(FIRST_RUN, TOGGLE);

    // Second reset asserted between edges in fast mode, with the inputs unknown again
    #100;
    rst_n  = 1'b0;
    fast   = 1'bx;
    bit_in = 1'bx;
    #1;
    if (valid !== 1'b0) unknowns++;
    repeat (HELD_EDGES) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    fast  = 1'b1;
    run(SECOND_RUN, 0);

    $display("edges = %0d", edges);
    $display("valid_words = %0d", valid_words);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
