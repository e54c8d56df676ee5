`timescale 1ns/1ps

// Search bench: every threshold code, three wait lengths, cycle-exact reference
module tb_search;

  localparam int  Waits = 6;
  localparam logic [10:0] ResetOutputs = 11'b1_11111_0_0_0_1_0;

  `include "harness.svh"

  int   failures = 0;
  int   runs = 0;
  int   expect_shift = 0;
  int   threshold = 0;
  logic fail_level = 1'b0;

  // Amplitude model
  // The comparator decides on the rising strobe and answers CmpDelay later.
  // A fail is driven as 0, x or z so that only a clean 1 may pass.
  always @(posedge strobe) begin
    if (leg_en || code >= threshold) cmp_out <= #(CmpDelay) 1'b1;
    else cmp_out <= #(CmpDelay) fail_level;
  end

  // Sample edges for the wait length
  realtime sample_falls[$];
  realtime lock_time;
  realtime leg_off_time;

  always @(negedge sample) sample_falls.push_back($realtime);
  always @(posedge locked) lock_time = $realtime;
  always @(negedge leg_en) leg_off_time = $realtime;

  // Reference search
  logic [4:0] trial_code[1:5];
  logic [4:0] lock_code;
  logic       lock_low;

  task automatic plan(input int t);
    int c;
    int b;
    c = 0;
    for (int w = 1; w <= 5; w++) begin
      b = 5 - w;
      trial_code[w] = 5'(c | (1 << b));
      if ((c | (1 << b)) < t) c = c | (1 << b);
    end
    lock_low  = (c == 31);
    lock_code = 5'(((c == 31) ? 31 : c + 1) + expect_shift);
  endtask

  function automatic logic [10:0] outputs();
    return {leg_en, code, locked, amp_low, det_rst, sample, strobe};
  endfunction

  task automatic report(input string what, input logic [10:0] want);
    failures++;
    if (failures <= 20)
      $display("FAIL %s t=%0t T=%0d wait_sel=%0d got %b want %b", what, $time,
               threshold, wait_sel, outputs(), want);
  endtask

  task automatic check_cycle(input int m, input int length);
    int         w;
    int         n;
    logic [10:0] want;
    w = m / length;
    n = m % length;
    if (w < Waits)
      want = {w == 0, (w == 0) ? 5'd31 : trial_code[w], 1'b0, 1'b0,
              n == 3 * length / 4 || n == 3 * length / 4 + 1,
              n < length - 6, n == length - 2};
    else
      want = {1'b0, lock_code, 1'b1, lock_low, 1'b0, 1'b1, 1'b0};
    if (outputs() !== want) report($sformatf("cycle %0d", m), want);
  endtask

  task automatic check_wait_length(input int length);
    real cycles;
    if (sample_falls.size() != Waits) begin
      failures++;
      $display("FAIL T=%0d wait_sel=%0d saw %0d sample falls", threshold, wait_sel,
               sample_falls.size());
      return;
    end
    for (int i = 1; i < Waits; i++) begin
      cycles = (sample_falls[i] - sample_falls[i-1]) / Period;
      if (cycles < length - 0.01 || cycles > length + 0.01) begin
        failures++;
        $display("FAIL T=%0d wait_sel=%0d wait %0d lasted %0.2f cycles", threshold,
                 wait_sel, i, cycles);
      end
    end
    cycles = (lock_time - leg_off_time) / Period;
    if (cycles < 5 * length - 0.01 || cycles > 5 * length + 0.01) begin
      failures++;
      $display("FAIL T=%0d wait_sel=%0d trials lasted %0.2f cycles", threshold, wait_sel,
               cycles);
    end
  endtask

  task automatic run(input int t, input int select, input logic level);
    int length;
    length     = 1 << (select + 5);
    threshold  = t;
    fail_level = level;
    plan(t);

    // Reset in the middle of a cycle
    @(posedge clk);
    #(Period * 0.3) rst_n = 1'b0;
    #1;
    if (outputs() !== ResetOutputs) report("reset", ResetOutputs);
    wait_sel = 4'(select);
    repeat (3) begin
      @(negedge clk);
      if (outputs() !== ResetOutputs) report("reset", ResetOutputs);
    end
    sample_falls.delete();
    lock_time    = 0;
    leg_off_time = 0;
    rst_n        = 1'b1;

    // First synchroniser edge, then cycle 0 of the first wait
    @(negedge clk);
    if (outputs() !== ResetOutputs) report("release", ResetOutputs);
    for (int m = 0; m < Waits * length + 24; m++) begin
      @(negedge clk);
      check_cycle(m, length);
    end
    check_wait_length(length);
    runs++;
  endtask

  initial begin
    logic level;
    void'($value$plusargs("expect_shift=%d", expect_shift));
    for (int select = 0; select <= 2; select++)
      for (int t = 0; t <= 32; t++) begin
        case ((t + select) % 3)
          0: level = 1'b0;
          1: level = 1'bx;
          default: level = 1'bz;
        endcase
        run(t, select, level);
      end
    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
