`timescale 1ns / 1ps

module tia_sequencer #(
    parameter int RESET_CLOCKS = 3,
    parameter int READ_CLOCKS = 13,
    parameter int SETTLE_CLOCKS = 4800
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] range_select,
    input  logic [1:0] offset_select,
    input  logic [1:0] tint_select,
    input  logic       saturated,
    output logic       reset_n,
    output logic       integrate,
    output logic       select,
    output logic       bypass_n,
    output logic       div4,
    output logic       div8,
    output logic       div16,
    output logic       div32,
    output logic       add,
    output logic       subtract,
    output logic       sample_valid,
    output logic       sample_done
);

  typedef enum logic [1:0] {
    PHASE_RESET,
    PHASE_INTEGRATE,
    PHASE_READ
  } phase_t;

  localparam logic [2:0] RANGE_BYPASS = 3'd0;
  localparam logic [2:0] RANGE_DIV4 = 3'd1;
  localparam logic [2:0] RANGE_DIV8 = 3'd2;
  localparam logic [2:0] RANGE_DIV16 = 3'd3;
  localparam logic [2:0] RANGE_DIV32 = 3'd4;

  localparam logic [1:0] OFFSET_ADD = 2'd1;
  localparam logic [1:0] OFFSET_SUBTRACT = 2'd2;

  localparam int INVALID_SAMPLES = 2;

  // After an R32 overload past full scale the electrode was back within 1 mV 1.83 us after the
  // input returned, against a 1.67 us sample. That is one run at tt, so the window is about five
  // times it (10 us, six samples at the shortest tint).
  localparam int SATURATED_CLOCKS = 240;

  phase_t       phase;
  logic [9:0]   count;
  logic [9:0]   integrate_clocks;
  logic [2:0]   range_active;
  logic [1:0]   offset_active;
  logic [1:0]   tint_active;
  logic [1:0]   invalid_left;
  logic [12:0]  settle_left;
  logic [12:0]  settle_count;
  logic         current_valid;
  logic [2:0]   range_previous;
  logic         saturated_seen;
  logic         settle_long;
  logic         settle_short;
  logic [2:0]   range_next;
  logic [1:0]   offset_next;

  // integration clocks at 24 MHz: 1, 5, 10 and 25 us
  always_comb begin
    case (tint_active)
      2'd0:    integrate_clocks = 10'd24;
      2'd1:    integrate_clocks = 10'd120;
      2'd2:    integrate_clocks = 10'd240;
      default: integrate_clocks = 10'd600;
    endcase
  end

  // an unknown range code falls back to the lowest gain, and both offset modes at once to none
  always_comb begin
    if (range_select > RANGE_DIV32) range_next = RANGE_DIV32;
    else range_next = range_select;
    offset_next = (offset_select == 2'd3) ? 2'd0 : offset_select;
  end

  // phase counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_RESET;
      count <= '0;
    end else begin
      case (phase)
        PHASE_RESET:
          if (count == 10'(RESET_CLOCKS - 1)) begin
            phase <= PHASE_INTEGRATE;
            count <= '0;
          end else count <= count + 10'd1;
        PHASE_INTEGRATE:
          if (count == integrate_clocks - 10'd1) begin
            phase <= PHASE_READ;
            count <= '0;
          end else count <= count + 10'd1;
        default:
          if (count == 10'(READ_CLOCKS - 1)) begin
            phase <= PHASE_RESET;
            count <= '0;
          end else count <= count + 10'd1;
      endcase
    end
  end

  wire sample_start = (phase == PHASE_RESET) && (count == '0);
  wire read_last = (phase == PHASE_READ) && (count == 10'(READ_CLOCKS - 1));

  // The column converter reports a sample k whose read fell outside its range's output span, at
  // either end, by holding saturated high on at least one rising clock edge of sample k+1 no later
  // than the edge on which select rises. That edge comes 3 + N clocks after the sample starts, for
  // N integrate clocks, which leaves the conversion 27 clocks (1.125 us) at 1 us. A sample runs
  // from the edge on which reset_n falls (for the first sample, the first edge after rst_n rises)
  // to the next such edge, and every edge of sample n latches the flag. A flag seen up to and
  // including the edge on which select rises marks sample n itself invalid. A flag seen at any
  // edge of sample n starts a window at the boundary that ends sample n: a sample that starts
  // fewer than SETTLE_CLOCKS after it is invalid if sample n or the sample it reports ran in
  // bypass, fewer than SATURATED_CLOCKS otherwise. A flag past the deadline cannot withdraw sample
  // n, which is already marked valid, and only starts the window. Power-up, a change into bypass
  // and an offset change in bypass start a SETTLE_CLOCKS window at the boundary where they take
  // effect. The inputs are taken as synchronous to clk.
  always_comb begin
    settle_count = (settle_left != '0) ? settle_left - 13'd1 : '0;
    // an offset change at the highest gain leaves a few fC on the electrode that only nA can
    // remove, so it waits as long as a change into bypass
    settle_long = (range_next == RANGE_BYPASS &&
                   (range_active != RANGE_BYPASS || offset_next != offset_active)) ||
                  (saturated_seen &&
                   (range_active == RANGE_BYPASS || range_previous == RANGE_BYPASS));
    settle_short = saturated_seen && (settle_count < 13'(SATURATED_CLOCKS - 1));
  end

  // settings are taken at the start of every sample, the first one after reset included
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_active <= RANGE_BYPASS;
      range_previous <= RANGE_BYPASS;
      offset_active <= 2'd0;
      tint_active <= 2'd3;
      invalid_left <= 2'(INVALID_SAMPLES);
      settle_left <= 13'(SETTLE_CLOCKS);
      current_valid <= 1'b0;
      saturated_seen <= 1'b0;
    end else begin
      settle_left <= settle_count;
      if (saturated) saturated_seen <= 1'b1;

      if (sample_start) begin
        range_active <= range_next;
        range_previous <= range_active;
        offset_active <= offset_next;
        tint_active <= tint_select;
        saturated_seen <= saturated;

        if (range_next != range_active || offset_next != offset_active) begin
          current_valid <= 1'b0;
          invalid_left <= 2'(INVALID_SAMPLES - 1);
        end else begin
          current_valid <= (invalid_left == '0) && (settle_left == '0) && !saturated_seen;
          if (invalid_left != '0) invalid_left <= invalid_left - 2'd1;
        end

        if (settle_long) settle_left <= 13'(SETTLE_CLOCKS - 1);
        else if (settle_short) settle_left <= 13'(SATURATED_CLOCKS - 1);
      end
    end
  end

  // Outputs come from registers only, so the level shifters see no glitch. Reset and bypass are
  // active low, so a sequencer whose outputs are all low (held in reset or unpowered) parks the
  // channel in reset at the highest gain.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_n <= 1'b0;
      integrate <= 1'b0;
      select <= 1'b0;
      bypass_n <= 1'b0;
      div4 <= 1'b0;
      div8 <= 1'b0;
      div16 <= 1'b0;
      div32 <= 1'b0;
      add <= 1'b0;
      subtract <= 1'b0;
      sample_valid <= 1'b0;
      sample_done <= 1'b0;
    end else begin
      // the last reset clock is a guard with both switches open
      reset_n <= !((phase == PHASE_RESET) && (count < 10'(RESET_CLOCKS - 1)));
      integrate <= (phase == PHASE_INTEGRATE);
      select <= (phase == PHASE_READ);
      bypass_n <= (range_active != RANGE_BYPASS);
      div4 <= (range_active == RANGE_DIV4);
      div8 <= (range_active == RANGE_DIV8);
      div16 <= (range_active == RANGE_DIV16);
      div32 <= (range_active == RANGE_DIV32);
      add <= (offset_active == OFFSET_ADD);
      subtract <= (offset_active == OFFSET_SUBTRACT);
      if (phase != PHASE_READ) sample_valid <= 1'b0;
      else if (count == '0) sample_valid <= current_valid && !saturated_seen && !saturated;
      sample_done <= read_last;
    end
  end

endmodule
