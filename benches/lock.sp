* lock: whole circuit with the search logic in co-simulation, Q = 30 crystal, wait_sel = 1
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice

* search logic: the RTL in Icarus through d_cosim, with bridges at vdd/2 and a kit buffer on every
* output, so the analog blocks see cell edges and no input is ever UNKNOWN
.subckt xo_search clk rst_n ws0 ws1 ws2 ws3 cmp leg c0 c1 c2 c3 c4 locked amp_low det_rst sample
+ strobe vdd vss
ain [clk rst_n ws3 ws2 ws1 ws0 cmp] [clk_d rst_n_d ws3_d ws2_d ws1_d ws0_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
asearch [clk_d rst_n_d ws3_d ws2_d ws1_d ws0_d cmp_d]
+ [leg_d c4_d c3_d c2_d c1_d c0_d locked_d amp_low_d det_rst_d sample_d strobe_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/xo_search.vvp"] delay=0.1n
aout [leg_d c4_d c3_d c2_d c1_d c0_d locked_d amp_low_d det_rst_d sample_d strobe_d]
+ [leg_a c4_a c3_a c2_a c1_a c0_a locked_a amp_low_a det_rst_a sample_a strobe_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
xbleg leg leg_a vdd vss sg13g2_buf_1
xbc4 c4 c4_a vdd vss sg13g2_buf_1
xbc3 c3 c3_a vdd vss sg13g2_buf_1
xbc2 c2 c2_a vdd vss sg13g2_buf_1
xbc1 c1 c1_a vdd vss sg13g2_buf_1
xbc0 c0 c0_a vdd vss sg13g2_buf_1
xblock locked locked_a vdd vss sg13g2_buf_1
xbamp amp_low amp_low_a vdd vss sg13g2_buf_1
xbdet det_rst det_rst_a vdd vss sg13g2_buf_1
xbsam sample sample_a vdd vss sg13g2_buf_1
xbstb strobe strobe_a vdd vss sg13g2_buf_1
.ends xo_search

vdd vdd 0 {vdd}
ibias ibias 0 10u
* threshold from the microcontroller through its source resistance, aimed at a 0.315 V trip
* by the typical comparator run
vthr thr 0 0.319
rthr thr vref 10k
* reset released at 0.5 us with a 2 ns edge
vrst rstd 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rstd rst_n 1k
* wait_sel = 1
rws0 ws0 vdd 1k
rws1 ws1 0 1k
rws2 ws2 0 1k
rws3 ws3 0 1k

xip xi_die xi_pin vdd 0 xo_pad
xop xo_die xo_pin vdd 0 xo_pad
xdut xi_die xo_die ibias vref rst_n ws0 ws1 ws2 ws3 clk_out c0 c1 c2 c3 c4 locked amp_low vdd 0
+ nerite_clock
xload clk_load clk_out vdd 0 sg13g2_buf_1
xq xi_pin xo_pin xtal_q30

* reltol 1e-3 halves the run time; against 1e-4 the peak between 7 and 8 us moved by under 1 mV
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 0.5n 29u 0 0.5n
linearize v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
wrdata lock.dat v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
