`timescale 1ns / 1ps

// The fitted values come in as `CHANNEL_PARAMETERS and ELECTRODE_BIAS from channel_parameters.svh,
// which the model bench writes for its corner.
`include "channel_parameters.svh"

module tb_system;

  localparam real CLOCK_HALF_PERIOD = 1.0e3 / 48.0;
  localparam real RESET_LEVEL = 1.85;
  localparam real ELECTRODE_RESISTANCE = 1.0e9;
  localparam int READS = 3;
  localparam real STOP = 130.0e3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic reset_n, integrate, select, bypass_n;
  logic div4, div8, div16, div32, add, subtract;
  logic sample_valid, sample_done;
  real input_current = 0.0;
  real elec_current;
  real col;
  real reads [READS];
  int done_count = 0;
  int read_count = 0;
  realtime integrate_rise = 0.0;
  bit integrating = 1'b0;
  real window_error_ns = 0.0;

  always #(CLOCK_HALF_PERIOD) clk = ~clk;

  tia_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .range_select(3'd0),
      .offset_select(2'd0),
      .tint_select(2'd3),
      .saturated(1'b0),
      .reset_n(reset_n),
      .integrate(integrate),
      .select(select),
      .bypass_n(bypass_n),
      .div4(div4),
      .div8(div8),
      .div16(div16),
      .div32(div32),
      .add(add),
      .subtract(subtract),
      .sample_valid(sample_valid),
      .sample_done(sample_done)
  );

  // reset and bypass leave the sequencer active low and are inverted on their way to the channel
  tia_channel #(`CHANNEL_PARAMETERS) channel (
      .reset(!reset_n),
      .integrate(integrate),
      .select(select),
      .bypass(!bypass_n),
      .div4(div4),
      .div8(div8),
      .div16(div16),
      .div32(div32),
      .add(add),
      .subtract(subtract),
      .elec_current(elec_current),
      .offset_current(0.0),
      .reset_level(RESET_LEVEL),
      .col(col)
  );

  // electrode current: 0, 3 and 6 nA with 1 us edges at 38 and 89 us
  function automatic real stimulus(input real t);
    if (t < 38.0e3) return 0.0;
    if (t < 39.0e3) return 3.0e-9 * (t - 38.0e3) / 1.0e3;
    if (t < 89.0e3) return 3.0e-9;
    if (t < 90.0e3) return 3.0e-9 + 3.0e-9 * (t - 89.0e3) / 1.0e3;
    return 6.0e-9;
  endfunction

  // the electrode's 1 Gohm carries its bias through M2 as well
  always #10 begin
    input_current = stimulus($realtime);
    elec_current = input_current + ELECTRODE_BIAS / ELECTRODE_RESISTANCE;
  end

  initial begin
    elec_current = ELECTRODE_BIAS / ELECTRODE_RESISTANCE;
    #200 rst_n = 1'b1;
  end

  // integration windows, against 600 clocks
  always @(posedge integrate) begin
    integrate_rise = $realtime;
    integrating = 1'b1;
  end

  always @(negedge integrate) if (integrating) begin
    real error;
    integrating = 1'b0;
    error = $realtime - integrate_rise - 600.0 * 2.0 * CLOCK_HALF_PERIOD;
    if (error < 0.0) error = -error;
    if (error > window_error_ns) window_error_ns = error;
  end

  // read at the 1st, 3rd and 5th sample_done
  always @(posedge sample_done) begin
    done_count = done_count + 1;
    if (done_count % 2 == 1 && read_count < READS) begin
      reads[read_count] = col;
      read_count = read_count + 1;
    end
  end

  initial begin
    #(STOP);
    if (read_count != READS) begin
      $display("model bench: %0d of %0d reads", read_count, READS);
      $fatal(1);
    end
    $display("window_error_ns = %.3f", window_error_ns);
    $display("col_0 = %.9f", reads[0]);
    $display("col_3 = %.9f", reads[1]);
    $display("col_6 = %.9f", reads[2]);
    $finish;
  end

endmodule
