`timescale 1ns / 1ps

// Data-weighted averaging of the four DAC elements. Each cycle the selects turn on as many
// elements as the thermometer code has ones, starting at the pointer and wrapping around, so
// every element is used equally often and its mismatch is shaped out of band. The pointer
// advances by the same count on the rising edge of clk (ph1), after the DAC has taken the code.
// It is also held one-hot in a register of its own, so that the code reaches the selects through
// a single AND-OR level rather than through a count and two mux levels.
module dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] therm,
  output logic [3:0] sel
);

  logic [1:0] ptr;
  logic [1:0] ptr_next;
  logic [3:0] hot;
  logic [2:0] count;

  // Ones in the code
  assign count = {2'b00, therm[0]} + {2'b00, therm[1]} + {2'b00, therm[2]} + {2'b00, therm[3]};

  // Code rotated left by the pointer; a valid thermometer code is the elements 0 to count-1
  always_comb
    for (int k = 0; k < 4; k++) begin
      sel[k] = 1'b0;
      for (int j = 0; j < 4; j++)
        sel[k] = sel[k] | (hot[j] & therm[(k - j + 4) % 4]);
    end

  // Pointer wraps modulo 4 by the width of the sum
  assign ptr_next = ptr + count[1:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ptr <= 2'd0;
      hot <= 4'b0001;
    end else begin
      ptr <= ptr_next;
      hot <= 4'b0001 << ptr_next;
    end

endmodule
