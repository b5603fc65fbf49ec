`timescale 1ns / 1ps

`include "channel_parameters.svh"

module tb_linearity;

  localparam real CLOCK = 1.0e3 / 24.0;
  localparam int LEVELS = 161;
  localparam real ELECTRODE_RESISTANCE = 1.0e9;

  logic reset = 1'b1, integrate = 1'b0, select = 1'b0;
  logic bypass = 1'b1, div4 = 1'b0, div8 = 1'b0, div16 = 1'b0, div32 = 1'b0;
  logic add = 1'b0, subtract = 1'b0;
  real elec_current = 0.0, offset_current = 0.0, reset_level = 1.85;
  real col;

  tia_channel #(`CHANNEL_PARAMETERS) channel (.*);

  // one sample as the sequencer runs it: two reset clocks, a guard clock, tint, 13 read clocks
  task automatic sample(input int integrate_clocks);
    reset = 1'b1;
    #(2.0 * CLOCK) reset = 1'b0;
    #(CLOCK) integrate = 1'b1;
    #(integrate_clocks * CLOCK) integrate = 1'b0;
    select = 1'b1;
    #(13.0 * CLOCK) select = 1'b0;
  endtask

  // every level twice, the first sample unread, as a settled channel would give it
  task automatic sweep(input string name, input real low, input real high, input int clocks);
    real current;
    for (int level = 0; level < LEVELS; level++) begin
      current = low + (high - low) * level / (LEVELS - 1);
      elec_current = current + ELECTRODE_BIAS / ELECTRODE_RESISTANCE;
      sample(clocks);
      sample(clocks);
      $display("level %s %.9e %.9f", name, current, col);
    end
  endtask

  task automatic divided(input int division, input real span);
    bypass = 1'b0;
    {div4, div8, div16, div32} = 4'b0;
    case (division)
      4: div4 = 1'b1;
      8: div8 = 1'b1;
      16: div16 = 1'b1;
      default: div32 = 1'b1;
    endcase
    add = 1'b1;
    // the offset adds 1.3 times half the span, drawn as a quarter of it from the ioff pin
    offset_current = 1.3 * span / 4.0;
    reset_level = 0.65;
    sweep($sformatf("r%0d", division), -span, span, 24);
  endtask

  initial begin
    sweep("bypass", 0.0, 9.0e-9, 600);
    divided(4, 0.5e-6);
    divided(8, 1.0e-6);
    divided(16, 2.0e-6);
    divided(32, 4.0e-6);
    $finish;
  end

endmodule
