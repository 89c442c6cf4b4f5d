// Conversion controller of the temperature sensor: wake-up, first- and second-order counts and sub-range choice.
`timescale 1ns/1ps
`include "thermo_subranges.svh"

module thermo_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       ENABLE,
  input  logic       START,
  input  logic [1:0] MODE,          // 0 and 3 first order, 1 fast, 2 fine; sampled with START
  input  logic       COMP,          // comparator decision, valid at the rising edge
  input  logic signed [7:0] TRIM,    // 1/16 C, added to the reading
  output logic       EN,            // analog enable
  output logic       EN2,           // second integrator and the comparator's second pair
  output logic       INT_RST,       // integrator reset
  output logic [5:0] DV,            // delta-VBE groups of 1, 2, 4, 8, 8 and 16 units
  output logic [1:0] VB,            // VBE groups of 1 and 2 units
  output logic [13:0] COUNT,        // ones in mode 0, R in modes 1 and 2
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

  localparam logic [1:0] MODE_FIRST = 2'd0;
  localparam logic [1:0] MODE_FAST  = 2'd1;
  localparam logic [1:0] MODE_FINE  = 2'd2;

  state_t      state, state_next;
  logic [6:0]  cycle;          // cycles of the current state
  logic [7:0]  ones;           // decisions counted so far in this conversion
  logic [13:0] accumulated;    // R, the running count summed over the cycles
  logic        decision, decision_next;
  logic [1:0]  range_now, range_next;
  logic [1:0]  mode, mode_next;
  logic [1:0]  repeats;        // repeats within this reading
  logic        first;          // first reading after ENABLE or reset
  logic        first_repeat;   // the first-conversion repeat has been spent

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

  // THRESHOLDS OF EACH MODE
  function automatic logic [13:0] window_low(input logic [1:0] mode_of);
    case (mode_of)
      MODE_FAST: window_low = `WINDOW_LOW_FAST;
      MODE_FINE: window_low = `WINDOW_LOW_FINE;
      default:   window_low = 14'(`WINDOW_LOW);
    endcase
  endfunction

  function automatic logic [13:0] window_high(input logic [1:0] mode_of);
    case (mode_of)
      MODE_FAST: window_high = `WINDOW_HIGH_FAST;
      MODE_FINE: window_high = `WINDOW_HIGH_FINE;
      default:   window_high = 14'(`WINDOW_HIGH);
    endcase
  endfunction

  function automatic logic [13:0] core_low(input logic [1:0] mode_of, input logic [1:0] range);
    case ({mode_of, range})
      {MODE_FAST, RANGE_L}: core_low = `SUBRANGE_L_CORE_LOW_FAST;
      {MODE_FAST, RANGE_M}: core_low = `SUBRANGE_M_CORE_LOW_FAST;
      {MODE_FAST, RANGE_H}: core_low = `SUBRANGE_H_CORE_LOW_FAST;
      {MODE_FINE, RANGE_L}: core_low = `SUBRANGE_L_CORE_LOW_FINE;
      {MODE_FINE, RANGE_M}: core_low = `SUBRANGE_M_CORE_LOW_FINE;
      {MODE_FINE, RANGE_H}: core_low = `SUBRANGE_H_CORE_LOW_FINE;
      {MODE_FIRST, RANGE_L}: core_low = 14'(`SUBRANGE_L_CORE_LOW);
      {MODE_FIRST, RANGE_H}: core_low = 14'(`SUBRANGE_H_CORE_LOW);
      default:              core_low = 14'(`SUBRANGE_M_CORE_LOW);
    endcase
  endfunction

  function automatic logic [13:0] core_high(input logic [1:0] mode_of, input logic [1:0] range);
    case ({mode_of, range})
      {MODE_FAST, RANGE_L}: core_high = `SUBRANGE_L_CORE_HIGH_FAST;
      {MODE_FAST, RANGE_M}: core_high = `SUBRANGE_M_CORE_HIGH_FAST;
      {MODE_FAST, RANGE_H}: core_high = `SUBRANGE_H_CORE_HIGH_FAST;
      {MODE_FINE, RANGE_L}: core_high = `SUBRANGE_L_CORE_HIGH_FINE;
      {MODE_FINE, RANGE_M}: core_high = `SUBRANGE_M_CORE_HIGH_FINE;
      {MODE_FINE, RANGE_H}: core_high = `SUBRANGE_H_CORE_HIGH_FINE;
      {MODE_FIRST, RANGE_L}: core_high = 14'(`SUBRANGE_L_CORE_HIGH);
      {MODE_FIRST, RANGE_H}: core_high = 14'(`SUBRANGE_H_CORE_HIGH);
      default:              core_high = 14'(`SUBRANGE_M_CORE_HIGH);
    endcase
  endfunction

  // DECODE CONSTANTS
  // T = k0 + COUNT (k1 + COUNT k2) in 1/16 C with 32 fraction bits. The first-order constants carry
  // 20 fraction bits and are moved up by 12, which leaves their rounded readings exactly as they were.
  function automatic logic signed [47:0] first_order(input logic signed [31:0] constant);
    first_order = 48'(constant) <<< 12;
  endfunction

  function automatic logic signed [47:0] decode_constant(input logic [1:0] mode_of, input logic [1:0] range,
                                                          input logic [1:0] index);
    case ({mode_of, range, index})
      {MODE_FAST, RANGE_L, 2'd0}: decode_constant = `SUBRANGE_L_K0_FAST;
      {MODE_FAST, RANGE_L, 2'd1}: decode_constant = `SUBRANGE_L_K1_FAST;
      {MODE_FAST, RANGE_L, 2'd2}: decode_constant = `SUBRANGE_L_K2_FAST;
      {MODE_FAST, RANGE_M, 2'd0}: decode_constant = `SUBRANGE_M_K0_FAST;
      {MODE_FAST, RANGE_M, 2'd1}: decode_constant = `SUBRANGE_M_K1_FAST;
      {MODE_FAST, RANGE_M, 2'd2}: decode_constant = `SUBRANGE_M_K2_FAST;
      {MODE_FAST, RANGE_H, 2'd0}: decode_constant = `SUBRANGE_H_K0_FAST;
      {MODE_FAST, RANGE_H, 2'd1}: decode_constant = `SUBRANGE_H_K1_FAST;
      {MODE_FAST, RANGE_H, 2'd2}: decode_constant = `SUBRANGE_H_K2_FAST;
      {MODE_FINE, RANGE_L, 2'd0}: decode_constant = `SUBRANGE_L_K0_FINE;
      {MODE_FINE, RANGE_L, 2'd1}: decode_constant = `SUBRANGE_L_K1_FINE;
      {MODE_FINE, RANGE_L, 2'd2}: decode_constant = `SUBRANGE_L_K2_FINE;
      {MODE_FINE, RANGE_M, 2'd0}: decode_constant = `SUBRANGE_M_K0_FINE;
      {MODE_FINE, RANGE_M, 2'd1}: decode_constant = `SUBRANGE_M_K1_FINE;
      {MODE_FINE, RANGE_M, 2'd2}: decode_constant = `SUBRANGE_M_K2_FINE;
      {MODE_FINE, RANGE_H, 2'd0}: decode_constant = `SUBRANGE_H_K0_FINE;
      {MODE_FINE, RANGE_H, 2'd1}: decode_constant = `SUBRANGE_H_K1_FINE;
      {MODE_FINE, RANGE_H, 2'd2}: decode_constant = `SUBRANGE_H_K2_FINE;
      {MODE_FIRST, RANGE_L, 2'd0}: decode_constant = first_order(`SUBRANGE_L_K0);
      {MODE_FIRST, RANGE_L, 2'd1}: decode_constant = first_order(`SUBRANGE_L_K1);
      {MODE_FIRST, RANGE_L, 2'd2}: decode_constant = first_order(`SUBRANGE_L_K2);
      {MODE_FIRST, RANGE_H, 2'd0}: decode_constant = first_order(`SUBRANGE_H_K0);
      {MODE_FIRST, RANGE_H, 2'd1}: decode_constant = first_order(`SUBRANGE_H_K1);
      {MODE_FIRST, RANGE_H, 2'd2}: decode_constant = first_order(`SUBRANGE_H_K2);
      {MODE_FIRST, RANGE_M, 2'd1}: decode_constant = first_order(`SUBRANGE_M_K1);
      {MODE_FIRST, RANGE_M, 2'd2}: decode_constant = first_order(`SUBRANGE_M_K2);
      default:                     decode_constant = first_order(`SUBRANGE_M_K0);
    endcase
  endfunction

  // One shift-and-add a cycle over the bits of COUNT, first for k1 + COUNT k2, then for the whole
  // polynomial. A fast R is at most 528, so ten bits cover it.
  logic signed [47:0] product, multiplicand, sum;
  logic        [3:0]  step;
  logic               stage;          // 0 for k1 + COUNT k2, 1 for the whole polynomial
  logic        [3:0]  last_step;
  logic signed [12:0] reading_core;   // one bit above READING, so that a rounded 2048 is kept

  assign last_step = mode == MODE_FINE ? 4'd13 : mode == MODE_FAST ? 4'd9 : 4'd7;
  assign sum       = product + (COUNT[step] ? multiplicand : 48'sd0);

  // JUDGEMENT OF A FINISHED CONVERSION
  logic [13:0] result;                // ones in mode 0, R otherwise
  logic [6:0]  last_cycle;
  logic below_window, above_window, below_core, above_core;
  logic at_bottom, at_top;

  assign result       = mode == MODE_FIRST ? 14'(ones) : accumulated;
  assign last_cycle   = mode == MODE_FAST ? 7'd31 : 7'd127;
  assign below_window = result < window_low(mode);
  assign above_window = result > window_high(mode);
  assign below_core   = result < core_low(mode, range_now);
  assign above_core   = result > core_high(mode, range_now);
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

  // NEXT STATE
  always_comb begin
    state_next    = state;
    range_next    = range_now;
    decision_next = decision;
    mode_next     = mode;
    if (!ENABLE) begin
      state_next = OFF;
      range_next = RANGE_M;
    end else begin
      case (state)
        OFF: state_next = IDLE;

        IDLE: if (START) begin
          state_next = WAKE;
          mode_next  = MODE == 2'd3 ? MODE_FIRST : MODE;
        end

        WAKE: if (cycle == 7'd2) state_next = RESET;

        RESET: begin
          state_next    = CONVERT;
          decision_next = 1'b0;
        end

        CONVERT: begin
          decision_next = COMP;
          if (cycle == last_cycle) state_next = JUDGE;
        end

        JUDGE: begin
          if (window_repeat || first_conversion_repeat) begin
            state_next = RESET;
            range_next = toward;
          end else begin
            state_next = DECODE;
            // a count in a guard band moves the next reading
            if (!outside_window && below_core && !at_bottom) range_next = range_now - 2'd1;
            if (!outside_window && above_core && !at_top)    range_next = range_now + 2'd1;
          end
        end

        DECODE: if (stage && step == last_step) state_next = READY;

        READY: state_next = IDLE;

        default: state_next = OFF;
      endcase
    end
  end

  // STATE MACHINE
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state        <= OFF;
      cycle        <= 7'd0;
      ones         <= 8'd0;
      accumulated  <= 14'd0;
      decision     <= 1'b0;
      range_now    <= RANGE_M;
      mode         <= MODE_FIRST;
      repeats      <= 2'd0;
      first        <= 1'b1;
      first_repeat <= 1'b0;
      COUNT        <= 14'd0;
      RANGE        <= RANGE_M;
      VALID        <= 1'b0;
      OUT_OF_RANGE <= 1'b0;
      product      <= 48'sd0;
      multiplicand <= 48'sd0;
      step         <= 4'd0;
      stage        <= 1'b0;
      reading_core <= 13'sd0;
    end else begin
      state     <= state_next;
      range_now <= range_next;
      decision  <= decision_next;
      mode      <= mode_next;
      if (!ENABLE) begin
        cycle        <= 7'd0;
        first        <= 1'b1;
        first_repeat <= 1'b0;
        repeats      <= 2'd0;
      end else begin
        case (state)
          IDLE: if (START) begin
            cycle        <= 7'd0;
            repeats      <= 2'd0;
            first_repeat <= 1'b0;
            VALID        <= 1'b0;
            OUT_OF_RANGE <= 1'b0;
          end

          WAKE: cycle <= cycle == 7'd2 ? 7'd0 : cycle + 7'd1;

          RESET: begin
            cycle       <= 7'd0;
            ones        <= 8'd0;
            accumulated <= 14'd0;
          end

          CONVERT: begin
            ones        <= ones + {7'd0, COMP};
            accumulated <= accumulated + {6'd0, ones} + {13'd0, COMP};
            cycle       <= cycle + 7'd1;
          end

          JUDGE: begin
            if (window_repeat || first_conversion_repeat) begin
              repeats      <= repeats + 2'd1;
              first_repeat <= first_repeat || first_conversion_repeat;
            end else begin
              step         <= 4'd0;
              stage        <= 1'b0;
              product      <= decode_constant(mode, range_now, 2'd1);
              multiplicand <= decode_constant(mode, range_now, 2'd2);
              COUNT        <= result;
              RANGE        <= range_now;
              OUT_OF_RANGE <= outside_window;
              first        <= 1'b0;
            end
          end

          DECODE: begin
            product      <= sum;
            multiplicand <= multiplicand <<< 1;
            step         <= step + 4'd1;
            if (step == last_step) begin
              step <= 4'd0;
              if (!stage) begin
                stage        <= 1'b1;
                product      <= decode_constant(mode, RANGE, 2'd0);
                multiplicand <= sum;
              end else begin
                reading_core <= 13'((sum + 48'sd2147483648) >>> 32);
              end
            end
          end

          READY: VALID <= 1'b1;

          default: ;
        endcase
      end
    end
  end

  // ANALOG CONTROLS
  // Each control leaves a flip-flop, because a gate decoding the state can glitch at a clock edge
  // and reach the bias clamps or the switches. The flip-flops take the next state, so every control
  // changes at the same edge as when it was decoded from the state. EN2 follows EN through the
  // wake-up, reset and judgement of a second-order reading, so that the second ota settles in the
  // same 30 us and runs while INT_RST clears Cint2.
  logic powered;
  assign powered = state_next == WAKE || state_next == RESET || state_next == CONVERT || state_next == JUDGE;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      EN      <= 1'b0;
      EN2     <= 1'b0;
      INT_RST <= 1'b0;
      DV      <= 6'b0;
      VB      <= 2'b0;
    end else begin
      EN      <= powered;
      EN2     <= powered && mode_next != MODE_FIRST;
      INT_RST <= state_next == RESET;
      DV      <= state_next == CONVERT ? groups(units_after(range_next, decision_next)) : 6'b0;
      VB      <= state_next == CONVERT ? vbe_units(range_next) : 2'b0;
    end
  end

  assign BUSY = state != OFF && state != IDLE;

  // READING
  // The sum saturates at the 12-bit limits, because a wrapped value would read as the far end
  // of the scale.
  logic signed [13:0] trimmed;

  assign trimmed = reading_core + TRIM;
  assign READING = trimmed > 14'sd2047  ? 12'sd2047
                 : trimmed < -14'sd2048 ? -12'sd2048
                 : trimmed[11:0];

endmodule
