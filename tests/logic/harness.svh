// Ports of xo_search, the instance and its 16 MHz clock, shared by every bench
localparam real Period = 62.5;
localparam real CmpDelay = 20.0;

logic       clk = 1'b0;
logic       rst_n = 1'b0;
logic [3:0] wait_sel = 4'd0;
logic       cmp_out = 1'b0;
logic       leg_en;
logic [4:0] code;
logic       locked;
logic       amp_low;
logic       det_rst;
logic       sample;
logic       strobe;

xo_search dut (.*);

always #(Period / 2) clk = ~clk;
