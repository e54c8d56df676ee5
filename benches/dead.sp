* dead: whole circuit with the motional arm open, reset from time 0 and released, wait_sel = 1
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice
.include $ROOT/benches/search_cosim.spice

vdd vdd 0 {vdd}
ibias ibias 0 10u
vthr thr 0 0.314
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
xq xi_pin xo_pin xtal_dead

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xi_die) v(rst_n) v(xdut.leg_en) v(locked) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 0.5n 3.5u 0 0.5n
linearize v(xi_die) v(rst_n) v(xdut.leg_en) v(locked) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
wrdata dead.dat v(xi_die) v(rst_n) v(xdut.leg_en) v(locked) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
