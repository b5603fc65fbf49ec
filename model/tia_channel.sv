`timescale 1ns / 1ps

module tia_channel #(
    // Defaults are the model bench's fit at tt on the extracted channel (3.3 V, 27 C). The bench
    // fits every corner from its own block simulations and passes the values in.

    // integration node in bypass with select low (the node_capacitance bench reads 278.2 fF)
    parameter real NODE_CAPACITANCE = 278.5e-15,
    // The node while selected: the follower's gate leaves accumulation, so the read sees the
    // integrated charge on less capacitance than the ramp did.
    parameter real READ_CAPACITANCE = 264.4e-15,
    // Bypass ramp: dv/dt = i / (C (1 - k (v - v_reset))). It is fitted in bypass, where M2's
    // drain and the electrode add to the node's own junctions, so the divided ranges leave it out.
    parameter real NODE_CURVATURE = 0.0155,
    // node step at the read against reset_level, charge injection and the select edge together
    parameter real READ_PEDESTAL = 0.100,

    // mirror, input over output current
    parameter real RATIO_DIV4 = 3.9995,
    parameter real RATIO_DIV8 = 7.9989,
    parameter real RATIO_DIV16 = 15.998,
    parameter real RATIO_DIV32 = 31.996,
    // r32 output against the node: i (1 + k (v - v_reset))
    parameter real DIV32_OUTPUT_SLOPE = -1.36e-4,

    // offset current at the electrode over the ioff pin current
    parameter real OFFSET_GAIN_ADD = 3.997,
    parameter real OFFSET_GAIN_SUBTRACT = 4.009,
    // standing sink at M2 in the divided ranges with the offset off
    parameter real SINK_DIV4 = 0.149e-6,
    parameter real SINK_DIV8 = 0.298e-6,
    parameter real SINK_DIV16 = 0.596e-6,
    parameter real SINK_DIV32 = 1.192e-6,

    // integration window: where the node current falls 1 % below its value at reset
    parameter real BYPASS_FLOOR = 0.588,
    parameter real DIVIDED_CEILING = 2.307,

    // readout: col = offset + gain x + curvature x^2, x = v - reference, clipped to the column
    parameter real READOUT_REFERENCE = 1.25,
    parameter real READOUT_OFFSET = 1.9562,
    parameter real READOUT_GAIN = 0.99187,
    parameter real READOUT_CURVATURE = -5.4e-5,
    parameter real COL_LOW = 0.914,
    parameter real COL_HIGH = 3.246,

    // reset noise: kT/C frozen on the node when the reset switch opens
    parameter real TEMPERATURE = 300.15,
    parameter int SEED = 1,

    // largest time step between updates of a ramp, ns
    parameter real STEP = 5.0
) (
    input logic reset,
    input logic integrate,
    input logic select,
    input logic bypass,
    input logic div4,
    input logic div8,
    input logic div16,
    input logic div32,
    input logic add,
    input logic subtract,
    input real elec_current,
    input real offset_current,
    input real reset_level,
    output real col
);

  localparam real BOLTZMANN = 1.380649e-23;

  real node;
  real slope;
  real last_time;
  real read_node;
  integer seed = SEED;

  function automatic real ratio();
    if (div4) return RATIO_DIV4;
    if (div8) return RATIO_DIV8;
    if (div16) return RATIO_DIV16;
    if (div32) return RATIO_DIV32;
    return 1.0;
  endfunction

  function automatic real standing_sink();
    if (add || subtract) return 0.0;
    if (div4) return SINK_DIV4;
    if (div8) return SINK_DIV8;
    if (div16) return SINK_DIV16;
    if (div32) return SINK_DIV32;
    return 0.0;
  endfunction

  // M2 cannot carry a negative current
  function automatic real m2_current();
    real current;
    if (add) current = elec_current + OFFSET_GAIN_ADD * offset_current;
    else if (subtract) current = elec_current - OFFSET_GAIN_SUBTRACT * offset_current;
    else current = elec_current + standing_sink();
    return (current > 0.0) ? current : 0.0;
  endfunction

  function automatic real readout(input real v);
    real x;
    real y;
    x = v - READOUT_REFERENCE;
    y = READOUT_OFFSET + READOUT_GAIN * x + READOUT_CURVATURE * x * x;
    if (y > COL_HIGH) y = COL_HIGH;
    if (y < COL_LOW) y = COL_LOW;
    return y;
  endfunction

  function automatic real reset_noise();
    real sigma;
    sigma = $sqrt(BOLTZMANN * TEMPERATURE / NODE_CAPACITANCE);
    return sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Advance the node over the interval since the last update with the slope of that interval,
  // then take the slope of the inputs as they are now. Every input change and every STEP calls
  // this, so a window edge is exact and a ramped input is followed within STEP.
  task automatic advance();
    real seconds;
    real node_current;
    seconds = ($realtime - last_time) * 1.0e-9;
    last_time = $realtime;

    if (reset) node = reset_level;
    else begin
      node = node + slope * seconds;
      if (bypass && node < BYPASS_FLOOR) node = BYPASS_FLOOR;
      if (!bypass && node > DIVIDED_CEILING) node = DIVIDED_CEILING;
    end

    // ramp: down in bypass, up through the mirror in the divided ranges
    slope = 0.0;
    if (integrate && !reset) begin
      if (bypass)
        slope = -m2_current()
            / (NODE_CAPACITANCE * (1.0 - NODE_CURVATURE * (node - reset_level)));
      else begin
        node_current = m2_current() / ratio();
        if (div32) node_current = node_current * (1.0 + DIV32_OUTPUT_SLOPE * (node - reset_level));
        slope = node_current / NODE_CAPACITANCE;
      end
    end

    // The follower's gate leaves accumulation while selected, so the read sees the swing on
    // READ_CAPACITANCE. col keeps the last read while select is low, so that a bench may sample
    // it on the clock edge that ends the read.
    read_node = reset_level + READ_PEDESTAL
        + (node - reset_level) * NODE_CAPACITANCE / READ_CAPACITANCE;
    if (select) col = readout(read_node);
  endtask

  initial begin
    node = 0.0;
    slope = 0.0;
    last_time = 0.0;
    col = COL_HIGH;
  end

  always #(STEP) advance();

  always @(reset, integrate, select, bypass, div4, div8, div16, div32, add, subtract,
           elec_current, offset_current, reset_level)
    advance();

  // kT/C sampled when the switch opens
  always @(negedge reset) node = reset_level + reset_noise();

endmodule
