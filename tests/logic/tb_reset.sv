`timescale 1ns/1ps

// Reset bench: no unknown output from the first reset on, with cmp_out unknown
module tb_reset;

  localparam real Period = 62.5;
  localparam real CmpDelay = 20.0;
  localparam int  Length = 32;
  localparam int  Threshold = 12;
  localparam logic [10:0] ResetOutputs = 11'b1_11111_0_0_0_1_0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] wait_sel = 4'd0;
  logic       cmp_out = 1'bx;
  logic       leg_en;
  logic [4:0] code;
  logic       locked;
  logic       amp_low;
  logic       det_rst;
  logic       sample;
  logic       strobe;

  xo_search dut (.*);

  always #(Period / 2) clk = ~clk;

  int   x_outputs = 0;
  int   failures = 0;
  bit   checking = 1'b0;
  bit   skip_reset = 1'b0;
  int   strobe_index = 0;
  bit   forced[1:6];
  logic forced_level[1:6];

  function automatic logic [10:0] outputs();
    return {leg_en, code, locked, amp_low, det_rst, sample, strobe};
  endfunction

  function automatic int unknown_bits();
    logic [10:0] value;
    int          count;
    value = outputs();
    count = 0;
    for (int i = 0; i < 11; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  // Unknown outputs, twice a cycle and on every change
  always @(posedge clk) if (checking) #1 x_outputs += unknown_bits();
  always @(negedge clk) if (checking) x_outputs += unknown_bits();
  always @(leg_en, code, locked, amp_low, det_rst, sample, strobe)
    if (checking) x_outputs += unknown_bits();

  // Amplitude model, with chosen decisions forced to x or z
  always @(posedge strobe) begin
    strobe_index++;
    if (strobe_index <= 6 && forced[strobe_index])
      cmp_out <= #(CmpDelay) forced_level[strobe_index];
    else if (leg_en || code >= Threshold) cmp_out <= #(CmpDelay) 1'b1;
    else cmp_out <= #(CmpDelay) 1'b0;
  end

  task automatic assert_reset(input real phase);
    @(posedge clk);
    #(Period * phase);
    cmp_out = 1'bx;
    if (!skip_reset) rst_n = 1'b0;
    #1;
    checking = 1'b1;
    if (outputs() !== ResetOutputs) begin
      failures++;
      $display("FAIL reset t=%0t got %b", $time, outputs());
    end
  endtask

  task automatic force_decision(input int index, input logic level);
    forced[index] = 1'b1;
    forced_level[index] = level;
  endtask

  task automatic release_reset();
    @(negedge clk);
    strobe_index = 0;
    rst_n = 1'b1;
  endtask

  task automatic expect_lock(input logic [4:0] want);
    for (int i = 0; i < 7 * Length + 8 && locked !== 1'b1; i++) @(negedge clk);
    repeat (20) @(negedge clk);
    if (locked !== 1'b1 || code !== want || amp_low !== 1'b0) begin
      failures++;
      $display("FAIL lock t=%0t locked %b code %0d want %0d", $time, locked, code, want);
    end
  endtask

  initial begin
    skip_reset = $test$plusargs("skip_reset");
    repeat (3) @(posedge clk);

    // Power-up reset, first two decisions unknown
    assert_reset(0.4);
    repeat (4) @(negedge clk);
    force_decision(1, 1'bx);
    force_decision(2, 1'bx);
    release_reset();
    expect_lock(5'd17);

    // Reset while locked, again in mid-search, then a floating decision at code 12
    assert_reset(0.7);
    repeat (3) @(negedge clk);
    release_reset();
    repeat (Length + 10) @(negedge clk);
    assert_reset(0.15);
    repeat (2) @(negedge clk);
    for (int i = 1; i <= 6; i++) forced[i] = 1'b0;
    force_decision(4, 1'bz);
    release_reset();
    expect_lock(5'd13);

    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
