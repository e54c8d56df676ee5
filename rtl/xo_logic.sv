`timescale 1ns/1ps

// xo_search behind the kit clock gate that stops its clock once locked
module xo_logic (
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

  logic clk_enable;
  logic clk_gated;

  // Clock gate
  // The same two kit cells sit in the SPICE top level. A reset clears locked
  // asynchronously, which opens the gate again at the next low phase of clk.
  sg13g2_inv_1 enable_inverter (
      .A(locked),
      .Y(clk_enable)
  );

  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(clk_enable),
      .GCLK(clk_gated)
  );

  xo_search search (
      .clk(clk_gated),
      .rst_n,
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

endmodule
