`timescale 1ns/1ps
// Cycles from cal_start to cal_done with cmp held low, then high; the closed loop's transient
// is sized from the longer.
module selfcal_length;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        cmp = 1'b0;
  logic [10:0] dout;
  int          cycles, longest;

  selfcal_top dut (.din({clk, rst_n, cal_start, cmp}), .dout(dout));

  always #4 clk = ~clk;

  initial begin
    longest = 0;
    #40 rst_n = 1'b1;
    for (int level = 0; level < 2; level++) begin
      cmp = level[0];
      @(negedge clk) cal_start = 1'b1;
      cycles = 0;
      repeat (3) @(negedge clk);
      cal_start = 1'b0;
      cycles = 3;
      while (!dout[0] && cycles < 100000) begin
        @(negedge clk);
        cycles++;
      end
      if (!dout[0]) begin
        $display("selfcal_length: no cal_done within %0d cycles", cycles);
        $finish;
      end
      if (cycles > longest) longest = cycles;
      repeat (4) @(negedge clk);
    end
    $display("cal_cycles = %0d", longest);
    $finish;
  end

endmodule
