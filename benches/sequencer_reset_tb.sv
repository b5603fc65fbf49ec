`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 41.667;
  localparam int SETTLE_CLOCKS = 4800;
  localparam int LONGEST_SAMPLE_CLOCKS = 616;

  // A hold is counted from the boundary that takes its settings, and it outlasts the 200 us window
  // by three of the longest samples, enough for a window that starts one sample late.
  localparam int HOLD_CLOCKS = SETTLE_CLOCKS + 3 * LONGEST_SAMPLE_CLOCKS;
  localparam int HOLDS = 6;

  localparam int BYPASS = 0;
  localparam int DIV8 = 2;
  localparam int DIV32 = 4;
  localparam int OFF = 0;
  localparam int ADD = 1;
  localparam int SUBTRACT = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [2:0] range_select = 3'd0;
  logic [1:0] offset_select = 2'd0;
  logic [1:0] tint_select = 2'd0;
  logic saturated = 1'b0;

  logic reset_n, integrate, select, bypass_n, div4, div8, div16, div32, add, subtract;
  logic sample_valid, sample_done;

  int unknown_outputs = 0;
  int checks = 0;
  bit armed = 1'b0;
  bit valid_seen = 1'b0;
  int seed = 3;

  always #(PERIOD / 2) clk = !clk;

  tia_sequencer sequencer (
      .clk, .rst_n, .range_select, .offset_select, .tint_select, .saturated,
      .reset_n, .integrate, .select, .bypass_n, .div4, .div8, .div16, .div32, .add, .subtract,
      .sample_valid, .sample_done
  );

  wire [11:0] outputs = {reset_n, integrate, select, bypass_n, div4, div8, div16, div32, add,
                         subtract, sample_valid, sample_done};

  task automatic check();
    checks++;
    for (int i = 0; i < 12; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    if (sample_valid === 1'b1) valid_seen = 1'b1;
  endtask

  // both clock edges, and just after each edge, once reset has first been asserted
  always @(clk) if (armed) begin
    check();
    #1 check();
  end

  function automatic int draw(input int count);
    return int'($unsigned($random(seed)) % count);
  endfunction

  // settings and flags at random, one draw in odds a clock, away from the sampling edge
  task automatic run(input int clocks, input int odds);
    repeat (clocks) begin
      @(negedge clk);
      case (draw(odds))
        0: range_select = 3'(draw(8));
        1: offset_select = 2'(draw(4));
        2: tint_select = 2'(draw(4));
        3: saturated = 1'b1;
        default: saturated = 1'b0;
      endcase
    end
  endtask

  // A register left out of the reset shows as X on sample_valid only once every window has ended,
  // so a hold in which sample_valid never went high counts as one unknown output.
  task automatic hold(input int range, input int offset, input int tint);
    @(negedge clk);
    range_select = 3'(range);
    offset_select = 2'(offset);
    tint_select = 2'(tint);
    saturated = 1'b0;

    // the sample in progress keeps the old settings, so its read is not counted
    for (int i = 0; i < LONGEST_SAMPLE_CLOCKS && sample_done !== 1'b1; i++) @(negedge clk);
    @(posedge clk);
    #2 valid_seen = 1'b0;

    repeat (HOLD_CLOCKS) @(negedge clk);
    if (!valid_seen) begin
      unknown_outputs++;
      $display("no valid sample in %0d clocks at range %0d, offset %0d, tint %0d", HOLD_CLOCKS,
               range, offset, tint);
    end
  endtask

  initial begin
    // the flip-flops power up unknown; reset is asserted between clock edges
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b0;
    armed = 1'b1;
    #0.001 check();
    repeat (4) @(posedge clk);
    #5 rst_n = 1'b1;
    hold(BYPASS, OFF, 3);
    hold(DIV8, ADD, 0);
    run(6000, 2000);

    // again in the middle of an integration, then released at once
    for (int i = 0; i < LONGEST_SAMPLE_CLOCKS && integrate !== 1'b1; i++) @(negedge clk);
    repeat (10) @(negedge clk);
    #9 rst_n = 1'b0;
    #0.001 check();
    #3 rst_n = 1'b1;
    hold(BYPASS, ADD, 0);
    hold(DIV32, SUBTRACT, 1);
    run(2000, 2000);

    // held over several samples while the inputs keep changing
    #11 rst_n = 1'b0;
    #0.001 check();
    run(200, 10);
    #13 rst_n = 1'b1;
    hold(BYPASS, OFF, 2);
    hold(DIV32, OFF, 3);

    if (checks < 4 * HOLDS * HOLD_CLOCKS) $fatal(1, "only %0d checks were made", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
