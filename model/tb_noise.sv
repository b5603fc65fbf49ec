`timescale 1ns / 1ps

`include "channel_parameters.svh"

module tb_noise;

  localparam real CLOCK = 1.0e3 / 24.0;
  localparam int SAMPLES = 20000;

  logic reset = 1'b1, integrate = 1'b0, select = 1'b0;
  real col;

  // bypass, offset off, no input: the read is the reset level and its kT/C noise
  tia_channel #(`CHANNEL_PARAMETERS, .SEED(11), .STEP(1000.0)) channel (
      .reset(reset), .integrate(integrate), .select(select), .bypass(1'b1), .div4(1'b0),
      .div8(1'b0), .div16(1'b0), .div32(1'b0), .add(1'b0), .subtract(1'b0), .elec_current(0.0),
      .offset_current(0.0), .reset_level(1.85), .col(col));

  initial begin
    repeat (SAMPLES) begin
      reset = 1'b1;
      #(2.0 * CLOCK) reset = 1'b0;
      #(CLOCK) integrate = 1'b1;
      #(600.0 * CLOCK) integrate = 1'b0;
      select = 1'b1;
      #(13.0 * CLOCK) select = 1'b0;
      $display("read %.12f %.12f", channel.node, col);
    end
    $finish;
  end

endmodule
