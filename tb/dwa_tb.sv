`timescale 1ns / 1ps

// Self-checking testbench for dwa against a reference rotation
module dwa_tb;

  localparam int RANDOM_CYCLES = 5000;
  localparam time PERIOD = 50ns;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] therm = 4'b0000;
  logic [3:0] sel;

  int failures = 0;
  int reference_ptr = 0;
  int count_seen[5];
  int wraps = 0;

  dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel));

  // ph1 rises 1.5 ns into the cycle and the code changes at 26.5 ns, as in the loop
  always begin
    #1.5ns clk = 1'b1;
    #23.5ns clk = 1'b0;
    #25ns;
  end

  function automatic int ones(logic [3:0] code);
    return int'(code[0]) + int'(code[1]) + int'(code[2]) + int'(code[3]);
  endfunction

  function automatic logic [3:0] thermometer(int count);
    return 4'((1 << count) - 1);
  endfunction

  function automatic logic [3:0] expected_sel(int ptr, int count);
    logic [3:0] result = 4'b0000;
    for (int k = 0; k < count; k++)
      result[(ptr + k) % 4] = 1'b1;
    return result;
  endfunction

  // A bubbled code is rotated as it stands, so it still turns on as many elements as it has ones
  function automatic logic [3:0] rotated(logic [3:0] code, int ptr);
    logic [3:0] result;
    for (int k = 0; k < 4; k++)
      result[(ptr + k) % 4] = code[k];
    return result;
  endfunction

  // Apply one code half a cycle before the edge, check it, and advance the reference
  task automatic cycle(logic [3:0] code);
    int count = ones(code);
    logic [3:0] expected;
    expected = code == thermometer(count) ? expected_sel(reference_ptr, count)
                                          : rotated(code, reference_ptr);
    #26.5ns therm = code;
    #3ns;
    if (sel !== expected || ones(sel) != count) begin
      failures++;
      $display("therm %b ptr %0d: sel %b, expected %b", code, reference_ptr, sel, expected);
    end
    #20.5ns;
    count_seen[count]++;
    if (reference_ptr + count >= 4)
      wraps++;
    reference_ptr = (reference_ptr + count) % 4;
  endtask

  initial begin
    // Release reset after the first edge, as in the loop
    #30ns rst_n = 1'b1;
    #20ns;

    // Every code from every pointer
    for (int start = 0; start < 4; start++)
      for (int count = 0; count < 5; count++)
        cycle(thermometer(count));

    // Random thermometer codes
    for (int n = 0; n < RANDOM_CYCLES; n++)
      cycle(thermometer($urandom_range(4, 0)));

    // Bubbled codes advance the pointer by their ones, wherever they sit
    for (int code = 0; code < 16; code++)
      cycle(4'(code));

    // Asynchronous reset in mid-cycle returns the pointer to 0
    cycle(4'b0001);
    #10ns rst_n = 1'b0;
    therm = 4'b0000;
    #5ns rst_n = 1'b1;
    reference_ptr = 0;
    #35ns;
    cycle(4'b0011);

    for (int count = 0; count < 5; count++)
      if (count_seen[count] == 0) begin
        failures++;
        $display("count %0d never applied", count);
      end
    if (wraps == 0) begin
      failures++;
      $display("pointer never wrapped");
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
