`timescale 1ns / 1ps

// Data-weighted averaging of the four DAC elements. Each cycle the selects turn on as many
// elements as the thermometer code has ones, starting at the pointer and wrapping around, so
// every element is used equally often and its mismatch is shaped out of band. The selects are
// combinational in the code and the pointer, and the pointer advances by the same count on the
// rising edge of clk (ph1), after the DAC has taken the code.
module dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] therm,
  output logic [3:0] sel
);

  logic [1:0] ptr;
  logic [2:0] count;
  logic [3:0] units;
  logic [3:0] rotated;

  // Ones in the code
  assign count = {2'b00, therm[0]} + {2'b00, therm[1]} + {2'b00, therm[2]} + {2'b00, therm[3]};

  // Elements 0 to count-1 before rotation
  always_comb
    for (int k = 0; k < 4; k++)
      units[k] = count > k;

  // Rotate left by the pointer in two mux levels
  assign rotated = ptr[0] ? {units[2:0], units[3]} : units;
  assign sel     = ptr[1] ? {rotated[1:0], rotated[3:2]} : rotated;

  // Pointer wraps modulo 4 by the width of the sum
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ptr <= 2'd0;
    else
      ptr <= ptr + count[1:0];

endmodule
