// Bench of the co-simulation wrapper with the deck's reset, enable, start and clock.
`timescale 1ns/1ps

module start_tb;
  logic [6:0]  IN;
  logic [29:0] OUT;
  logic [11:0] READING;
  logic clk = 0, rst_n = 1, enable = 0, start = 0, comp = 0;

  cosim_top dut (.IN(IN), .OUT(OUT), .READING(READING));
  assign IN = {clk, rst_n, enable, start, comp, 2'd0};

  // DECK TIMING
  always #5000 clk = ~clk;
  initial begin
    #100 rst_n = 0;
    #1900 rst_n = 1;
    #1000 enable = 1;
    #9000 start = 1;
    #10000 start = 0;
  end

  // a fixed share of ones, drawn at each clock fall
  always @(negedge clk) comp = ($urandom % 100) < `ONES_PERCENT;

  // CONVERSIONS AND READING
  // INT_RST also falls from X at the reset, outside a reading
  always @(negedge OUT[27]) if (OUT[1]) #1 $display("convert %0d range %0d repeats %0d",
      $time / 1000, dut.controller.range_now, dut.controller.repeats);
  always @(posedge OUT[2]) begin
    $display("valid %0d range %0d", $time / 1000, OUT[4:3]);
    $finish;
  end
  initial #4000000 $finish;
endmodule
