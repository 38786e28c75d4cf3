`timescale 1ns / 1ps

// d_cosim maps the first SPICE node of a vector to its most significant bit
module dwa_cosim (
  input  logic [5:0] inputs,
  output logic [3:0] outputs
);

  dwa dwa (
    .clk  (inputs[5]),
    .rst_n(inputs[4]),
    .therm(inputs[3:0]),
    .sel  (outputs)
  );

endmodule
