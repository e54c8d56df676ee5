`timescale 1ns/1ps

// Wait counter bench: one register bit per count step (DR10)
module tb_gray;

  localparam int  CountBits = 20;

  `include "harness.svh"

  int failures = 0;
  int expect_bits = 1;
  int threshold = 0;

  always @(posedge strobe) begin
    if (leg_en || code >= threshold) cmp_out <= #(CmpDelay) 1'b1;
    else cmp_out <= #(CmpDelay) 1'b0;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0t wait_sel=%0d %s", $time, wait_sel, what);
  endtask

  // Watch the counter for a number of cycles after release
  // We count the steps and the wraps from N-1 back to 0, and after the lock
  // the counter must stay frozen.
  task automatic run(input int select, input int t, input int cycles, input int want_steps,
                     input int want_wraps);
    int length;
    int steps;
    int wraps;
    int count;
    logic [CountBits-1:0] previous;
    logic [CountBits-1:0] present;
    length    = 1 << (select + 5);
    threshold = t;
    steps     = 0;
    wraps     = 0;
    count     = 0;

    @(posedge clk);
    #(Period * 0.6) rst_n = 1'b0;
    wait_sel = 4'(select);
    repeat (3) @(negedge clk);
    if (dut.wait_gray !== '0) fail("counter not cleared in reset");
    rst_n = 1'b1;
    previous = dut.wait_gray;

    repeat (cycles) begin
      @(negedge clk);
      present = dut.wait_gray;
      if ($isunknown(present)) fail("unknown counter");
      else if (present !== previous) begin
        steps++;
        if ($countones(present ^ previous) != expect_bits)
          fail($sformatf("step %h -> %h changes %0d bits", previous, present,
                         $countones(present ^ previous)));
        count = (count + 1) % length;
        if (present !== CountBits'(count ^ (count >> 1)))
          fail($sformatf("counter %h, want Gray code of %0d", present, count));
        if (count == 0) wraps++;
      end
      previous = present;
    end

    if (steps != want_steps) fail($sformatf("%0d steps, want %0d", steps, want_steps));
    if (wraps != want_wraps) fail($sformatf("%0d wraps, want %0d", wraps, want_wraps));
    $display("wait_sel = %0d steps = %0d wraps = %0d", select, steps, wraps);
  endtask

  initial begin
    void'($value$plusargs("expect_bits=%d", expect_bits));

    // Whole searches, then the longest wait through one wrap
    run(0, 12, 6 * 32 + 40, 6 * 32, 6);
    run(1, 0, 6 * 64 + 40, 6 * 64, 6);
    run(2, 32, 6 * 128 + 40, 6 * 128, 6);
    run(3, 21, 6 * 256 + 40, 6 * 256, 6);
    run(15, 12, (1 << 20) + 40, (1 << 20) + 38, 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
