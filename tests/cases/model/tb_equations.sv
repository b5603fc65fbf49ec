`timescale 1ns / 1ps

module tb_equations;

  logic reset = 1'b1, integrate = 1'b0, select = 1'b0;
  logic bypass = 1'b1, div4 = 1'b0, div8 = 1'b0, div16 = 1'b0, div32 = 1'b0;
  logic add = 1'b0, subtract = 1'b0;
  real elec_current = 0.0, offset_current = 0.0, reset_level = 1.85;
  real col;

  tia_channel #(
      .NODE_CAPACITANCE(250e-15), .READ_CAPACITANCE(200e-15), .NODE_CURVATURE(0.0),
      .READ_PEDESTAL(0.0), .RATIO_DIV4(4.0), .RATIO_DIV32(32.0), .DIV32_OUTPUT_SLOPE(0.0),
      .OFFSET_GAIN_ADD(4.0), .OFFSET_GAIN_SUBTRACT(4.0), .SINK_DIV4(0.15e-6),
      .BYPASS_FLOOR(0.85), .DIVIDED_CEILING(2.0), .READOUT_REFERENCE(1.25), .READOUT_OFFSET(2.0),
      .READOUT_GAIN(0.98), .READOUT_CURVATURE(0.0), .COL_LOW(0.7), .COL_HIGH(3.0),
      .TEMPERATURE(0.0)
  ) channel (.*);

  task automatic sample(input string name, input real tint);
    reset = 1'b1;
    #500 reset = 1'b0;
    #50 integrate = 1'b1;
    #(tint) integrate = 1'b0;
    #50 select = 1'b1;
    #500;
    $display("%s_node = %.9f", name, channel.node);
    $display("%s_col = %.9f", name, col);
    select = 1'b0;
  endtask

  initial begin
    elec_current = 5.0e-9;
    sample("bypass", 25000.0);

    elec_current = 1.0e-6;
    sample("bypass_clipped", 25000.0);

    bypass = 1'b0;
    div32 = 1'b1;
    reset_level = 0.65;
    add = 1'b1;
    offset_current = 1.3e-6;
    elec_current = 4.0e-6;
    sample("div32_add", 1000.0);

    add = 1'b0;
    subtract = 1'b1;
    elec_current = 8.0e-6;
    sample("div32_subtract", 1000.0);

    subtract = 1'b0;
    elec_current = 0.0;
    div32 = 1'b0;
    div4 = 1'b1;
    sample("div4_sink", 1000.0);

    elec_current = 2.0e-6;
    sample("div4_clipped", 5000.0);
    $finish;
  end

endmodule
