// Controller as ngspice's d_cosim sees it: one input vector, and READING behind the other outputs.
`timescale 1ns/1ps

module cosim_top (
  input  logic [6:0]  IN,       // CLK, RST_N, ENABLE, START, COMP, MODE[1:0]
  output logic [29:0] OUT,      // EN, EN2, INT_RST, DV[5:0], VB[1:0], COUNT[13:0], RANGE[1:0], VALID, BUSY, OUT_OF_RANGE
  output logic [11:0] READING   // d_cosim outputs 30 to 41
);

  // The Icarus shim holds each port in one 32-bit word, and a wider port hangs ngspice at the
  // first output change, so READING gets a port of its own. TRIM is tied to 0.
  thermo_ctrl controller (
    .CLK(IN[6]), .RST_N(IN[5]), .ENABLE(IN[4]), .START(IN[3]), .COMP(IN[2]), .MODE(IN[1:0]), .TRIM(8'sd0),
    .EN(OUT[29]), .EN2(OUT[28]), .INT_RST(OUT[27]), .DV(OUT[26:21]), .VB(OUT[20:19]),
    .COUNT(OUT[18:5]), .RANGE(OUT[4:3]), .VALID(OUT[2]), .BUSY(OUT[1]), .OUT_OF_RANGE(OUT[0]),
    .READING(READING)
  );

`ifdef START_RANGE
  // BENCH START IN L OR H
  // The reading starts as the repeat that follows an overloaded first conversion in M. Both
  // registers are deposited at the first clock fall of the wake-up, after START has cleared the
  // repeat count, and the controller's own logic runs from there.
  initial begin
    @(posedge OUT[1]);
    @(negedge IN[6]);
    force controller.range_now = 2'(`START_RANGE);
    force controller.repeats = 2'd1;
    #1;
    release controller.range_now;
    release controller.repeats;
  end
`endif

`ifdef SKIP_FROM
  // BENCH OVERLOAD CUT SHORT
  // Once an overload has railed the integrator, every decision of the conversion repeats the last.
  // After SKIP_FROM cycles of the first conversion the wrapper moves the cycle count on to SKIP_TO
  // and adds the skipped cycles' ones, each the last decision, so that the controller judges the
  // count of the whole conversion. Both registers are deposited at a clock fall, away from the
  // edges where the controller writes them.
  initial begin : skip
    logic [6:0] cycle_to;
    logic [7:0] ones_to;
    @(posedge OUT[27]);
    @(negedge OUT[27]);
    repeat (`SKIP_FROM) @(posedge IN[6]);
    @(negedge IN[6]);
    cycle_to = 7'(`SKIP_TO);
    ones_to  = controller.ones + (controller.decision ? 8'(`SKIP_TO - `SKIP_FROM) : 8'd0);
    force controller.cycle = cycle_to;
    force controller.ones = ones_to;
    #1;
    release controller.cycle;
    release controller.ones;
  end
`endif

endmodule
