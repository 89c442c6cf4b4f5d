// The first-order controller as signed off, which the current one must follow exactly in modes 0 and 3.
`include "thermo_subranges.svh"

module thermo_ctrl_first_order (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       ENABLE,
  input  logic       START,
  input  logic       COMP,          // comparator decision, valid at the rising edge
  input  logic signed [7:0] TRIM,    // 1/16 C, added to the reading
  output logic       EN,            // analog enable
  output logic       INT_RST,       // integrator reset
  output logic [5:0] DV,            // delta-VBE groups of 1, 2, 4, 8, 8 and 16 units
  output logic [1:0] VB,            // VBE groups of 1 and 2 units
  output logic [7:0] COUNT,
  output logic [1:0] RANGE,         // 0 = L, 1 = M, 2 = H
  output logic       VALID,
  output logic       BUSY,
  output logic       OUT_OF_RANGE,
  output logic signed [11:0] READING // 1/16 C
);

  // STATES
  typedef enum logic [2:0] {
    OFF     = 3'd0,
    IDLE    = 3'd1,
    WAKE    = 3'd2,
    RESET   = 3'd3,
    CONVERT = 3'd4,
    JUDGE   = 3'd5,
    DECODE  = 3'd6,
    READY   = 3'd7
  } state_t;

  localparam logic [1:0] RANGE_L = 2'd0;
  localparam logic [1:0] RANGE_M = 2'd1;
  localparam logic [1:0] RANGE_H = 2'd2;

  state_t     state;
  logic [6:0] cycle;          // cycles of the current state
  logic [7:0] ones;           // decisions counted in this conversion
  logic       decision;       // last registered decision
  logic [1:0] range_now;      // sub-range of the running conversion
  logic [1:0] repeats;        // repeats within this reading
  logic       first;          // first reading after ENABLE or reset
  logic       first_repeat;   // the first-conversion repeat has been spent

  // UNIT COUNTS OF THE SUB-RANGE
  function automatic logic [5:0] units_after(input logic [1:0] range, input logic one);
    case (range)
      RANGE_L: units_after = one ? `SUBRANGE_L_A1 : `SUBRANGE_L_A0;
      RANGE_H: units_after = one ? `SUBRANGE_H_A1 : `SUBRANGE_H_A0;
      default: units_after = one ? `SUBRANGE_M_A1 : `SUBRANGE_M_A0;
    endcase
  endfunction

  function automatic logic [1:0] vbe_units(input logic [1:0] range);
    case (range)
      RANGE_L: vbe_units = `SUBRANGE_L_B;
      RANGE_H: vbe_units = `SUBRANGE_H_B;
      default: vbe_units = `SUBRANGE_M_B;
    endcase
  endfunction

  // Group 8 appears twice, so a unit count maps to the six groups here.
  function automatic logic [5:0] groups(input logic [5:0] units);
    logic       sixteen, first_eight, second_eight;
    logic [5:0] rest;
    sixteen      = units >= 6'd16;
    rest         = sixteen ? units - 6'd16 : units;
    first_eight  = rest >= 6'd8;
    rest         = first_eight ? rest - 6'd8 : rest;
    second_eight = rest >= 6'd8;
    rest         = second_eight ? rest - 6'd8 : rest;
    groups       = {sixteen, first_eight, second_eight, rest[2], rest[1], rest[0]};
  endfunction

  function automatic logic [7:0] core_low(input logic [1:0] range);
    case (range)
      RANGE_L: core_low = `SUBRANGE_L_CORE_LOW;
      RANGE_H: core_low = `SUBRANGE_H_CORE_LOW;
      default: core_low = `SUBRANGE_M_CORE_LOW;
    endcase
  endfunction

  function automatic logic [7:0] core_high(input logic [1:0] range);
    case (range)
      RANGE_L: core_high = `SUBRANGE_L_CORE_HIGH;
      RANGE_H: core_high = `SUBRANGE_H_CORE_HIGH;
      default: core_high = `SUBRANGE_M_CORE_HIGH;
    endcase
  endfunction

  // DECODE CONSTANTS
  // T = k0 + N (k1 + N k2) in 1/16 C with 20 fraction bits
  function automatic logic signed [31:0] decode_constant(input logic [1:0] range, input logic [1:0] index);
    case ({range, index})
      {RANGE_L, 2'd0}: decode_constant = `SUBRANGE_L_K0;
      {RANGE_L, 2'd1}: decode_constant = 32'(`SUBRANGE_L_K1);
      {RANGE_L, 2'd2}: decode_constant = 32'(`SUBRANGE_L_K2);
      {RANGE_H, 2'd0}: decode_constant = `SUBRANGE_H_K0;
      {RANGE_H, 2'd1}: decode_constant = 32'(`SUBRANGE_H_K1);
      {RANGE_H, 2'd2}: decode_constant = 32'(`SUBRANGE_H_K2);
      {RANGE_M, 2'd1}: decode_constant = 32'(`SUBRANGE_M_K1);
      {RANGE_M, 2'd2}: decode_constant = 32'(`SUBRANGE_M_K2);
      default:         decode_constant = `SUBRANGE_M_K0;
    endcase
  endfunction

  // One shift-and-add a cycle: eight cycles for k1 + N k2, eight more for k0 + N (k1 + N k2).
  logic signed [31:0] product, multiplicand, sum;
  logic        [3:0]  step;
  logic signed [12:0] reading_core;   // one bit above READING, so that a rounded 2048 is kept

  assign sum = product + (COUNT[step[2:0]] ? multiplicand <<< step[2:0] : 32'sd0);

  // JUDGEMENT OF A FINISHED CONVERSION
  logic below_window, above_window, below_core, above_core;
  logic at_bottom, at_top;

  assign below_window = ones < `WINDOW_LOW;
  assign above_window = ones > `WINDOW_HIGH;
  assign below_core   = ones < core_low(range_now);
  assign above_core   = ones > core_high(range_now);
  assign at_bottom    = range_now == RANGE_L;
  assign at_top       = range_now == RANGE_H;

  logic outside_window, off_scale, window_repeat, first_conversion_repeat;

  assign outside_window = below_window || above_window;
  assign off_scale      = (below_window && at_bottom) || (above_window && at_top);
  assign window_repeat  = outside_window && !off_scale && repeats < 2'd2;
  assign first_conversion_repeat = !outside_window && first && !first_repeat
                                   && range_now == RANGE_M && (below_core || above_core);

  logic [1:0] toward;
  assign toward = (below_window || below_core) ? range_now - 2'd1 : range_now + 2'd1;

  // STATE MACHINE
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state        <= OFF;
      cycle        <= 7'd0;
      ones         <= 8'd0;
      decision     <= 1'b0;
      range_now    <= RANGE_M;
      repeats      <= 2'd0;
      first        <= 1'b1;
      first_repeat <= 1'b0;
      COUNT        <= 8'd0;
      RANGE        <= RANGE_M;
      VALID        <= 1'b0;
      OUT_OF_RANGE <= 1'b0;
      product      <= 32'sd0;
      multiplicand <= 32'sd0;
      step         <= 4'd0;
      reading_core <= 13'sd0;
    end else if (!ENABLE) begin
      state        <= OFF;
      cycle        <= 7'd0;
      range_now    <= RANGE_M;
      first        <= 1'b1;
      first_repeat <= 1'b0;
      repeats      <= 2'd0;
    end else begin
      case (state)
        OFF: state <= IDLE;

        IDLE: if (START) begin
          state        <= WAKE;
          cycle        <= 7'd0;
          repeats      <= 2'd0;
          first_repeat <= 1'b0;
          VALID        <= 1'b0;
          OUT_OF_RANGE <= 1'b0;
        end

        WAKE: begin
          cycle <= cycle + 7'd1;
          if (cycle == 7'd2) begin
            state <= RESET;
            cycle <= 7'd0;
          end
        end

        RESET: begin
          state    <= CONVERT;
          cycle    <= 7'd0;
          ones     <= 8'd0;
          decision <= 1'b0;
        end

        CONVERT: begin
          decision <= COMP;
          ones     <= ones + {7'd0, COMP};
          cycle    <= cycle + 7'd1;
          if (cycle == 7'd127) state <= JUDGE;
        end

        JUDGE: begin
          if (window_repeat || first_conversion_repeat) begin
            state        <= RESET;
            range_now    <= toward;
            repeats      <= repeats + 2'd1;
            first_repeat <= first_repeat || first_conversion_repeat;
          end else begin
            state        <= DECODE;
            step         <= 4'd0;
            product      <= decode_constant(range_now, 2'd1);
            multiplicand <= decode_constant(range_now, 2'd2);
            COUNT        <= ones;
            RANGE        <= range_now;
            OUT_OF_RANGE <= outside_window;
            first        <= 1'b0;
            // a count in a guard band moves the next reading
            if (!outside_window && below_core && !at_bottom) range_now <= range_now - 2'd1;
            if (!outside_window && above_core && !at_top)    range_now <= range_now + 2'd1;
          end
        end

        DECODE: begin
          step <= step + 4'd1;
          if (step == 4'd7) begin
            product      <= decode_constant(RANGE, 2'd0);
            multiplicand <= sum;
          end else begin
            product <= sum;
          end
          if (step == 4'd15) begin
            state        <= READY;
            reading_core <= 13'((33'(sum) + 33'sd524288) >>> 20);
          end
        end

        READY: begin
          state <= IDLE;
          VALID <= 1'b1;
        end

        default: state <= OFF;
      endcase
    end
  end

  // ANALOG CONTROLS
  always_comb begin
    EN      = state == WAKE || state == RESET || state == CONVERT || state == JUDGE;
    INT_RST = state == RESET;
    BUSY    = state != OFF && state != IDLE;
  end

  assign DV = state == CONVERT ? groups(units_after(range_now, decision)) : 6'b0;
  assign VB = state == CONVERT ? vbe_units(range_now) : 2'b0;

  // READING
  // The sum saturates at the 12-bit limits, because a wrapped value would read as the far end
  // of the scale.
  logic signed [13:0] trimmed;

  assign trimmed = reading_core + TRIM;
  assign READING = trimmed > 14'sd2047  ? 12'sd2047
                 : trimmed < -14'sd2048 ? -12'sd2048
                 : trimmed[11:0];

endmodule
