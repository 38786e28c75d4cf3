`timescale 1ns / 1ps

// Reset testbench for dwa: no select may be unknown once reset is released
module dwa_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] therm = 4'bxxxx;
  logic [3:0] sel;

  logic released = 1'b0;
  int unknown_outputs = 0;

  dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel));

  always begin
    #1.5ns clk = 1'b1;
    #23.5ns clk = 1'b0;
    #25ns;
  end

  // Count unknown select bits at every change and at every sample
  task automatic check_sel;
    if (released)
      for (int i = 0; i < 4; i++)
        if (sel[i] === 1'bx || sel[i] === 1'bz)
          unknown_outputs++;
  endtask

  always @(sel) #0 check_sel();

  initial begin
    // The first ph1 edge comes before the first decision, so the code is still unknown there
    #26.5ns therm = 4'b0000;
    #3.5ns rst_n = 1'b1;
    released = 1'b1;
    check_sel();

    // Every code from every pointer value, sampled before and after each edge
    repeat (4)
      for (int code = 0; code < 16; code++) begin
        #20ns check_sel();
        #3ns check_sel();
        #23.5ns therm = 4'(code);
        #3.5ns check_sel();
      end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
