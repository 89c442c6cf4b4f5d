// Controller as ngspice's d_cosim sees it: one input vector and one output vector.
`timescale 1ns/1ps

module cosim_top (
  input  logic [12:0] IN,       // CLK, RST_N, ENABLE, START, COMP, TRIM[7:0]
  output logic [34:0] OUT       // EN, INT_RST, DV[5:0], VB[1:0], COUNT[7:0], RANGE[1:0], VALID, BUSY, OUT_OF_RANGE, READING[11:0]
);

  thermo_ctrl controller (
    .CLK(IN[12]), .RST_N(IN[11]), .ENABLE(IN[10]), .START(IN[9]), .COMP(IN[8]), .TRIM(IN[7:0]),
    .EN(OUT[34]), .INT_RST(OUT[33]), .DV(OUT[32:27]), .VB(OUT[26:25]),
    .COUNT(OUT[24:17]), .RANGE(OUT[16:15]), .VALID(OUT[14]), .BUSY(OUT[13]), .OUT_OF_RANGE(OUT[12]),
    .READING(OUT[11:0])
  );

endmodule
