`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 41.667;
  localparam int RESET_LOW_CLOCKS = 2;
  localparam int GUARD_CLOCKS = 1;
  localparam int READ_CLOCKS = 13;
  localparam int SETTLE_CLOCKS = 4800;
  localparam int SATURATED_CLOCKS = 240;
  localparam int MAX_EDGES = 400000;

  localparam int BYPASS = 0;
  localparam int DIV4 = 1;
  localparam int DIV8 = 2;
  localparam int DIV16 = 3;
  localparam int DIV32 = 4;
  localparam int OFF = 0;
  localparam int ADD = 1;
  localparam int SUBTRACT = 2;

  // a read within 2 mV of the model's own equations: 15 times the reset noise at the column
  localparam real TOLERANCE = 2.0e-3;
  // the converter's saturation: a read within 5 mV of the read at the node's limit
  localparam real SATURATION_MARGIN = 5.0e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] range_select = 3'd0;
  logic [1:0] offset_select = 2'd0;
  logic [1:0] tint_select = 2'd3;
  logic converter_flag = 1'b0;
  logic stimulus_flag = 1'b0;
  wire saturated = converter_flag || stimulus_flag;

  logic reset_n, integrate, select, bypass_n, div4, div8, div16, div32, add, subtract;
  logic sample_valid, sample_done;

  real elec_current = 0.0;
  real offset_current = 0.0;
  real reset_level;
  real col;

  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  tia_sequencer sequencer (
      .clk, .rst_n, .range_select, .offset_select, .tint_select, .saturated,
      .reset_n, .integrate, .select, .bypass_n, .div4, .div8, .div16, .div32, .add, .subtract,
      .sample_valid, .sample_done
  );

  // reset and bypass leave the sequencer active low, and the array sets vreset from the range
  assign reset_level = bypass_n ? 0.65 : 1.85;

  tia_channel channel (
      .reset(!reset_n), .integrate, .select, .bypass(!bypass_n), .div4, .div8, .div16, .div32,
      .add, .subtract, .elec_current, .offset_current, .reset_level, .col
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $realtime, message);
  endtask

  function automatic int decode_range(input logic [2:0] code);
    return (code > 3'd4) ? DIV32 : int'(code);
  endfunction

  function automatic int decode_offset(input logic [1:0] code);
    return (code == 2'd3) ? OFF : int'(code);
  endfunction

  function automatic int integrate_clocks(input logic [1:0] code);
    case (code)
      2'd0: return 24;
      2'd1: return 120;
      2'd2: return 240;
      default: return 600;
    endcase
  endfunction

  // edges are counted from the first one after rst_n rises, which starts the first sample
  int edge_count = -1;
  logic [2:0] edge_range;
  logic [1:0] edge_offset;
  logic [1:0] edge_tint;
  logic edge_saturated;
  logic edge_reported;

  always @(posedge clk) begin
    if (!rst_n) edge_count = -1;
    else edge_count++;
    edge_range = range_select;
    edge_offset = offset_select;
    edge_tint = tint_select;
    edge_saturated = saturated;
    edge_reported = converter_flag;
    if (edge_count > MAX_EDGES) $fatal(1, "the bench ran past %0d clocks", MAX_EDGES);
  end

  // scoreboard, one entry a sample
  localparam int MAX_SAMPLES = 8192;
  int sample = -1;
  int start_edge[MAX_SAMPLES];
  int sample_range[MAX_SAMPLES];
  int sample_offset[MAX_SAMPLES];
  int sample_clocks[MAX_SAMPLES];
  real sample_ioff[MAX_SAMPLES];
  bit expected_valid[MAX_SAMPLES];
  bit observed_valid[MAX_SAMPLES];
  bit flag_before_read[MAX_SAMPLES];
  bit flag_seen[MAX_SAMPLES];
  real read_col[MAX_SAMPLES];
  bit read_taken[MAX_SAMPLES];

  // windows that end a number of clocks after a sample boundary
  int window_start[$];
  int window_clocks[$];

  int phase_clocks;
  logic last_reset_n;
  int line_range;
  int line_offset;
  int previous_range;
  int previous_offset;

  event boundary;
  event read_done;

  function automatic bit changed(input int index);
    int range_before = (index == 0) ? BYPASS : sample_range[index - 1];
    int offset_before = (index == 0) ? OFF : sample_offset[index - 1];
    return sample_range[index] != range_before || sample_offset[index] != offset_before;
  endfunction

  function automatic bit windows_clear(input int edge_index);
    for (int i = 0; i < window_start.size(); i++)
      if (edge_index - window_start[i] < window_clocks[i]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic start_sample();
    int range_before, offset_before, range_earlier;
    if (sample >= 0) begin
      if (phase_clocks + 1 != RESET_LOW_CLOCKS + GUARD_CLOCKS + sample_clocks[sample] + READ_CLOCKS)
        fail($sformatf("sample %0d lasted %0d clocks", sample, phase_clocks + 1));
    end
    sample++;
    if (sample >= MAX_SAMPLES) $fatal(1, "more than %0d samples", MAX_SAMPLES);
    start_edge[sample] = edge_count;
    sample_range[sample] = decode_range(edge_range);
    sample_offset[sample] = decode_offset(edge_offset);
    sample_clocks[sample] = integrate_clocks(edge_tint);
    sample_ioff[sample] = offset_current;
    flag_before_read[sample] = 1'b0;
    flag_seen[sample] = 1'b0;
    read_taken[sample] = 1'b0;
    phase_clocks = 0;

    range_before = (sample == 0) ? BYPASS : sample_range[sample - 1];
    offset_before = (sample == 0) ? OFF : sample_offset[sample - 1];
    range_earlier = (sample < 2) ? BYPASS : sample_range[sample - 2];

    // power-up, a change into bypass and an offset change in bypass
    if (sample == 0 || (sample_range[sample] == BYPASS &&
        (range_before != BYPASS || sample_offset[sample] != offset_before))) begin
      window_start.push_back(edge_count);
      window_clocks.push_back(SETTLE_CLOCKS);
    end

    // the flag seen during the sample that just ended reports the one before it
    if (sample > 0 && flag_seen[sample - 1]) begin
      window_start.push_back(edge_count);
      window_clocks.push_back((range_before == BYPASS || range_earlier == BYPASS) ?
                              SETTLE_CLOCKS : SATURATED_CLOCKS);
    end

    while (window_start.size() > 0 && edge_count - window_start[0] >= SETTLE_CLOCKS) begin
      void'(window_start.pop_front());
      void'(window_clocks.pop_front());
    end
    -> boundary;
  endtask

  // outputs after each edge, seen half a clock later
  always @(negedge clk) begin
    if (!rst_n) begin
      sample = -1;
      window_start.delete();
      window_clocks.delete();
      previous_range = BYPASS;
      previous_offset = OFF;
      if ({reset_n, integrate, select, bypass_n, div4, div8, div16, div32, add, subtract,
           sample_valid, sample_done} !== 12'b0)
        fail("outputs are not parked while rst_n is low");
      last_reset_n = 1'b0;
    end else if (edge_count >= 0) begin
      if (edge_count == 0 || (last_reset_n === 1'b1 && reset_n === 1'b0)) start_sample();
      else phase_clocks++;
      last_reset_n = reset_n;
      check_cycle();
    end
  end

  task automatic check_cycle();
    int offset_in_sample = edge_count - start_edge[sample];
    int read_start = RESET_LOW_CLOCKS + GUARD_CLOCKS + sample_clocks[sample];
    bit expect_reset, expect_integrate, expect_select;
    int lines_range, lines_offset, range_count;

    // phases: two clocks of reset, one guard clock, integration, then the read
    expect_reset = offset_in_sample < RESET_LOW_CLOCKS;
    expect_integrate = offset_in_sample >= RESET_LOW_CLOCKS + GUARD_CLOCKS &&
                       offset_in_sample < read_start;
    expect_select = offset_in_sample >= read_start;
    if (reset_n !== !expect_reset || integrate !== expect_integrate || select !== expect_select)
      fail($sformatf("sample %0d clock %0d: reset_n %b integrate %b select %b", sample,
                     offset_in_sample, reset_n, integrate, select));
    if (reset_n === 1'b0 && integrate === 1'b1)
      fail($sformatf("sample %0d: reset and integrate overlap", sample));

    // range and offset lines: one range at a time, switched only while the reset is closed
    range_count = int'(bypass_n === 1'b0) + int'(div4) + int'(div8) + int'(div16) + int'(div32);
    if (range_count != 1 || (add === 1'b1 && subtract === 1'b1))
      fail($sformatf("sample %0d: range or offset lines %b%b%b%b%b %b%b", sample, bypass_n,
                     div4, div8, div16, div32, add, subtract));
    lines_range = (bypass_n === 1'b0) ? BYPASS : div4 ? DIV4 : div8 ? DIV8 : div16 ? DIV16 : DIV32;
    lines_offset = add ? ADD : subtract ? SUBTRACT : OFF;
    if (offset_in_sample == 0) begin
      if (lines_range != previous_range || lines_offset != previous_offset)
        fail($sformatf("sample %0d: lines changed before the reset closed", sample));
    end else if (lines_range != sample_range[sample] || lines_offset != sample_offset[sample])
      fail($sformatf("sample %0d clock %0d: lines show range %0d offset %0d, expected %0d %0d",
                     sample, offset_in_sample, lines_range, lines_offset, sample_range[sample],
                     sample_offset[sample]));
    previous_range = lines_range;
    previous_offset = lines_offset;

    // the converter's flag, one entry for each edge of the sample
    if (edge_saturated) begin
      flag_seen[sample] = 1'b1;
      if (offset_in_sample <= read_start) flag_before_read[sample] = 1'b1;
    end
    if (edge_reported && offset_in_sample > read_start)
      fail($sformatf("sample %0d clock %0d: the converter's flag came after select rose", sample,
                     offset_in_sample));

    if (offset_in_sample == read_start) begin
      expected_valid[sample] = !changed(sample) && !(sample > 0 && changed(sample - 1)) &&
                               sample >= 2 && !flag_before_read[sample] &&
                               windows_clear(start_edge[sample]);
      observed_valid[sample] = sample_valid;
    end
    if (sample_valid !== (expect_select && expected_valid[sample]))
      fail($sformatf("sample %0d clock %0d: sample_valid %b, expected %b", sample,
                     offset_in_sample, sample_valid, expect_select && expected_valid[sample]));
    if (sample_done !== (offset_in_sample == read_start + READ_CLOCKS - 1))
      fail($sformatf("sample %0d clock %0d: sample_done %b", sample, offset_in_sample,
                     sample_done));
    if (sample_done === 1'b1) begin
      read_col[sample] = col;
      read_taken[sample] = 1'b1;
      -> read_done;
    end
  endtask

  // The column converter flags a read outside its range's span and reports it report_delay
  // clocks into the next sample. A report after the edge on which select rises misses the
  // converter's deadline, and check_cycle fails it.
  int report_delay = 5;
  int report_first = -1;
  int report_last = -1;
  int reports = 0;

  function automatic real limit_col(input int range);
    real limit = (range == BYPASS) ? channel.BYPASS_FLOOR : channel.DIVIDED_CEILING;
    real level = (range == BYPASS) ? 1.85 : 0.65;
    return readout(level + channel.READ_PEDESTAL +
                   (limit - level) * channel.NODE_CAPACITANCE / channel.READ_CAPACITANCE);
  endfunction

  function automatic real full_scale(input int range);
    case (range)
      DIV4: return 0.5e-6;
      DIV8: return 1.0e-6;
      DIV16: return 2.0e-6;
      DIV32: return 4.0e-6;
      default: return 9.0e-9;
    endcase
  endfunction

  // span of the last settings, cached because each end takes 2000 integration steps
  int span_key_range = -1;
  int span_key_offset;
  real span_key_ioff;
  int span_key_clocks;
  real span_low;
  real span_high;

  // reads of -FS and +FS with the sample's own offset and tint; the highest gain spans 0 to +FS
  function automatic void find_span(input int index);
    real bottom, top;
    if (sample_range[index] == span_key_range && sample_offset[index] == span_key_offset &&
        sample_ioff[index] == span_key_ioff && sample_clocks[index] == span_key_clocks) return;
    span_key_range = sample_range[index];
    span_key_offset = sample_offset[index];
    span_key_ioff = sample_ioff[index];
    span_key_clocks = sample_clocks[index];
    bottom = expected_col(span_key_range, span_key_offset,
                          (span_key_range == BYPASS) ? 0.0 : -full_scale(span_key_range),
                          span_key_ioff, span_key_clocks);
    top = expected_col(span_key_range, span_key_offset, full_scale(span_key_range), span_key_ioff,
                       span_key_clocks);
    span_low = (bottom < top) ? bottom : top;
    span_high = (bottom < top) ? top : bottom;
  endfunction

  function automatic bit read_at_limit(input int index);
    if (sample_range[index] == BYPASS)
      return read_col[index] <= limit_col(BYPASS) + SATURATION_MARGIN;
    // With the offset off or subtracted, -FS can lie past the point where M2 stops conducting.
    // A node that did not move is flagged as well, because its read cannot tell how far past
    // -FS the input went.
    return read_col[index] >= limit_col(sample_range[index]) - SATURATION_MARGIN ||
           read_col[index] <= readout(0.65 + channel.READ_PEDESTAL) + SATURATION_MARGIN;
  endfunction

  // bypass reads only as high as zero current, so only its low end is checked
  function automatic bit read_outside_span(input int index);
    find_span(index);
    if (sample_range[index] == BYPASS) return read_col[index] < span_low;
    return read_col[index] < span_low || read_col[index] > span_high;
  endfunction

  function automatic bit read_saturated(input int index);
    return read_at_limit(index) || read_outside_span(index);
  endfunction

  task automatic report(input int delay);
    fork
      begin
        repeat (delay) @(negedge clk);
        converter_flag = 1'b1;
        @(negedge clk);
        converter_flag = 1'b0;
      end
    join_none
  endtask

  always @(read_done)
    if ((sample >= report_first && sample <= report_last) || read_saturated(sample)) begin
      reports++;
      report(report_delay);
    end

  // the model's own equations
  function automatic real readout(input real node);
    real x = node - channel.READOUT_REFERENCE;
    real y = channel.READOUT_OFFSET + channel.READOUT_GAIN * x + channel.READOUT_CURVATURE * x * x;
    if (y > channel.COL_HIGH) y = channel.COL_HIGH;
    if (y < channel.COL_LOW) y = channel.COL_LOW;
    return y;
  endfunction

  // the node's curvature is fitted in bypass, the output slope in r32
  function automatic real node_rate(input real x, input real current, input int range);
    if (range == BYPASS)
      return current / (channel.NODE_CAPACITANCE * (1.0 - channel.NODE_CURVATURE * x));
    if (range == DIV32)
      return current * (1.0 + channel.DIV32_OUTPUT_SLOPE * x) / channel.NODE_CAPACITANCE;
    return current / channel.NODE_CAPACITANCE;
  endfunction

  function automatic real expected_col(input int range, input int offset, input real current,
                                       input real ioff, input int clocks);
    int steps = 2000;
    real level = (range == BYPASS) ? 1.85 : 0.65;
    real ratio, sink, m2, node_current, step, x, k1, k2, k3, k4;
    case (range)
      DIV4: begin ratio = channel.RATIO_DIV4; sink = channel.SINK_DIV4; end
      DIV8: begin ratio = channel.RATIO_DIV8; sink = channel.SINK_DIV8; end
      DIV16: begin ratio = channel.RATIO_DIV16; sink = channel.SINK_DIV16; end
      DIV32: begin ratio = channel.RATIO_DIV32; sink = channel.SINK_DIV32; end
      default: begin ratio = 1.0; sink = 0.0; end
    endcase
    if (offset == ADD) m2 = current + channel.OFFSET_GAIN_ADD * ioff;
    else if (offset == SUBTRACT) m2 = current - channel.OFFSET_GAIN_SUBTRACT * ioff;
    else m2 = current + sink;
    if (m2 < 0.0) m2 = 0.0;
    node_current = (range == BYPASS) ? -m2 : m2 / ratio;

    step = clocks * PERIOD * 1.0e-9 / steps;
    x = 0.0;
    for (int i = 0; i < steps; i++) begin
      k1 = node_rate(x, node_current, range);
      k2 = node_rate(x + step * k1 / 2, node_current, range);
      k3 = node_rate(x + step * k2 / 2, node_current, range);
      k4 = node_rate(x + step * k3, node_current, range);
      x = x + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6;
      if (range == BYPASS && level + x < channel.BYPASS_FLOOR) x = channel.BYPASS_FLOOR - level;
      if (range != BYPASS && level + x > channel.DIVIDED_CEILING)
        x = channel.DIVIDED_CEILING - level;
    end
    return readout(level + channel.READ_PEDESTAL +
                   x * channel.NODE_CAPACITANCE / channel.READ_CAPACITANCE);
  endfunction

  // stimulus helpers; every input changes half a clock away from the edge that samples it
  task automatic apply(input int range, input int offset, input int tint);
    @(negedge clk);
    range_select = 3'(range);
    offset_select = 2'(offset);
    tint_select = 2'(tint);
  endtask

  task automatic wait_read(input int index);
    while (!(sample >= index && read_taken[index])) @(read_done);
  endtask

  // the sample in which inputs set now take effect
  function automatic int next_sample();
    return sample + 1;
  endfunction

  // samples first .. first + count - 1 invalid and the one after valid
  task automatic expect_invalid(input int first, input int count, input string what);
    wait_read(first + count);
    for (int i = first; i < first + count; i++)
      if (observed_valid[i]) fail($sformatf("%s: sample %0d of the window was valid", what,
                                            i - first + 1));
    if (!observed_valid[first + count])
      fail($sformatf("%s: the sample after %0d invalid ones was invalid", what, count));
  endtask

  task automatic check_read(input string what, input int range, input int offset,
                            input real current, input real ioff, input int tint);
    int index;
    real expected;
    offset_current = ioff;
    elec_current = current;
    apply(range, offset, tint);
    index = next_sample();
    // wait past every window, then take the first valid read
    do begin
      wait_read(index);
      index++;
    end while (!observed_valid[index - 1]);
    expected = expected_col(range, offset, current, ioff, integrate_clocks(2'(tint)));
    if (read_col[index - 1] > expected + TOLERANCE || read_col[index - 1] < expected - TOLERANCE)
      fail($sformatf("%s: col %.4f V, expected %.4f V", what, read_col[index - 1], expected));
  endtask

  // one sample with the input current driving the node to its limit
  task automatic overload(input real current, output int index);
    real normal = elec_current;
    @(boundary);
    index = sample;
    @(negedge clk);
    elec_current = current;
    wait_read(index);
    elec_current = normal;
  endtask

  int first;
  int index;
  int seed = 7;

  function automatic int draw(input int count);
    return int'($unsigned($random(seed)) % count);
  endfunction

  initial begin
    previous_range = BYPASS;
    previous_offset = OFF;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;

    // power-up at the highest gain: 4800 clocks, the first valid sample starts 8 x 616 clocks on
    expect_invalid(0, 8, "power-up");

    // the model in every range, with and without offset
    check_read("bypass", BYPASS, OFF, 4.5e-9, 0.0, 3);
    check_read("bypass add", BYPASS, ADD, 4.5e-9, 0.5e-9, 3);
    check_read("bypass subtract", BYPASS, SUBTRACT, 4.5e-9, 0.5e-9, 3);
    check_read("bypass 10 us", BYPASS, OFF, 6.0e-9, 0.0, 2);
    check_read("r4", DIV4, OFF, 0.4e-6, 0.0, 0);
    check_read("r4 add", DIV4, ADD, 0.4e-6, 50e-9, 0);
    check_read("r4 subtract", DIV4, SUBTRACT, 0.4e-6, 50e-9, 0);
    check_read("r8", DIV8, OFF, 0.8e-6, 0.0, 0);
    check_read("r8 add", DIV8, ADD, 0.8e-6, 0.1e-6, 0);
    check_read("r8 subtract", DIV8, SUBTRACT, 0.8e-6, 0.1e-6, 0);
    check_read("r16", DIV16, OFF, 1.6e-6, 0.0, 0);
    check_read("r16 add", DIV16, ADD, 1.6e-6, 0.2e-6, 0);
    check_read("r16 subtract", DIV16, SUBTRACT, 1.6e-6, 0.2e-6, 0);
    check_read("r32", DIV32, OFF, 3.2e-6, 0.0, 0);
    check_read("r32 add", DIV32, ADD, 3.2e-6, 0.4e-6, 0);
    check_read("r32 subtract", DIV32, SUBTRACT, 3.2e-6, 0.4e-6, 0);
    check_read("r32 5 us", DIV32, OFF, 0.8e-6, 0.0, 1);

    // two invalid samples after a change between divided ranges or of the offset there
    elec_current = 0.8e-6;
    offset_current = 0.1e-6;
    apply(DIV8, OFF, 0);
    first = next_sample();
    expect_invalid(first, 2, "r32 to r8");
    apply(DIV8, ADD, 0);
    first = next_sample();
    expect_invalid(first, 2, "r8 add on");
    apply(DIV16, SUBTRACT, 1);
    first = next_sample();
    expect_invalid(first, 2, "r16 subtract, 5 us");

    // a tint change alone keeps every sample valid
    apply(DIV16, SUBTRACT, 0);
    first = next_sample();
    expect_invalid(first, 0, "tint 5 to 1 us");
    wait_read(first + 3);
    for (int i = first; i <= first + 3; i++)
      if (!observed_valid[i]) fail("tint change: a sample was marked invalid");

    // unknown codes: range 5 to 7 is r32, both offsets at once is none
    apply(5, 3, 0);
    first = next_sample();
    expect_invalid(first, 2, "range code 5");
    apply(7, OFF, 0);
    first = next_sample();
    wait_read(first + 2);
    if (!observed_valid[first] || !observed_valid[first + 2])
      fail("range code 7 after 5 counted as a change");

    // divided overloads: the next sample and 240 clocks after the one that reports it
    elec_current = 0.4e-6;
    offset_current = 0.0;
    wait_read(next_sample());
    report_delay = 5;
    overload(60e-6, index);
    if (!read_saturated(index)) fail("r32: the overload did not saturate the read");
    expect_invalid(index + 1, 7, "r32 overload, 1 us");

    // the converter's deadline is the edge that raises select, and a report on it still counts
    report_delay = RESET_LOW_CLOCKS + GUARD_CLOCKS + 24;
    overload(60e-6, index);
    expect_invalid(index + 1, 7, "r32 overload, flag as select rises");
    report_delay = 0;
    overload(60e-6, index);
    expect_invalid(index + 1, 7, "r32 overload, flag at the boundary");

    // a flag past the deadline cannot withdraw its sample, but the samples after it are invalid
    @(boundary);
    index = sample;
    repeat (RESET_LOW_CLOCKS + GUARD_CLOCKS + sample_clocks[index]) @(negedge clk);
    stimulus_flag = 1'b1;
    @(negedge clk);
    stimulus_flag = 1'b0;
    wait_read(index);
    if (!observed_valid[index]) fail("flag past the deadline: its sample was withdrawn");
    expect_invalid(index + 1, 6, "flag past the deadline");

    // an underrange: r32 at -6 uA with its 5.2 uA add offset, past -FS
    check_read("r32 add 5.2 uA", DIV32, ADD, 0.0, 1.3e-6, 0);
    report_delay = 5;
    overload(-6e-6, index);
    if (!read_outside_span(index)) fail("r32 -6 uA: the read was not below -FS");
    expect_invalid(index + 1, 7, "r32 underrange");

    elec_current = 0.4e-6;
    apply(DIV4, OFF, 0);
    first = next_sample();
    expect_invalid(first, 2, "r32 to r4");
    report_delay = 10;
    overload(8e-6, index);
    if (!read_saturated(index)) fail("r4: the overload did not saturate the read");
    expect_invalid(index + 1, 7, "r4 overload");

    // at 25 us a sample is longer than the 240 clocks; the standing sink alone would saturate
    // r32, so the offset is subtracted
    offset_current = 0.06e-6;
    apply(DIV32, SUBTRACT, 3);
    first = next_sample();
    expect_invalid(first, 2, "r32, 25 us");
    report_delay = 100;
    overload(10e-6, index);
    expect_invalid(index + 1, 2, "r32 overload, 25 us");

    // a flag held over many samples, then the window after the last report
    apply(DIV16, OFF, 0);
    first = next_sample();
    report_delay = 3;
    report_first = first + 2;
    report_last = first + 10;
    expect_invalid(first, 2, "r32 to r16");
    expect_invalid(first + 3, 15, "r16 flag held");

    // bypass: the 200 us window after a saturated sample
    elec_current = 4.5e-9;
    apply(BYPASS, OFF, 3);
    first = next_sample();
    expect_invalid(first, 8, "r16 to bypass");
    report_delay = 40;
    overload(12e-9, index);
    if (!read_outside_span(index) || read_at_limit(index))
      fail("bypass 12 nA: the read was not between the floor and full scale");
    expect_invalid(index + 1, 9, "bypass past full scale");
    overload(20e-9, index);
    if (!read_saturated(index)) fail("bypass: the overload did not saturate the read");
    expect_invalid(index + 1, 9, "bypass overload");

    // 200 us at 1 us samples, counted from the boundary after the report
    apply(BYPASS, OFF, 0);
    first = next_sample();
    expect_invalid(first, 0, "bypass tint 25 to 1 us");
    report_delay = 2;
    overload(400e-9, index);
    if (!read_saturated(index)) fail("bypass 1 us: the overload did not saturate the read");
    expect_invalid(index + 1, 121, "bypass overload, 1 us");

    // a saturated bypass sample followed by a change into r32 keeps the long window
    report_delay = 2;
    @(boundary);
    index = sample;
    @(negedge clk);
    elec_current = 400e-9;
    apply(DIV32, OFF, 0);
    wait_read(index);
    elec_current = 1.0e-6;
    if (!read_saturated(index)) fail("bypass 1 us: the overload did not saturate the read");
    expect_invalid(index + 1, 121, "bypass overload, then r32");

    // an offset change at the highest gain
    elec_current = 4.5e-9;
    offset_current = 0.5e-9;
    apply(BYPASS, ADD, 3);
    first = next_sample();
    expect_invalid(first, 8, "r32 to bypass add");
    apply(BYPASS, OFF, 3);
    first = next_sample();
    expect_invalid(first, 8, "bypass add off");

    // random changes and flags at random times, judged by the scoreboard alone
    repeat (60) begin
      repeat (1 + draw(200)) @(negedge clk);
      case (draw(4))
        0: range_select = 3'(draw(8));
        1: offset_select = 2'(draw(4));
        2: tint_select = 2'(draw(3));
        default: begin
          stimulus_flag = 1'b1;
          @(negedge clk);
          stimulus_flag = 1'b0;
        end
      endcase
    end
    wait_read(sample + 1);

    if (reports == 0) fail("the converter never reported a saturated read");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
