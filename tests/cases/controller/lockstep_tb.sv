// The signed-off and the current controller side by side in modes 0 and 3, compared at every output change.
`timescale 1ns/1ps

module lockstep_tb;

  // CLOCK AND PINS
  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       ENABLE = 1'b0;
  logic       START = 1'b0;
  logic       COMP = 1'b0;
  logic [1:0] MODE = 2'd0;
  logic signed [7:0] TRIM = 8'sd0;

  always #5000 CLK = ~CLK;

  logic        old_en, old_int_rst, old_valid, old_busy, old_out_of_range;
  logic [5:0]  old_dv;
  logic [1:0]  old_vb, old_range;
  logic [7:0]  old_count;
  logic signed [11:0] old_reading;

  logic        new_en, new_en2, new_int_rst, new_valid, new_busy, new_out_of_range;
  logic [5:0]  new_dv;
  logic [1:0]  new_vb, new_range;
  logic [13:0] new_count;
  logic signed [11:0] new_reading;

  thermo_ctrl_first_order signed_off (
    .CLK, .RST_N, .ENABLE, .START, .COMP, .TRIM,
    .EN(old_en), .INT_RST(old_int_rst), .DV(old_dv), .VB(old_vb), .COUNT(old_count), .RANGE(old_range),
    .VALID(old_valid), .BUSY(old_busy), .OUT_OF_RANGE(old_out_of_range), .READING(old_reading)
  );

  thermo_ctrl current (
    .CLK, .RST_N, .ENABLE, .START, .MODE, .COMP, .TRIM,
    .EN(new_en), .EN2(new_en2), .INT_RST(new_int_rst), .DV(new_dv), .VB(new_vb), .COUNT(new_count),
    .RANGE(new_range), .VALID(new_valid), .BUSY(new_busy), .OUT_OF_RANGE(new_out_of_range), .READING(new_reading)
  );

  // COMPARISON
  logic [42:0] old_outputs, new_outputs;

  assign old_outputs = {old_en, 1'b0, old_int_rst, old_dv, old_vb, 6'd0, old_count, old_range, old_valid,
                        old_busy, old_out_of_range, old_reading};
  assign new_outputs = {new_en, new_en2, new_int_rst, new_dv, new_vb, new_count, new_range, new_valid,
                        new_busy, new_out_of_range, new_reading};

  int mismatches = 0;
  bit started = 1'b0;       // both start unknown until the first reset

  task automatic compare(input string when);
    if (started && old_outputs !== new_outputs) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch %s at %0d ns: signed off %b, current %b", when, $time, old_outputs, new_outputs);
    end
  endtask

  always @(old_outputs or new_outputs) #1 compare("after a change");
  always @(posedge CLK) #4000 compare("in the clock's high phase");
  always @(negedge CLK) #4000 compare("in the clock's low phase");

  // COVERAGE
  int readings = 0, conversions = 0, out_of_range = 0, mode_three = 0, enable_drops = 0, resets = 0;
  int mode_changes_while_busy = 0, ranges_seen[3] = '{0, 0, 0};

  always @(posedge old_valid) begin
    readings++;
    out_of_range += old_out_of_range;
    if (old_range < 3) ranges_seen[old_range]++;
  end
  always @(negedge old_int_rst) if (RST_N) conversions++;

  // STIMULUS
  // Each reading draws its share of ones, so that every sub-range, the window repeats and both
  // ends of the scale come up. Some readings lose ENABLE or RST_N part way, get a second START,
  // or see MODE move to a second-order value while BUSY.
  int ones_percent = 50;
  int shares[11] = '{1, 3, 10, 20, 25, 50, 75, 82, 90, 97, 99};

  always @(negedge CLK) COMP <= ($urandom % 100) < ones_percent;

  task automatic clocks(input int count);
    repeat (count) @(posedge CLK);
  endtask

  initial begin
    int choice, waited, seed;
    seed = `SEED;
    void'($urandom(seed));
    #1000 RST_N = 1'b0;
    started = 1'b1;
    #2000 RST_N = 1'b1;
    clocks(2);
    ENABLE <= 1'b1;
    clocks(2);

    repeat (`READINGS) begin
      ones_percent = shares[$urandom % 11];
      MODE <= ($urandom % 3 == 0) ? 2'd3 : 2'd0;
      TRIM <= 8'($urandom);
      clocks(1 + $urandom % 3);
      if (MODE == 2'd3) mode_three++;
      START <= 1'b1;
      clocks(1);
      START <= 1'b0;
      #10;
      choice = $urandom % 16;
      waited = 0;

      case (choice)
        0: begin
          clocks($urandom % 200);
          ENABLE <= 1'b0;
          enable_drops++;
          clocks(1 + $urandom % 3);
          ENABLE <= 1'b1;
        end
        1: begin
          #($urandom % 2000000);
          RST_N = 1'b0;
          resets++;
          #($urandom % 30000);
          RST_N = 1'b1;
        end
        2, 3: begin
          clocks(1 + $urandom % 150);
          MODE <= 2'd1 + 2'($urandom % 2);
          mode_changes_while_busy++;
          clocks(1 + $urandom % 40);
          MODE <= 2'd0;
        end
        4: begin
          clocks(1 + $urandom % 140);
          START <= 1'b1;
          clocks(1);
          START <= 1'b0;
        end
        default: ;
      endcase

      while (old_busy && waited < 1000) begin
        clocks(1);
        waited++;
      end
      clocks(1 + $urandom % 2);
    end

    $display("readings = %0d", readings);
    $display("conversions = %0d", conversions);
    $display("out_of_range = %0d", out_of_range);
    $display("ranges = %0d %0d %0d", ranges_seen[0], ranges_seen[1], ranges_seen[2]);
    $display("mode_three = %0d", mode_three);
    $display("mode_changes_while_busy = %0d", mode_changes_while_busy);
    $display("enable_drops = %0d", enable_drops);
    $display("resets = %0d", resets);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
