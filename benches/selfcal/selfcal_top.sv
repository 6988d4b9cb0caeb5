`timescale 1ns/1ps
// trim_ctrl for d_cosim, with pin_code held at 0
// d_cosim takes one input and one output vector, and the deck lists each vector's nodes from the
// most significant bit, in the order of the concatenations below.
module selfcal_top (
  input  logic [3:0]  din,
  output logic [10:0] dout
);

  logic       clk, rst_n, cal_start, cmp;
  logic [5:0] code;
  logic       cmp_az, cmp_strobe, park, cal_busy, cal_done;

  assign {clk, rst_n, cal_start, cmp} = din;
  assign dout = {code, cal_busy, cmp_az, cmp_strobe, park, cal_done};

  trim_ctrl logic_under_test (
    .clk        (clk),
    .rst_n      (rst_n),
    .pin_code   (6'd0),
    .cal_start  (cal_start),
    .cmp        (cmp),
    .cmp_az     (cmp_az),
    .cmp_strobe (cmp_strobe),
    .code       (code),
    .park       (park),
    .cal_busy   (cal_busy),
    .cal_done   (cal_done)
  );

endmodule
