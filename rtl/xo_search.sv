`timescale 1ns/1ps

// Amplitude search for the Pierce core. We run one wait at full drive to get
// the crystal going, switch the extra leg off and then spend five waits on a
// binary search for the largest DAC code whose amplitude still fails the
// comparator. The code one above it is locked and every register stops.
module xo_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] wait_sel,
    input  logic       cmp_out,
    output logic       leg_en,
    output logic [4:0] code,
    output logic       locked,
    output logic       amp_low,
    output logic       det_rst,
    output logic       sample,
    output logic       strobe
);

  localparam int CountBits = 20;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       run_n;
  logic       release_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];
  assign release_edge = reset_sync[0] & ~reset_sync[1];

  // Wait length, captured at release
  logic [3:0] wait_sel_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wait_sel_q <= '0;
    else if (release_edge) wait_sel_q <= wait_sel;
  end

  // Window positions inside one wait
  logic [CountBits:0] wait_last;
  logic [CountBits:0] det_start;
  logic [CountBits:0] det_end;
  logic [CountBits:0] sample_end;
  logic [CountBits:0] strobe_start;

  always_comb begin
    wait_last    = ((CountBits + 1)'(1) << (wait_sel_q + 5'd5)) - 1'b1;
    det_start    = (wait_last + 1'b1) - ((wait_last + 1'b1) >> 2);
    det_end      = det_start + 2'd2;
    sample_end   = wait_last - 3'd5;
    strobe_start = wait_last - 1'b1;
  end

  // Gray-coded wait counter
  logic [CountBits-1:0] wait_gray;
  logic [CountBits:0]   count;
  logic [CountBits:0]   count_next;
  logic                 wait_done;

  always_comb begin
    count = {1'b0, wait_gray};
    count = count ^ (count >> 1);
    count = count ^ (count >> 2);
    count = count ^ (count >> 4);
    count = count ^ (count >> 8);
    count = count ^ (count >> 16);
    wait_done  = count >= wait_last;
    count_next = wait_done ? '0 : count + 1'b1;
  end

  // Decision at the end of a wait
  // A pass needs a clean 1 on cmp_out, so an x or z falls into the else
  // branch in simulation and is taken as a fail.
  logic [4:0] search;
  logic [4:0] trial_bit;
  logic [4:0] search_kept;

  always_comb begin
    if (cmp_out) search_kept = search;
    else search_kept = search | trial_bit;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      wait_gray <= '0;
      search    <= '0;
      trial_bit <= 5'b10000;
      leg_en    <= 1'b1;
      code      <= 5'd31;
      locked    <= 1'b0;
      amp_low   <= 1'b0;
      det_rst   <= 1'b0;
      sample    <= 1'b1;
      strobe    <= 1'b0;
    end else if (!locked) begin
      wait_gray <= count_next[CountBits-1:0] ^ (count_next[CountBits-1:0] >> 1);
      det_rst   <= (count_next >= det_start) && !(count_next >= det_end);
      sample    <= !(count_next >= sample_end);
      strobe    <= (count_next >= strobe_start) && !(count_next >= wait_last);

      if (wait_done) begin
        if (leg_en) begin
          leg_en <= 1'b0;
          code   <= search | trial_bit;
        end else if (trial_bit[0]) begin
          locked  <= 1'b1;
          search  <= search_kept;
          if (&search_kept) begin
            code    <= 5'd31;
            amp_low <= 1'b1;
          end else begin
            code <= search_kept + 1'b1;
          end
        end else begin
          search    <= search_kept;
          trial_bit <= trial_bit >> 1;
          code      <= search_kept | (trial_bit >> 1);
        end
      end
    end
  end

endmodule
