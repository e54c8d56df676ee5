* the die: every run of a sample simulates this same netlist, so its runs share one draw
xdac ibias leg_en d0 d1 d2 d3 d4 dac_out vdd 0 xo_dac
xpeak xi_die det rep det_rst ibias vdd 0 xo_peak
xcomp det rep vref sample strobe cmp_out vdd 0 xo_comp
xcore xi_die xo_die mid 0 xo_core
xshift clk leg_en mid vdd 0 xo_shift
xsq xi_die clk_out vdd 0 xo_squarer
xbclk clk clk_out vdd 0 sg13g2_buf_1

* the logic's outputs held at one code, detector and comparator idle
vleg leg_en 0 {vdd*leg}
vd0 d0 0 {vdd*(code - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4 0 {vdd*floor(code/16)}
vdr det_rst 0 0
vsam sample 0 {vdd}
vstb strobe 0 0
vref vref 0 0.314

* the DAC reaches the core through rlink; its own sweep moves it onto a fixed drain
rlink dac_out xo_die 1m
rprobe dac_out probe 1e12
vprobe probe 0 0.6

* pads
xip xi_die xi_pin vdd 0 xo_pad
xop xo_die xo_pin vdd 0 xo_pad
