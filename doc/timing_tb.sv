// One reading of the controller, printed a line a clock edge for the datasheet's timing diagram.
`timescale 1ns/1ps
`include "thermo_subranges.svh"

module timing_tb;

  // CLOCK AND PINS
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       ENABLE = 1'b0;
  logic       START = 1'b0;
  logic       COMP = 1'b0;
  logic       EN, INT_RST, VALID, BUSY, OUT_OF_RANGE;
  logic [5:0] DV;
  logic [1:0] VB, RANGE;
  logic [13:0] COUNT;
  logic signed [11:0] READING;

  always #5000 CLK = ~CLK;          // 100 kHz, first rising edge at 5 us

  thermo_ctrl dut (.CLK, .RST_N, .ENABLE, .START, .MODE(2'd0), .COMP, .TRIM(8'sd0), .EN, .EN2(), .INT_RST,
                   .DV, .VB, .COUNT, .RANGE, .VALID, .BUSY, .OUT_OF_RANGE, .READING);

  // COMPARATOR
  // alternate decisions give a count of 64, inside M's core, so the reading does not repeat
  always @(negedge CLK) COMP <= EN && !COMP;

  // EDGE LOG
  int edge_index = 0;
  always @(posedge CLK) begin
    #1;
    $display("edge %0d rst_n %b enable %b start %b busy %b en %b int_rst %b valid %b count %0d",
             edge_index, RST_N, ENABLE, START, BUSY, EN, INT_RST, VALID, COUNT);
    edge_index++;
  end

  // STIMULUS
  initial begin
    #12000 RST_N = 1'b1;
    #10000 ENABLE = 1'b1;
    #20000 START = 1'b1;
    #10000 START = 1'b0;
    wait (VALID);
    repeat (4) @(posedge CLK);
    #2000 $display("done");
    $finish;
  end

endmodule
