* NERITE-CLOCK top level, hand-written
.subckt nerite_clock xi xo ibias vref rst_n wait_sel0 wait_sel1 wait_sel2 wait_sel3 clk_out
+ code0 code1 code2 code3 code4 locked amp_low vdd vss

* analog blocks
xcore xi xo mid vss xo_core
xshift clk leg_en mid vdd vss xo_shift
xdac ibias leg_en d0 d1 d2 d3 d4 xo vdd vss xo_dac
xpeak xi det rep det_rst ibias vdd vss xo_peak
xcomp det rep vref sample strobe cmp_out vdd vss xo_comp
xsq xi clk_out vdd vss xo_squarer

* search logic and the cells that join it to the analog blocks
xlogic clk_gated rst_n wait_sel0 wait_sel1 wait_sel2 wait_sel3 cmp_l
+ leg_l code0 code1 code2 code3 code4 locked amp_low det_rst_l sample_l strobe_l vdd vss xo_search
xbclk clk clk_out vdd vss sg13g2_buf_1
xbcmp cmp_l cmp_out vdd vss sg13g2_buf_1
xbleg leg_en leg_l vdd vss sg13g2_buf_1
xbd0 d0 code0 vdd vss sg13g2_buf_1
xbd1 d1 code1 vdd vss sg13g2_buf_1
xbd2 d2 code2 vdd vss sg13g2_buf_1
xbd3 d3 code3 vdd vss sg13g2_buf_1
xbd4 d4 code4 vdd vss sg13g2_buf_1
xbrst det_rst det_rst_l vdd vss sg13g2_buf_1
xbsam sample sample_l vdd vss sg13g2_buf_1
xbstb strobe strobe_l vdd vss sg13g2_buf_1

* logic clock gate
* The gate sits on the logic's clock alone. xo_shift's pump stays on clk to keep the rail up once
* locked. The gate's latch is transparent while clk is low, as it is at the operating point, and
* starts open.
xinvlock clk_enable locked vdd vss sg13g2_inv_1
xgate clk_gated clk clk_enable vdd vss sg13g2_lgcp_1
.ends nerite_clock
