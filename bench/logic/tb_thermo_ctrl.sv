// Self-checking testbench of the controller around behavioural models of the first- and second-order modulators.
`timescale 1ns/1ps
`include "thermo_subranges.svh"
`include "frontend_fit.svh"

module tb_thermo_ctrl;

  // CLOCK AND PINS
  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       ENABLE = 1'b0;
  logic       START = 1'b0;
  logic       COMP = 1'b0;
  logic [1:0] MODE = 2'd0;
  logic       EN, EN2, INT_RST, VALID, BUSY, OUT_OF_RANGE;
  logic [5:0] DV;
  logic [1:0] VB, RANGE;
  logic [13:0] COUNT;
  logic signed [7:0]  TRIM = 8'sd0;
  logic signed [11:0] READING;

  always #5000 CLK = ~CLK;          // 100 kHz

  thermo_ctrl dut (.CLK, .RST_N, .ENABLE, .START, .MODE, .COMP, .EN, .EN2, .INT_RST, .DV, .VB, .COUNT, .RANGE, .VALID,
                   .BUSY, .OUT_OF_RANGE, .TRIM, .READING);

  logic [42:0] outputs;
  assign outputs = {EN, EN2, INT_RST, DV, VB, COUNT, RANGE, VALID, BUSY, OUT_OF_RANGE, READING};

  int failures = 0;
  int unknown_outputs = 0;

  // CASES
  string case_name = "";
  int    case_failures = 0;
  string missed = "";

  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("FAIL [%s] at %0d ns: %s", case_name, $time, what);
  endtask

  task automatic open_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic close_case();
    $display("case %s: %0d failures", case_name, case_failures);
    if (case_failures != 0) missed = {missed, " ", case_name};
  endtask


  // MODULATOR MODEL
  // The integrator takes (a dV - b VBE) Cu/Cint in the clock-high phase and the comparator decides
  // at the falling edge, as the transistor circuit does. With EN2 the second integrator gains half
  // of the first one's state after each decision, and the comparator adds half of the second state.
  real temperature = 27.0;
  real integrator = 0.0;
  real integrator2 = 0.0;

  // A fixed decision stream can take the comparator's place, from d_1 on after each INT_RST.
  bit  stream_on = 1'b0;
  bit  stream_loaded = 1'b0;
  bit  stream[128];
  int  stream_index = 0;
  int  stream_ones = 0;               // ones among the 128 decisions
  int  stream_r_fast = 0;             // R of the first 32
  int  stream_r_fine = 0;             // R of all 128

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
    logic one;
    if (!EN || INT_RST) integrator = 0.0;
    else integrator += (units(DV) * delta_vbe(temperature) - (2 * VB[1] + VB[0]) * vbe(temperature)) / 8.0
                       + `FIT_STEP;
    if (!EN2 || INT_RST) integrator2 = 0.0;
    one = integrator + (EN2 ? 0.5 * integrator2 : 0.0) > 0.0;
    if (EN2 && !INT_RST) integrator2 += 0.5 * integrator;
    if (!EN || INT_RST) stream_index = 0;
    else if (stream_on) begin
      one = stream[stream_index % 128];
      stream_index++;
    end
    COMP <= EN && one;
  end

  // MODES
  int mode_for_readings = 0;        // MODE that start_reading drives
  int reading_mode = 0;             // mode of the running reading, 3 taken as 0

  function automatic bit second_order(input int mode);
    return mode == 1 || mode == 2;
  endfunction

  function automatic int cycles_of(input int mode);
    return mode == 1 ? 32 : 128;
  endfunction

  task automatic use_mode(input int mode);
    mode_for_readings = mode;
  endtask

  function automatic real mean_count(input int range, input real celsius);
    int a0, a1, b;
    case (range)
      0: begin a0 = `SUBRANGE_L_A0; a1 = `SUBRANGE_L_A1; b = `SUBRANGE_L_B; end
      2: begin a0 = `SUBRANGE_H_A0; a1 = `SUBRANGE_H_A1; b = `SUBRANGE_H_B; end
      default: begin a0 = `SUBRANGE_M_A0; a1 = `SUBRANGE_M_A1; b = `SUBRANGE_M_B; end
    endcase
    return 128.0 * (a0 * delta_vbe(celsius) - b * vbe(celsius) + 8.0 * `FIT_STEP) / ((a0 - a1) * delta_vbe(celsius));
  endfunction

  // The decision of each cycle sets the packet of the next, so in this model R lies close to
  // N (N + 3) D / 2 rather than N (N + 1) D / 2. An ideal loop of this kind stays within 4.3 R units
  // of it for densities 0.05 to 0.95, and the bench allows 5.
  function automatic real mean_value(input int mode, input int range, input real celsius);
    real density;
    int  cycles;
    density = mean_count(range, celsius) / 128.0;
    cycles  = cycles_of(mode);
    return second_order(mode) ? density * cycles * (cycles + 3) / 2.0 : 128.0 * density;
  endfunction

  function automatic real model_margin(input int mode);
    return second_order(mode) ? 5.0 : 1.5;
  endfunction

  // REFERENCE RULES AND DECODE
  function automatic int window_low(input int mode);
    return mode == 1 ? `WINDOW_LOW_FAST : mode == 2 ? `WINDOW_LOW_FINE : `WINDOW_LOW;
  endfunction

  function automatic int window_high(input int mode);
    return mode == 1 ? `WINDOW_HIGH_FAST : mode == 2 ? `WINDOW_HIGH_FINE : `WINDOW_HIGH;
  endfunction

  function automatic int core_low(input int mode, input int range);
    case (mode)
      1: return range == 0 ? `SUBRANGE_L_CORE_LOW_FAST : range == 2 ? `SUBRANGE_H_CORE_LOW_FAST
                                                                      : `SUBRANGE_M_CORE_LOW_FAST;
      2: return range == 0 ? `SUBRANGE_L_CORE_LOW_FINE : range == 2 ? `SUBRANGE_H_CORE_LOW_FINE
                                                                      : `SUBRANGE_M_CORE_LOW_FINE;
      default: return range == 0 ? `SUBRANGE_L_CORE_LOW : range == 2 ? `SUBRANGE_H_CORE_LOW : `SUBRANGE_M_CORE_LOW;
    endcase
  endfunction

  function automatic int core_high(input int mode, input int range);
    case (mode)
      1: return range == 0 ? `SUBRANGE_L_CORE_HIGH_FAST : range == 2 ? `SUBRANGE_H_CORE_HIGH_FAST
                                                                       : `SUBRANGE_M_CORE_HIGH_FAST;
      2: return range == 0 ? `SUBRANGE_L_CORE_HIGH_FINE : range == 2 ? `SUBRANGE_H_CORE_HIGH_FINE
                                                                       : `SUBRANGE_M_CORE_HIGH_FINE;
      default: return range == 0 ? `SUBRANGE_L_CORE_HIGH : range == 2 ? `SUBRANGE_H_CORE_HIGH : `SUBRANGE_M_CORE_HIGH;
    endcase
  endfunction

  function automatic longint decode_constant(input int mode, input int range, input int index);
    case ({mode[1:0], range[1:0], index[1:0]})
      {2'd1, 2'd0, 2'd0}: return `SUBRANGE_L_K0_FAST;
      {2'd1, 2'd0, 2'd1}: return `SUBRANGE_L_K1_FAST;
      {2'd1, 2'd0, 2'd2}: return `SUBRANGE_L_K2_FAST;
      {2'd1, 2'd1, 2'd0}: return `SUBRANGE_M_K0_FAST;
      {2'd1, 2'd1, 2'd1}: return `SUBRANGE_M_K1_FAST;
      {2'd1, 2'd1, 2'd2}: return `SUBRANGE_M_K2_FAST;
      {2'd1, 2'd2, 2'd0}: return `SUBRANGE_H_K0_FAST;
      {2'd1, 2'd2, 2'd1}: return `SUBRANGE_H_K1_FAST;
      {2'd1, 2'd2, 2'd2}: return `SUBRANGE_H_K2_FAST;
      {2'd2, 2'd0, 2'd0}: return `SUBRANGE_L_K0_FINE;
      {2'd2, 2'd0, 2'd1}: return `SUBRANGE_L_K1_FINE;
      {2'd2, 2'd0, 2'd2}: return `SUBRANGE_L_K2_FINE;
      {2'd2, 2'd1, 2'd0}: return `SUBRANGE_M_K0_FINE;
      {2'd2, 2'd1, 2'd1}: return `SUBRANGE_M_K1_FINE;
      {2'd2, 2'd1, 2'd2}: return `SUBRANGE_M_K2_FINE;
      {2'd2, 2'd2, 2'd0}: return `SUBRANGE_H_K0_FINE;
      {2'd2, 2'd2, 2'd1}: return `SUBRANGE_H_K1_FINE;
      {2'd2, 2'd2, 2'd2}: return `SUBRANGE_H_K2_FINE;
      {2'd0, 2'd0, 2'd0}: return `SUBRANGE_L_K0;
      {2'd0, 2'd0, 2'd1}: return `SUBRANGE_L_K1;
      {2'd0, 2'd0, 2'd2}: return `SUBRANGE_L_K2;
      {2'd0, 2'd2, 2'd0}: return `SUBRANGE_H_K0;
      {2'd0, 2'd2, 2'd1}: return `SUBRANGE_H_K1;
      {2'd0, 2'd2, 2'd2}: return `SUBRANGE_H_K2;
      {2'd0, 2'd1, 2'd1}: return `SUBRANGE_M_K1;
      {2'd0, 2'd1, 2'd2}: return `SUBRANGE_M_K2;
      default:            return `SUBRANGE_M_K0;
    endcase
  endfunction

  // The temperature that the decode stands for: mode 0 from its polynomial in C, modes 1 and 2 from
  // their fixed-point constants taken as reals.
  function automatic real decoded(input int mode, input int range, input int value);
    longint k0, k1, k2;
    if (second_order(mode)) begin
      k0 = decode_constant(mode, range, 0);
      k1 = decode_constant(mode, range, 1);
      k2 = decode_constant(mode, range, 2);
      return (real'(k0) + real'(k1) * value + real'(k2) * value * value) / 2.0 ** 32 / 16.0;
    end
    case (range)
      0: return `SUBRANGE_L_C0 + `SUBRANGE_L_C1 * value + `SUBRANGE_L_C2 * value * value;
      2: return `SUBRANGE_H_C0 + `SUBRANGE_H_C1 * value + `SUBRANGE_H_C2 * value * value;
      default: return `SUBRANGE_M_C0 + `SUBRANGE_M_C1 * value + `SUBRANGE_M_C2 * value * value;
    endcase
  endfunction

  // READING in 1/16 C: round(k0 + COUNT (k1 + COUNT k2)) with 20 fraction bits in mode 0 and 32 in
  // modes 1 and 2, plus TRIM, held to 12 bits
  function automatic int expected_reading(input int mode, input int range, input int value, input int trim);
    longint k0, k1, k2, result;
    int     fraction;
    fraction = second_order(mode) ? 32 : 20;
    k0 = decode_constant(mode, range, 0);
    k1 = decode_constant(mode, range, 1);
    k2 = decode_constant(mode, range, 2);
    result = ((k0 + k1 * value + k2 * value * value + (64'sd1 <<< (fraction - 1))) >>> fraction) + trim;
    return result > 2047 ? 2047 : result < -2048 ? -2048 : int'(result);
  endfunction

  // MONITORS
  // Conversions are told apart by INT_RST, and each one's sub-range by its VBE units and a0. Each
  // keeps the count of ones in mode 0 and R in modes 1 and 2.
  int ranges_run[$];
  int counts_run[$];
  int convert_cycles = 0;
  int ones = 0;
  int weighted = 0;
  logic converting = 1'b0;

  always @(posedge CLK) begin
    #1;
    if (INT_RST || !ENABLE || !RST_N) begin
      // a conversion cut short by ENABLE or RST_N is not judged here
      converting = 1'b0;
    end else begin
      // COMP moves only at the falling edge, so it still holds the decision taken at this edge
      if (converting) begin
        ones += COMP;
        weighted += ones;
      end
      if (EN && (DV != 0 || VB != 0)) begin
        if (!converting) begin
          converting = 1'b1;
          convert_cycles = 0;
          ones = 0;
          weighted = 0;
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
        counts_run.push_back(second_order(reading_mode) ? weighted : ones);
        if (convert_cycles != cycles_of(reading_mode))
          fail($sformatf("conversion of %0d cycles in mode %0d", convert_cycles, reading_mode));
      end
    end
  end

  // The analog controls leave flip-flops, so they may move only with the rising clock edge (DV and
  // VB since design review R2).
  always @(DV or VB or EN or EN2 or INT_RST) begin
    if (RST_N && $time > 0 && $time % 10000 != 5000)
      fail($sformatf("an analog control changed at %0d ns, away from a rising edge", $time));
  end

  // the analog stays off while the controller waits, and no output is ever unknown
  always @(posedge CLK) begin
    #2;
    if (RST_N && !BUSY && (EN || EN2 || INT_RST || DV != 0 || VB != 0)) fail("analog controls active while idle");
    if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
  end

  // EN2 runs with EN through a second-order reading, and never in mode 0
  int en2_cycles[3] = '{0, 0, 0};

  always @(posedge CLK) begin
    #2;
    if (RST_N && BUSY) begin
      if (EN2 !== (EN && second_order(reading_mode)))
        fail($sformatf("EN2 %b with EN %b in mode %0d", EN2, EN, reading_mode));
      if (EN2) en2_cycles[reading_mode]++;
    end
  end

  // DECISION STREAM
  function automatic bit digits_only(input string text);
    if (text.len() == 0) return 1'b0;
    for (int k = 0; k < text.len(); k++)
      if (text[k] < "0" || text[k] > "9") return 1'b0;
    return 1'b1;
  endfunction

  // Lines "decisions" with d_1 to d_128, "ones_128" with their count of ones, and "r_32" and
  // "r_128" with R over the first 32 and all 128 of them.
  task automatic load_stream();
    string path, line, key, word, rest;
    int    file, fields, value;
    bit    have_decisions;
    bit    [2:0] have_counts;
    stream_loaded = 1'b0;
    have_decisions = 1'b0;
    have_counts = 3'b0;
    if (!$value$plusargs("decisions=%s", path)) begin
      fail("no decision stream given (+decisions=FILE)");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("decision stream %s can't be opened", path));
      return;
    end
    while ($fgets(line, file) != 0) begin
      key = "";
      word = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", key, word, rest);
      if (fields <= 0 || key.len() == 0) continue;
      if (fields != 2) begin
        fail($sformatf("garbled line in the decision stream: %s", line));
        continue;
      end
      if (key == "decisions") begin
        if (word.len() != 128) fail($sformatf("%0d decisions in the stream, expected 128", word.len()));
        else begin
          have_decisions = 1'b1;
          for (int k = 0; k < 128; k++) begin
            if (word[k] != "0" && word[k] != "1") begin
              fail($sformatf("decision %0d of the stream reads %s", k + 1, word.substr(k, k)));
              have_decisions = 1'b0;
            end
            stream[k] = word[k] == "1";
          end
        end
      end else if (key == "ones_128" || key == "r_32" || key == "r_128") begin
        if (!digits_only(word)) fail($sformatf("%s of the stream reads %s", key, word));
        else begin
          void'($sscanf(word, "%d", value));
          if (key == "ones_128") stream_ones = value;
          if (key == "r_32") stream_r_fast = value;
          if (key == "r_128") stream_r_fine = value;
          have_counts |= {key == "ones_128", key == "r_32", key == "r_128"};
        end
      end else begin
        fail($sformatf("unknown line in the decision stream: %s", line));
      end
    end
    $fclose(file);
    if (!have_decisions || have_counts != 3'b111) begin
      fail("the decision stream lacks its decisions or an expected count");
      return;
    end
    stream_loaded = 1'b1;
  endtask

  // SEQUENCES
  // The bench keeps its own copy of the sub-range rules: where the next reading starts, and
  // whether it is the first after wake-up.
  int  next_range = 1;
  bit  waking = 1'b1;
  int  guard_moves_up[3] = '{0, 0, 0};
  int  guard_moves_down[3] = '{0, 0, 0};
  int  first_conversion_repeats = 0;

  function automatic int range_of(input byte letter);
    return letter == "L" ? 0 : letter == "M" ? 1 : letter == "H" ? 2 : 3;
  endfunction

  task automatic wake_up();
    next_range = 1;
    waking = 1'b1;
  endtask

  task automatic start_reading(input real celsius);
    temperature = celsius;
    ranges_run.delete();
    counts_run.delete();
    @(posedge CLK);
    START <= 1'b1;
    MODE <= 2'(mode_for_readings);
    reading_mode = mode_for_readings == 3 ? 0 : mode_for_readings;
    @(posedge CLK);
    START <= 1'b0;
    @(posedge CLK);
    if (!BUSY) fail("BUSY not set after START");
    if (VALID) fail("VALID still set after START");
  endtask

  task automatic wait_valid(output bit done);
    int cycles_waited = 0;
    while (!VALID && cycles_waited < 1000) begin
      @(posedge CLK);
      cycles_waited++;
    end
    #100;
    done = VALID;
  endtask

  // Each conversion's sub-range is checked against the rules applied to the counts that the
  // conversions before it gave.
  task automatic check_rules(input real celsius);
    int  range = next_range;
    int  repeats = 0;
    bit  first_spent = 1'b0;
    int  count;
    bit  below_window, above_window, outside, off_scale, below_core, above_core, again;
    int  toward;
    if (ranges_run.size() != counts_run.size()) begin
      fail($sformatf("%0.1f C: %0d conversions opened, %0d closed", celsius, ranges_run.size(), counts_run.size()));
      return;
    end
    for (int k = 0; k < ranges_run.size(); k++) begin
      count = counts_run[k];
      if (ranges_run[k] != range) begin
        fail($sformatf("%0.1f C conversion %0d ran in range %0d, the rules give %0d", celsius, k, ranges_run[k], range));
        return;
      end
      below_window = count < window_low(reading_mode);
      above_window = count > window_high(reading_mode);
      outside      = below_window || above_window;
      off_scale    = (below_window && range == 0) || (above_window && range == 2);
      below_core   = count < core_low(reading_mode, range);
      above_core   = count > core_high(reading_mode, range);
      toward       = (below_window || below_core) ? range - 1 : range + 1;
      again = (outside && !off_scale && repeats < 2)
              || (!outside && waking && !first_spent && range == 1 && (below_core || above_core));
      if (again && k == ranges_run.size() - 1) begin
        fail($sformatf("%0.1f C count %0d in range %0d ended the reading, the rules repeat it", celsius, count, range));
        return;
      end
      if (!again && k != ranges_run.size() - 1) begin
        fail($sformatf("%0.1f C count %0d in range %0d was repeated, the rules end the reading", celsius, count, range));
        return;
      end
      if (again) begin
        if (!outside) begin
          first_spent = 1'b1;
          first_conversion_repeats++;
        end
        repeats++;
        range = toward;
      end
    end

    if (RANGE != range) fail($sformatf("%0.1f C reported range %0d, the rules give %0d", celsius, RANGE, range));
    if (COUNT != count)
      fail($sformatf("%0.1f C reported count %0d, the last conversion counted %0d", celsius, COUNT, count));
    if (OUT_OF_RANGE !== outside) fail($sformatf("%0.1f C OUT_OF_RANGE %b for count %0d", celsius, OUT_OF_RANGE, count));
    if (READING != expected_reading(reading_mode, range, count, TRIM))
      fail($sformatf("%0.1f C READING %0d, expected %0d for count %0d in mode %0d range %0d and TRIM %0d", celsius,
                     READING, expected_reading(reading_mode, range, count, TRIM), count, reading_mode, range, TRIM));
    // the fixed-point arithmetic against the decode taken in reals
    if (READING < 16.0 * decoded(reading_mode, range, count) + TRIM - 0.51
        || READING > 16.0 * decoded(reading_mode, range, count) + TRIM + 0.51)
      fail($sformatf("%0.1f C READING %0d for a decode of %0.3f C and TRIM %0d", celsius, READING,
                     decoded(reading_mode, range, count), TRIM));

    // a count inside a guard band moves the next reading
    if (!outside && below_core && range > 0) begin
      guard_moves_down[range]++;
      next_range = range - 1;
    end else if (!outside && above_core && range < 2) begin
      guard_moves_up[range]++;
      next_range = range + 1;
    end else begin
      next_range = range;
    end
    waking = 1'b0;
  endtask

  // expected: the sub-ranges the reading should run, as letters ("MH"), or "" to follow the rules only
  task automatic finish_reading(input real celsius, input string expected, input logic out_of_range_expected);
    bit done;
    wait_valid(done);
    if (!done) begin
      fail($sformatf("no reading at %0.1f C", celsius));
      return;
    end
    if (BUSY || EN || EN2) fail("BUSY, EN or EN2 still set with VALID");
    if (expected.len() != 0) begin
      if (ranges_run.size() != expected.len()) begin
        fail($sformatf("%0.1f C ran %0d conversions, expected %0d", celsius, ranges_run.size(), expected.len()));
      end else begin
        for (int k = 0; k < expected.len(); k++)
          if (ranges_run[k] != range_of(expected[k]))
            fail($sformatf("%0.1f C conversion %0d ran in range %0d, expected %s", celsius, k, ranges_run[k], expected));
      end
      if (OUT_OF_RANGE !== out_of_range_expected) fail($sformatf("%0.1f C OUT_OF_RANGE %b", celsius, OUT_OF_RANGE));
    end
    // the decision stream has no temperature to follow
    for (int k = 0; k < counts_run.size() && k < ranges_run.size() && !stream_on; k++)
      if (counts_run[k] >= window_low(reading_mode) && counts_run[k] <= window_high(reading_mode)
          && (counts_run[k] < mean_value(reading_mode, ranges_run[k], celsius) - model_margin(reading_mode)
              || counts_run[k] > mean_value(reading_mode, ranges_run[k], celsius) + model_margin(reading_mode)))
        fail($sformatf("%0.1f C count %0d in mode %0d range %0d, model %0.2f", celsius, counts_run[k], reading_mode,
                       ranges_run[k], mean_value(reading_mode, ranges_run[k], celsius)));
    check_rules(celsius);
    $display("%6.1f C: mode %0d range %0d count %0d (model %0.2f), %0d conversions, READING %0d", celsius, reading_mode,
             RANGE, COUNT, mean_value(reading_mode, RANGE, celsius), ranges_run.size(), READING);
  endtask

  task automatic wait_conversion_end();
    int cycles_waited = 0;
    while (EN && cycles_waited < 1000) begin
      @(posedge CLK);
      cycles_waited++;
    end
    if (EN) fail("conversion never ended");
  endtask

  task automatic read_at(input real celsius, input string expected, input logic out_of_range_expected);
    start_reading(celsius);
    finish_reading(celsius, expected, out_of_range_expected);
  endtask

  task automatic enable_again();
    @(posedge CLK);
    ENABLE <= 1'b0;
    repeat (2) @(posedge CLK);
    ENABLE <= 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
  endtask

  task automatic count_unknown();
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_outputs++;
  endtask

  // every output at its reset value, and none unknown
  task automatic check_cleared(input string when);
    if ({EN, EN2, INT_RST, DV, VB} !== 11'b0) fail({"analog controls active or unknown ", when});
    if ({BUSY, VALID, OUT_OF_RANGE} !== 3'b0)
      fail($sformatf("BUSY %b VALID %b OUT_OF_RANGE %b %s", BUSY, VALID, OUT_OF_RANGE, when));
    if (COUNT !== 14'd0 || RANGE !== 2'd1) fail($sformatf("COUNT %0d RANGE %0d %s", COUNT, RANGE, when));
    if (READING !== 12'(TRIM)) fail($sformatf("READING %0d with TRIM %0d %s", READING, TRIM, when));
  endtask

  // The decode never comes near the 12-bit limits with 128-cycle counts, so the saturation
  // steps force the decoded value inside the controller.
  logic signed [12:0] forced_core;

  task automatic saturation_step(input int core, input int trim, input int expected);
    forced_core = 13'(core);
    TRIM = 8'(trim);
    #10;
    if (READING != expected)
      fail($sformatf("decode %0d with TRIM %0d gave READING %0d, expected %0d", core, trim, READING, expected));
  endtask

  // Readings 1 C apart from -20 to 62 C and back. Every guard band must move the next reading
  // once each way, and the rules are checked on every conversion.
  task automatic temperature_ramp();
    enable_again();
    guard_moves_up = '{0, 0, 0};
    for (int celsius = -20; celsius <= 62; celsius++) read_at(real'(celsius), "", 1'b0);
    if (guard_moves_up[0] != 1 || guard_moves_up[1] != 1 || RANGE != 2)
      fail($sformatf("rising ramp moved L to M %0d and M to H %0d times, ended in %0d", guard_moves_up[0],
                     guard_moves_up[1], RANGE));
    guard_moves_down = '{0, 0, 0};
    for (int celsius = 62; celsius >= -20; celsius--) read_at(real'(celsius), "", 1'b0);
    if (guard_moves_down[2] != 1 || guard_moves_down[1] != 1 || RANGE != 0)
      fail($sformatf("falling ramp moved H to M %0d and M to L %0d times, ended in %0d", guard_moves_down[2],
                     guard_moves_down[1], RANGE));
  endtask

  // A temperature where M's count lies between its core and the window, below or above, by the
  // model. The first reading there is valid and still repeats in the neighbour.
  function automatic real beside_m_core(input int mode, input bit above);
    real low, high, found_low, found_high;
    low  = above ? core_high(mode, 1) + model_margin(mode) : window_low(mode) + model_margin(mode);
    high = above ? window_high(mode) - model_margin(mode) : core_low(mode, 1) - model_margin(mode);
    found_low = 1000.0;
    found_high = -1000.0;
    for (real celsius = -40.0; celsius <= 80.0; celsius += 0.125)
      if (mean_value(mode, 1, celsius) > low && mean_value(mode, 1, celsius) < high) begin
        if (celsius < found_low) found_low = celsius;
        found_high = celsius;
      end
    return (found_low + found_high) / 2.0;
  endfunction

  // the expected count of the stream in each mode
  function automatic int stream_count(input int mode);
    case (mode)
      1: return stream_r_fast;
      2: return stream_r_fine;
      default: return stream_ones;
    endcase
  endfunction

  // STIMULUS
  int  first_reading, first_count, repeats_before;
  real below_m, above_m;

  initial begin
    // RST_N falls before the first clock edge, so only the asynchronous reset can clear the outputs
    open_case("reset");
    #1000 RST_N = 1'b0;
    #10;
    count_unknown();
    check_cleared("before the first clock edge");
    repeat (2) @(posedge CLK);
    #10;
    count_unknown();
    check_cleared("while RST_N is low");
    RST_N <= 1'b1;
    @(posedge CLK);
    #10;
    count_unknown();
    check_cleared("after RST_N");
    ENABLE <= 1'b1;
    repeat (2) @(posedge CLK);
    close_case();

    // first reading after ENABLE starts in M (design review R7)
    open_case("wake_up_in_m");
    read_at(27.0, "M", 1'b0);
    read_at(20.0, "M", 1'b0);
    enable_again();
    read_at(-20.0, "ML", 1'b0);
    enable_again();
    read_at(60.0, "MH", 1'b0);
    read_at(50.0, "H", 1'b0);
    enable_again();
    read_at(36.0, "MH", 1'b0);
    enable_again();
    read_at(5.0, "ML", 1'b0);
    close_case();

    // hysteresis around the M and H cores (design review R6)
    open_case("guard_bands");
    enable_again();
    read_at(30.0, "M", 1'b0);
    read_at(34.0, "M", 1'b0);
    read_at(34.0, "M", 1'b0);
    read_at(36.0, "M", 1'b0);
    read_at(36.0, "H", 1'b0);
    read_at(34.0, "H", 1'b0);
    read_at(32.0, "H", 1'b0);
    read_at(32.0, "M", 1'b0);
    read_at(7.0, "M", 1'b0);
    read_at(5.0, "M", 1'b0);
    read_at(5.0, "L", 1'b0);
    read_at(7.0, "L", 1'b0);
    read_at(9.0, "L", 1'b0);
    read_at(9.0, "M", 1'b0);
    close_case();

    // a jump across a whole sub-range repeats twice
    open_case("window_repeats");
    enable_again();
    read_at(27.0, "M", 1'b0);
    read_at(-10.0, "ML", 1'b0);
    read_at(55.0, "LMH", 1'b0);
    read_at(-15.0, "HML", 1'b0);
    close_case();

    open_case("beyond_the_ends");
    enable_again();
    read_at(60.0, "MH", 1'b0);
    read_at(72.0, "H", 1'b1);
    enable_again();
    read_at(-20.0, "ML", 1'b0);
    read_at(-32.0, "L", 1'b1);
    close_case();

    // READING moves by exactly TRIM, and holds at its 12-bit limits
    open_case("trim_ends");
    enable_again();
    TRIM = 8'sd0;
    read_at(30.0, "M", 1'b0);
    first_reading = READING;
    TRIM = 8'sd127;
    read_at(30.0, "M", 1'b0);
    if (READING != first_reading + 127) fail($sformatf("TRIM 127 moved READING from %0d to %0d", first_reading, READING));
    TRIM = -8'sd128;
    read_at(30.0, "M", 1'b0);
    if (READING != first_reading - 128) fail($sformatf("TRIM -128 moved READING from %0d to %0d", first_reading, READING));
    read_at(-32.0, "ML", 1'b1);
    TRIM = 8'sd127;
    read_at(72.0, "LMH", 1'b1);
    force dut.reading_core = forced_core;
    saturation_step(1920, 127, 2047);
    saturation_step(1921, 127, 2047);
    saturation_step(2040, 127, 2047);
    saturation_step(2048, -1, 2047);
    saturation_step(2048, -128, 1920);
    saturation_step(-1920, -128, -2048);
    saturation_step(-1921, -128, -2048);
    saturation_step(-2040, -128, -2048);
    saturation_step(-2048, 127, -1921);
    saturation_step(100, 127, 227);
    saturation_step(-100, -128, -228);
    release dut.reading_core;
    TRIM = 8'sd0;
    read_at(60.0, "H", 1'b0);
    close_case();

    // START while BUSY is ignored, in wake-up, conversion and decode
    open_case("start_while_busy");
    enable_again();
    read_at(27.0, "M", 1'b0);
    start_reading(27.0);
    START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    repeat (60) @(posedge CLK);
    START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    wait_conversion_end();
    repeat (3) @(posedge CLK);
    START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    finish_reading(27.0, "M", 1'b0);
    repeat (20) begin
      @(posedge CLK);
      #10;
      if (BUSY || !VALID || ranges_run.size() != 1) begin
        fail("a START while BUSY started another reading");
        break;
      end
    end
    read_at(27.0, "M", 1'b0);
    close_case();

    // ENABLE low in a conversion powers the analog down at the next edge, publishes nothing, and
    // the next reading starts in M as after wake-up
    open_case("enable_dropped");
    enable_again();
    read_at(60.0, "MH", 1'b0);
    read_at(50.0, "H", 1'b0);
    first_reading = READING;
    start_reading(36.0);
    repeat (40) @(posedge CLK);
    if (!EN || VB != `SUBRANGE_H_B) fail("no conversion in H running when ENABLE falls");
    ENABLE <= 1'b0;
    @(posedge CLK);
    #10;
    if (EN || BUSY || INT_RST || DV != 0 || VB != 0) fail("ENABLE low left the analog running");
    if (VALID) fail("VALID set by a conversion cut short");
    if (RANGE != 2 || READING != first_reading) fail("a conversion cut short changed RANGE or READING");
    START <= 1'b1;
    @(posedge CLK) START <= 1'b0;
    repeat (4) @(posedge CLK);
    #10;
    if (EN || BUSY) fail("START with ENABLE low started a reading");
    ENABLE <= 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
    read_at(36.0, "MH", 1'b0);
    // and once more in the decode, after the conversion
    read_at(50.0, "H", 1'b0);
    start_reading(50.0);
    wait_conversion_end();
    repeat (4) @(posedge CLK);
    ENABLE <= 1'b0;
    repeat (3) @(posedge CLK);
    #10;
    if (VALID || BUSY) fail("ENABLE low in the decode still gave VALID or BUSY");
    ENABLE <= 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
    read_at(36.0, "MH", 1'b0);
    close_case();

    // RST_N in the middle of a conversion clears everything at once, between clock edges
    open_case("reset_mid_conversion");
    enable_again();
    read_at(60.0, "MH", 1'b0);
    read_at(50.0, "H", 1'b0);
    start_reading(36.0);
    repeat (20) @(posedge CLK);
    #3210;
    RST_N = 1'b0;
    #10;
    count_unknown();
    check_cleared("after RST_N in a conversion");
    repeat (2) @(posedge CLK);
    #10;
    check_cleared("while RST_N is held low");
    #3000;
    RST_N = 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
    #10;
    count_unknown();
    check_cleared("after RST_N rises");
    read_at(36.0, "MH", 1'b0);
    close_case();

    open_case("temperature_ramp");
    temperature_ramp();
    close_case();

    // MODES
    // MODE is taken with START, 3 reads as 0, and mode 3 gives exactly the reading of mode 0
    open_case("modes_between_readings");
    enable_again();
    use_mode(0);
    read_at(30.0, "M", 1'b0);
    first_reading = READING;
    first_count = COUNT;
    use_mode(1);
    read_at(30.0, "M", 1'b0);
    use_mode(2);
    read_at(30.0, "M", 1'b0);
    use_mode(3);
    read_at(30.0, "M", 1'b0);
    if (COUNT != first_count || READING != first_reading)
      fail($sformatf("MODE 3 read count %0d and %0d, MODE 0 %0d and %0d", COUNT, READING, first_count, first_reading));
    use_mode(1);
    read_at(30.0, "M", 1'b0);
    use_mode(0);
    read_at(30.0, "M", 1'b0);
    if (COUNT != first_count || READING != first_reading)
      fail($sformatf("MODE 0 after a fast reading read %0d and %0d, before %0d and %0d", COUNT, READING, first_count,
                     first_reading));
    // TRIM moves a fast reading by exactly its value too
    use_mode(1);
    read_at(30.0, "M", 1'b0);
    first_reading = READING;
    TRIM = 8'sd127;
    read_at(30.0, "M", 1'b0);
    if (READING != first_reading + 127) fail($sformatf("TRIM 127 moved a fast READING from %0d to %0d", first_reading, READING));
    TRIM = -8'sd128;
    read_at(30.0, "M", 1'b0);
    if (READING != first_reading - 128) fail($sformatf("TRIM -128 moved a fast READING from %0d to %0d", first_reading, READING));
    TRIM = 8'sd0;
    close_case();

    // MODE moving while BUSY changes nothing: the monitors check the cycles, EN2 and the decode of
    // the mode that START took
    open_case("mode_while_busy");
    enable_again();
    use_mode(1);
    read_at(27.0, "M", 1'b0);
    start_reading(27.0);
    MODE <= 2'd2;
    repeat (2) @(posedge CLK);
    MODE <= 2'd0;
    repeat (15) @(posedge CLK);
    MODE <= 2'd3;
    wait_conversion_end();
    repeat (3) @(posedge CLK);
    MODE <= 2'd2;
    finish_reading(27.0, "M", 1'b0);
    use_mode(0);
    start_reading(27.0);
    MODE <= 2'd1;
    repeat (50) @(posedge CLK);
    MODE <= 2'd2;
    wait_conversion_end();
    MODE <= 2'd1;
    finish_reading(27.0, "M", 1'b0);
    use_mode(2);
    start_reading(27.0);
    MODE <= 2'd1;
    repeat (60) @(posedge CLK);
    MODE <= 2'd0;
    finish_reading(27.0, "M", 1'b0);
    // ENABLE low takes EN2 down at the next edge
    use_mode(1);
    start_reading(27.0);
    repeat (10) @(posedge CLK);
    if (!EN2) fail("EN2 low in a fast conversion");
    ENABLE <= 1'b0;
    @(posedge CLK);
    #10;
    if (EN || EN2 || BUSY) fail("ENABLE low left EN, EN2 or BUSY set in a fast reading");
    ENABLE <= 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
    read_at(27.0, "M", 1'b0);
    // RST_N clears EN2 at once, between clock edges
    use_mode(2);
    start_reading(27.0);
    repeat (30) @(posedge CLK);
    #3210;
    RST_N = 1'b0;
    #10;
    count_unknown();
    check_cleared("after RST_N in a fine conversion");
    repeat (2) @(posedge CLK);
    #10;
    check_cleared("while RST_N is held low");
    #3000;
    RST_N = 1'b1;
    wake_up();
    repeat (2) @(posedge CLK);
    #10;
    count_unknown();
    check_cleared("after RST_N rises");
    read_at(27.0, "M", 1'b0);
    use_mode(0);
    close_case();

    // each mode's first reading after ENABLE runs in M and spends its repeat (design review R7)
    for (int mode = 1; mode <= 2; mode++) begin
      open_case(mode == 1 ? "first_reading_fast" : "first_reading_fine");
      use_mode(mode);
      enable_again();
      read_at(27.0, "M", 1'b0);
      read_at(20.0, "M", 1'b0);
      enable_again();
      read_at(-20.0, "ML", 1'b0);
      enable_again();
      read_at(60.0, "MH", 1'b0);
      read_at(50.0, "H", 1'b0);
      repeats_before = first_conversion_repeats;
      below_m = beside_m_core(mode, 1'b0);
      above_m = beside_m_core(mode, 1'b1);
      enable_again();
      read_at(below_m, "ML", 1'b0);
      read_at(below_m, "L", 1'b0);
      enable_again();
      read_at(above_m, "MH", 1'b0);
      read_at(above_m, "H", 1'b0);
      if (first_conversion_repeats != repeats_before + 2)
        fail($sformatf("%0d first-conversion repeats at %0.2f and %0.2f C, expected 2",
                       first_conversion_repeats - repeats_before, below_m, above_m));
      close_case();
    end
    use_mode(0);

    // the window and the ends of the scale in every mode
    for (int mode = 1; mode <= 2; mode++) begin
      open_case(mode == 1 ? "window_fast" : "window_fine");
      use_mode(mode);
      enable_again();
      read_at(27.0, "M", 1'b0);
      read_at(-10.0, "ML", 1'b0);
      read_at(55.0, "LMH", 1'b0);
      read_at(-15.0, "HML", 1'b0);
      enable_again();
      read_at(60.0, "MH", 1'b0);
      read_at(72.0, "H", 1'b1);
      enable_again();
      read_at(-20.0, "ML", 1'b0);
      read_at(-32.0, "L", 1'b1);
      close_case();
    end
    use_mode(0);

    // R of a fixed decision stream, worked out from its definition beside the stream
    open_case("decision_stream");
    load_stream();
    for (int mode = 0; mode <= 2 && stream_loaded; mode++) begin
      use_mode(mode);
      enable_again();
      stream_on = 1'b1;
      read_at(27.0, "M", 1'b0);
      stream_on = 1'b0;
      if (COUNT != stream_count(mode) || counts_run.size() != 1 || counts_run[0] != stream_count(mode))
        fail($sformatf("mode %0d counted %0d from the stream, expected %0d", mode, COUNT, stream_count(mode)));
    end
    use_mode(0);
    close_case();

    // guard bands of the second-order modes
    open_case("temperature_ramp_fast");
    use_mode(1);
    temperature_ramp();
    close_case();

    open_case("temperature_ramp_fine");
    use_mode(2);
    temperature_ramp();
    use_mode(0);
    close_case();

    open_case("en2_in_every_mode");
    if (en2_cycles[0] != 0 || en2_cycles[1] == 0 || en2_cycles[2] == 0)
      fail($sformatf("EN2 high for %0d, %0d and %0d cycles in modes 0, 1 and 2", en2_cycles[0], en2_cycles[1],
                     en2_cycles[2]));
    close_case();

    if (missed.len() == 0) missed = " none";
    $display("missed cases:%s", missed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
