// Sinc3 decimator driven from bitstream files and compared edge by edge with expected outputs.
`timescale 1ns / 1ps

module sinc3_tb;

  // Run settings, all from plusargs
  string first_path, second_path, expected_path;
  int    first_fast, toggle, cycles;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'b0;
  logic bit_in = 1'b0;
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

  // CLOCK
  // The period follows the mode pin, 512 kHz or 2.048 MHz.
  always #(fast ? 244.140625 : 976.5625) clk = ~clk;

  // BITSTREAM FILES
  int first_file, second_file;

  function automatic logic next_bit(int file, string path);
    int character;
    character = $fgetc(file);
    if (character != "0" && character != "1") begin
      $display("sinc3_tb: %s ends or holds a character other than 0 and 1", path);
      $fatal(1);
    end
    return character == "1";
  endfunction

  // Drive the inputs that edge n (from 1) samples
  task automatic drive(int n);
    if (n - 1 < toggle) begin
      fast   = first_fast[0];
      bit_in = next_bit(first_file, first_path);
    end else begin
      fast   = ~first_fast[0];
      bit_in = next_bit(second_file, second_path);
    end
  endtask

  // COMPARISON
  int expected_file;
  int checked = 0;
  int mismatches = 0;
  int valid_words = 0;

  initial begin
    int expected_valid, expected_data, fields;

    if (!$value$plusargs("first=%s", first_path) || !$value$plusargs("fast=%d", first_fast) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("expected=%s", expected_path)) begin
      $display("sinc3_tb: needs +first, +fast, +cycles and +expected");
      $fatal(1);
    end
    if (!$value$plusargs("toggle=%d", toggle)) toggle = cycles;
    if (toggle < cycles && !$value$plusargs("second=%s", second_path)) begin
      $display("sinc3_tb: a toggle needs +second");
      $fatal(1);
    end

    first_file = $fopen(first_path, "r");
    if (first_file == 0) begin
      $display("sinc3_tb: cannot open %s", first_path);
      $fatal(1);
    end
    if (toggle < cycles) begin
      second_file = $fopen(second_path, "r");
      if (second_file == 0) begin
        $display("sinc3_tb: cannot open %s", second_path);
        $fatal(1);
      end
    end
    expected_file = $fopen(expected_path, "r");
    if (expected_file == 0) begin
      $display("sinc3_tb: cannot open %s", expected_path);
      $fatal(1);
    end

    // Reset for four edges in the first mode, released between edges
    fast = first_fast[0];
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    drive(1);

    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk);
      @(negedge clk);

      fields = $fscanf(expected_file, "%d %d\n", expected_valid, expected_data);
      if (fields != 2) begin
        $display("sinc3_tb: %s ends or is garbled at edge %0d", expected_path, n);
        $fatal(1);
      end
      checked++;
      if (valid !== expected_valid[0]) begin
        mismatches++;
        if (mismatches <= 10)
          $display("edge %0d: valid %b, expected %0d", n, valid, expected_valid);
      end
      if (data !== 24'(expected_data)) begin
        mismatches++;
        if (mismatches <= 10)
          $display("edge %0d: data %0d, expected %0d", n, data, expected_data);
      end
      if (valid === 1'b1) valid_words++;

      if (n < cycles) drive(n + 1);
    end

    $display("checked = %0d", checked);
    $display("valid_words = %0d", valid_words);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
