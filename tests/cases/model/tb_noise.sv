`timescale 1ns / 1ps

module tb_noise;

  localparam int SAMPLES = 2000;

  logic reset = 1'b1;
  real col;
  real sum = 0.0, square = 0.0, level;

  tia_channel #(.NODE_CAPACITANCE(250e-15), .TEMPERATURE(300.0), .SEED(7)) channel (
      .reset(reset), .integrate(1'b0), .select(1'b0), .bypass(1'b1), .div4(1'b0), .div8(1'b0),
      .div16(1'b0), .div32(1'b0), .add(1'b0), .subtract(1'b0), .elec_current(0.0),
      .offset_current(0.0), .reset_level(1.85), .col(col));

  initial begin
    repeat (SAMPLES) begin
      #100 reset = 1'b0;
      #100 level = channel.node - 1.85;
      sum = sum + level;
      square = square + level * level;
      reset = 1'b1;
    end
    $display("mean_v = %.9g", sum / SAMPLES);
    $display("rms_v = %.9g", $sqrt(square / SAMPLES));
    $finish;
  end

endmodule
