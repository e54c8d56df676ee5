`timescale 1ns/1ps

// Testbench-only shell of xo_search for ngspice's d_cosim. It gives the logic
// the power-up state that the level-sensitive clear gives in silicon.
module xo_search_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] wait_sel,
    input  logic       cmp_out,
    output logic       leg_en_n,
    output logic [4:0] code_n,
    output logic       locked,
    output logic       amp_low,
    output logic       det_rst,
    output logic       sample_n,
    output logic       strobe
);

  // Reset edge at time 0
  // Icarus gets rst_n low before time 0, so the clear, which acts on a falling
  // edge, would never see one. We hold the logic's reset high until every
  // process waits on it and then let it follow rst_n, all within time 0.
  logic hold_off = 1'b1;
  logic search_rst_n;

  initial #0 hold_off = 1'b0;

  assign search_rst_n = rst_n | hold_off;

  // Outputs that are high in reset leave inverted
  // d_cosim drives every output low at the operating point and until the
  // first time step, so these must read 0 in reset. The deck inverts them back.
  logic       leg_en;
  logic [4:0] code;
  logic       sample;

  xo_search search (
      .clk,
      .rst_n(search_rst_n),
      .wait_sel,
      .cmp_out,
      .leg_en,
      .code,
      .locked,
      .amp_low,
      .det_rst,
      .sample,
      .strobe
  );

  assign leg_en_n = ~leg_en;
  assign code_n   = ~code;
  assign sample_n = ~sample;

endmodule
