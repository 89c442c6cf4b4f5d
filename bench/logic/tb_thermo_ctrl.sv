// Self-checking testbench of the controller around a behavioural model of the modulator.
`timescale 1ns/1ps
`include "thermo_subranges.svh"
`include "frontend_fit.svh"

module tb_thermo_ctrl;

  // CLOCK AND PINS
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       ENABLE = 1'b0;
  logic       START = 1'b0;
  logic       COMP = 1'b0;
  logic       EN, INT_RST, VALID, BUSY, OUT_OF_RANGE;
  logic [5:0] DV;
  logic [1:0] VB, RANGE;
  logic [7:0] COUNT;
  logic signed [7:0]  TRIM = 8'sd0;
  logic signed [11:0] READING;

  always #5000 CLK = ~CLK;          // 100 kHz

  thermo_ctrl dut (.CLK, .RST_N, .ENABLE, .START, .COMP, .EN, .INT_RST, .DV, .VB, .COUNT, .RANGE, .VALID, .BUSY, .OUT_OF_RANGE, .TRIM, .READING);

  logic [22:0] outputs;
  assign outputs = {EN, INT_RST, DV, VB, COUNT, RANGE, VALID, BUSY, OUT_OF_RANGE};

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // MODULATOR MODEL
  // The integrator takes (a dV - b VBE) Cu/Cint in the clock-high phase and the comparator decides
  // at the falling edge, as the transistor circuit does.
  real temperature = 27.0;
  real integrator = 0.0;

  function automatic real delta_vbe(input real celsius);
    return `FIT_DV_27 + `FIT_DV_SLOPE * (celsius - 27.0);
  endfunction

  function automatic real vbe(input real celsius);
    return `FIT_VBE_27 + `FIT_VBE_SLOPE * (celsius - 27.0) + `FIT_VBE_CURVE * (celsius - 27.0) ** 2;
  endfunction

  function automatic int units(input logic [5:0] groups);
    return 16 * groups[5] + 8 * groups[4] + 8 * groups[3] + 4 * groups[2] + 2 * groups[1] + groups[0];
  endfunction

  always @(negedge CLK) begin
    if (!EN || INT_RST) integrator = 0.0;
    else integrator += (units(DV) * delta_vbe(temperature) - (2 * VB[1] + VB[0]) * vbe(temperature)) / 8.0
                       + `FIT_STEP;
    COMP <= EN && integrator > 0.0;
  end

  function automatic real mean_count(input int range, input real celsius);
    int a0, a1, b;
    case (range)
      0: begin a0 = `SUBRANGE_L_A0; a1 = `SUBRANGE_L_A1; b = `SUBRANGE_L_B; end
      2: begin a0 = `SUBRANGE_H_A0; a1 = `SUBRANGE_H_A1; b = `SUBRANGE_H_B; end
      default: begin a0 = `SUBRANGE_M_A0; a1 = `SUBRANGE_M_A1; b = `SUBRANGE_M_B; end
    endcase
    return 128.0 * (a0 * delta_vbe(celsius) - b * vbe(celsius) + 8.0 * `FIT_STEP) / ((a0 - a1) * delta_vbe(celsius));
  endfunction

  function automatic real decoded(input int range, input int count);
    case (range)
      0: return `SUBRANGE_L_C0 + `SUBRANGE_L_C1 * count + `SUBRANGE_L_C2 * count * count;
      2: return `SUBRANGE_H_C0 + `SUBRANGE_H_C1 * count + `SUBRANGE_H_C2 * count * count;
      default: return `SUBRANGE_M_C0 + `SUBRANGE_M_C1 * count + `SUBRANGE_M_C2 * count * count;
    endcase
  endfunction

  // MONITORS
  // Conversions are told apart by INT_RST, and each one's sub-range by its VBE units and a0.
  int ranges_run[$];
  int convert_cycles = 0;
  logic converting = 1'b0;

  always @(posedge CLK) begin
    #1;
    if (INT_RST || !ENABLE || !RST_N) begin
      // a conversion cut short by ENABLE or RST_N is not judged here
      converting = 1'b0;
    end else if (EN && (DV != 0 || VB != 0)) begin
      if (!converting) begin
        converting = 1'b1;
        convert_cycles = 0;
        if (units(DV) == `SUBRANGE_L_A0 && VB == `SUBRANGE_L_B) ranges_run.push_back(0);
        else if (units(DV) == `SUBRANGE_M_A0 && VB == `SUBRANGE_M_B) ranges_run.push_back(1);
        else if (units(DV) == `SUBRANGE_H_A0 && VB == `SUBRANGE_H_B) ranges_run.push_back(2);
        else begin
          ranges_run.push_back(3);
          fail($sformatf("conversion opened with %0d and %0d units", units(DV), VB));
        end
      end
      convert_cycles++;
    end else if (converting) begin
      converting = 1'b0;
      if (convert_cycles != 128) fail($sformatf("conversion of %0d cycles", convert_cycles));
    end
  end

  // DV and VB may move only with the rising clock edge (design review R2)
  always @(DV or VB) begin
    if (RST_N && $time % 10000 != 5000) fail($sformatf("DV or VB changed at %0t away from a rising edge", $time));
  end

  // the analog stays off while the controller waits
  always @(posedge CLK) begin
    #2;
    if (RST_N && !BUSY && (EN || INT_RST || DV != 0 || VB != 0)) fail("analog controls active while idle");
  end

  // SEQUENCES
  function automatic int range_of(input byte letter);
    return letter == "L" ? 0 : letter == "M" ? 1 : letter == "H" ? 2 : 3;
  endfunction

  // expected: the sub-ranges the reading should run, as letters ("MH")
  task automatic read_at(input real celsius, input string expected, input logic out_of_range_expected);
    int cycles_waited;
    temperature = celsius;
    ranges_run.delete();
    @(posedge CLK);
    START <= 1'b1;
    @(posedge CLK);
    START <= 1'b0;
    @(posedge CLK);
    if (!BUSY) fail("BUSY not set after START");
    if (VALID) fail("VALID still set after START");
    cycles_waited = 0;
    while (!VALID && cycles_waited < 1000) begin
      @(posedge CLK);
      cycles_waited++;
    end
    #100;
    if (!VALID) begin
      fail($sformatf("no reading at %0.1f C", celsius));
      return;
    end
    if (BUSY || EN) fail("BUSY or EN still set with VALID");
    if (ranges_run.size() != expected.len()) begin
      fail($sformatf("%0.1f C ran %0d conversions, expected %0d", celsius, ranges_run.size(), expected.len()));
    end else begin
      for (int k = 0; k < expected.len(); k++)
        if (ranges_run[k] != range_of(expected[k]))
          fail($sformatf("%0.1f C conversion %0d ran in range %0d, expected %s", celsius, k, ranges_run[k], expected));
    end
    if (RANGE != range_of(expected[expected.len() - 1]))
      fail($sformatf("%0.1f C reported range %0d, expected the last of %s", celsius, RANGE, expected));
    if (OUT_OF_RANGE !== out_of_range_expected) fail($sformatf("%0.1f C OUT_OF_RANGE %b", celsius, OUT_OF_RANGE));
    if (!out_of_range_expected && (COUNT < mean_count(RANGE, celsius) - 1.5 || COUNT > mean_count(RANGE, celsius) + 1.5))
      fail($sformatf("%0.1f C count %0d, model %0.2f", celsius, COUNT, mean_count(RANGE, celsius)));
    // READING is the decode in 1/16 C, rounded, plus TRIM
    if (READING < 16.0 * decoded(RANGE, COUNT) + TRIM - 0.51 || READING > 16.0 * decoded(RANGE, COUNT) + TRIM + 0.51)
      fail($sformatf("%0.1f C READING %0d for a decode of %0.3f C and TRIM %0d", celsius, READING,
                     decoded(RANGE, COUNT), TRIM));
    $display("%6.1f C: range %0d count %0d (model %0.2f), %0d conversions, READING %0d", celsius, RANGE, COUNT,
             mean_count(RANGE, celsius), ranges_run.size(), READING);
  endtask

  task automatic enable_again();
    @(posedge CLK);
    ENABLE <= 1'b0;
    repeat (2) @(posedge CLK);
    ENABLE <= 1'b1;
    repeat (2) @(posedge CLK);
  endtask

  initial begin
    // reset test: every output known while and after RST_N is low
    repeat (2) @(posedge CLK);
    #10;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_outputs++;
    RST_N <= 1'b1;
    @(posedge CLK);
    ENABLE <= 1'b1;
    repeat (2) @(posedge CLK);

    // first reading after ENABLE starts in M (design review R7)
    read_at(27.0, "M", 1'b0);
    read_at(20.0, "M", 1'b0);
    enable_again();
    read_at(-20.0, "ML", 1'b0);
    enable_again();
    read_at(60.0, "MH", 1'b0);
    // a later reading starts where the last one ended
    read_at(50.0, "H", 1'b0);

    // hysteresis around the M and H cores (design review R6)
    enable_again();
    read_at(30.0, "M", 1'b0);
    read_at(34.0, "M", 1'b0);
    read_at(34.0, "M", 1'b0);
    read_at(36.0, "M", 1'b0);
    read_at(36.0, "H", 1'b0);
    read_at(34.0, "H", 1'b0);
    read_at(32.0, "H", 1'b0);
    read_at(32.0, "M", 1'b0);

    // TRIM moves READING both ways
    TRIM = 8'sd37;
    read_at(30.0, "M", 1'b0);
    TRIM = -8'sd50;
    read_at(30.0, "M", 1'b0);
    TRIM = 8'sd0;

    // around the L and M cores
    read_at(7.0, "M", 1'b0);
    read_at(5.0, "M", 1'b0);
    read_at(5.0, "L", 1'b0);
    read_at(7.0, "L", 1'b0);
    read_at(9.0, "L", 1'b0);
    read_at(9.0, "M", 1'b0);

    // a jump across a whole sub-range repeats twice
    enable_again();
    read_at(27.0, "M", 1'b0);
    read_at(-10.0, "ML", 1'b0);
    read_at(55.0, "LMH", 1'b0);

    // beyond the ends
    read_at(72.0, "H", 1'b1);
    enable_again();
    read_at(-20.0, "ML", 1'b0);
    read_at(-32.0, "L", 1'b1);

    // START while busy is ignored
    enable_again();
    temperature = 27.0;
    ranges_run.delete();
    @(posedge CLK) START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    repeat (60) @(posedge CLK);
    START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    wait (VALID);
    repeat (3) @(posedge CLK);
    if (ranges_run.size() != 1 || BUSY) fail("START while busy restarted the reading");

    // ENABLE low in a conversion powers the analog down at once
    @(posedge CLK) START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    repeat (40) @(posedge CLK);
    ENABLE <= 1'b0;
    @(posedge CLK);
    #10;
    if (EN || BUSY || DV != 0 || VB != 0) fail("ENABLE low left the analog running");
    ENABLE <= 1'b1;
    repeat (2) @(posedge CLK);
    read_at(50.0, "MH", 1'b0);

    // RST_N in the middle of a reading clears everything
    @(posedge CLK) START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    repeat (20) @(posedge CLK);
    RST_N <= 1'b0;
    #10;
    if (EN || BUSY || VALID || COUNT != 0) fail("RST_N did not clear the controller");
    RST_N <= 1'b1;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
