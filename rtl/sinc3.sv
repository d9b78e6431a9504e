// Sinc3 decimator for the modulator's bitstream, with a 24-bit signed output word.
module sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               fast,
  // Escaped, because bit is a SystemVerilog keyword and the port keeps the modulator's name
  input  logic               \bit ,
  output logic signed [23:0] data,
  output logic               valid
);

  localparam int WIDTH = 25;

  // MODE SYNCHRONISER
  // A change of the synchronised pin restarts the decimator and holds valid low for
  // three words, because those words carry a partial response.
  logic fast_meta, fast_sync, mode;
  logic restart;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fast_meta <= 1'b0;
      fast_sync <= 1'b0;
      mode      <= 1'b0;
    end else begin
      fast_meta <= fast;
      fast_sync <= fast_meta;
      mode      <= fast_sync;
    end

  assign restart = fast_sync != mode;

  // INTEGRATORS
  // Each stage adds the new value of the stage before it, so the word at a count
  // boundary covers every bit up to and including the one taken at that edge.
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] sum1, sum2, sum3;

  assign sum1 = integrator1 + {{(WIDTH-1){1'b0}}, \bit };
  assign sum2 = integrator2 + sum1;
  assign sum3 = integrator3 + sum2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else if (restart) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= sum1;
      integrator2 <= sum2;
      integrator3 <= sum3;
    end

  // DECIMATION COUNT
  logic [7:0] count;
  logic       word_end;

  assign word_end = mode ? (count[5:0] == 6'd63) : (count == 8'd255);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (restart || word_end)
      count <= '0;
    else
      count <= count + 8'd1;

  // COMBS
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = sum3  - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (restart) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (word_end) begin
      delay1 <= sum3;
      delay2 <= comb1;
      delay3 <= comb2;
    end

  // OUTPUT WORD
  // The sum runs from 0 to 2^24 inclusive, so the top code saturates to 2^23 - 1.
  logic [WIDTH-1:0] scaled;
  logic [WIDTH-1:0] offset;
  logic signed [23:0] word;

  assign scaled = mode ? {comb3[WIDTH-7:0], 6'd0} : comb3;
  assign offset = scaled - (WIDTH'(1) << 23);
  assign word   = scaled[24] ? 24'sh7fffff : offset[23:0];

  // VALID HOLD
  logic [1:0] hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data  <= '0;
      valid <= 1'b0;
      hold  <= 2'd3;
    end else if (restart) begin
      valid <= 1'b0;
      hold  <= 2'd3;
    end else if (word_end) begin
      data  <= word;
      valid <= hold == 2'd0;
      if (hold != 2'd0)
        hold <= hold - 2'd1;
    end else begin
      valid <= 1'b0;
    end

endmodule
