`timescale 1ns/1ps

// wait_sel bench: the length is taken at reset release only (DR11)
module tb_wait_sel;

  localparam int  Waits = 6;
  localparam int  Threshold = 12;

  `include "harness.svh"

  int failures = 0;
  int expect_scale = 1;

  always @(posedge strobe) begin
    if (leg_en || code >= Threshold) cmp_out <= #(CmpDelay) 1'b1;
    else cmp_out <= #(CmpDelay) 1'b0;
  end

  realtime sample_falls[$];
  realtime release_time;
  realtime lock_time;

  always @(negedge sample) sample_falls.push_back($realtime);
  always @(posedge locked) lock_time = $realtime;

  function automatic bit near(input real value, input real target);
    return value > target - 0.01 && value < target + 0.01;
  endfunction

  // One search with wait_sel rewritten at the given cycles after release
  int change_at[$];
  int change_to[$];


  task automatic run(input int in_reset, input int at_release);
    int  length;
    int  cycle;
    real cycles;
    length = expect_scale * (1 << (at_release + 5));

    @(posedge clk);
    #(Period * 0.3) rst_n = 1'b0;
    wait_sel = 4'(in_reset);
    repeat (2) @(negedge clk);
    wait_sel = 4'(at_release);
    @(negedge clk);
    sample_falls.delete();
    lock_time = 0;
    rst_n = 1'b1;
    release_time = $realtime;

    cycle = 0;
    for (int i = 0; i < change_at.size(); i++) begin
      while (cycle < change_at[i]) begin
        @(negedge clk);
        cycle++;
      end
      wait_sel = 4'(change_to[i]);
    end
    while (cycle < 7 * length && locked !== 1'b1) begin
      @(negedge clk);
      cycle++;
    end

    if (sample_falls.size() != Waits) begin
      failures++;
      $display("FAIL wait_sel=%0d: %0d sample falls", at_release, sample_falls.size());
    end else begin
      for (int i = 1; i < Waits; i++) begin
        cycles = (sample_falls[i] - sample_falls[i-1]) / Period;
        if (!near(cycles, length)) begin
          failures++;
          $display("FAIL wait_sel=%0d: wait %0d lasted %0.2f cycles, want %0d", at_release,
                   i, cycles, length);
        end
      end
    end

    // Two synchroniser edges pass before the first wait
    cycles = (lock_time - release_time) / Period;
    if (!near(cycles, Waits * length + 1.5)) begin
      failures++;
      $display("FAIL wait_sel=%0d: lock after %0.2f cycles, want %0.1f", at_release, cycles,
               Waits * length + 1.5);
    end
    if (locked !== 1'b1 || code !== 5'(Threshold)) begin
      failures++;
      $display("FAIL wait_sel=%0d: locked %b code %0d", at_release, locked, code);
    end
    $display("wait_sel = %0d wait_cycles = %0.2f", at_release,
             sample_falls.size() > 1 ? (sample_falls[1] - sample_falls[0]) / Period : 0.0);
  endtask

  initial begin
    void'($value$plusargs("expect_scale=%d", expect_scale));

    // Changes in the first cycles, inside a wait and at wait boundaries
    // The value is taken on the second edge after release, so the first
    // change comes at the falling edge that follows it.
    change_at = '{2, 40, 64, 300};
    change_to = '{0, 3, 15, 2};
    run(0, 1);
    change_at = '{2, 3, 127, 500};
    change_to = '{1, 0, 7, 3};
    run(3, 2);
    change_at = '{2, 31, 32, 100};
    change_to = '{3, 1, 15, 4};
    run(2, 0);
    change_at = '{5, 255, 256, 1000};
    change_to = '{0, 2, 1, 15};
    run(0, 3);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
