* powerup: bias start-up after a supply ramp at full drive, motional arm removed
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice

* search logic held in reset: leg on and code 31, as the registers sit while rst_n is low
.subckt xo_search clk rst_n ws0 ws1 ws2 ws3 cmp leg c0 c1 c2 c3 c4 locked amp_low det_rst sample
+ strobe vdd vss
rleg leg vdd 1k
rc0 c0 vdd 1k
rc1 c1 vdd 1k
rc2 c2 vdd 1k
rc3 c3 vdd 1k
rc4 c4 vdd 1k
rlock locked vss 1k
ramp amp_low vss 1k
rdet det_rst vss 1k
rsam sample vdd 1k
rstb strobe vss 1k
.ends xo_search

* 10 us supply ramp through the supply's own resistance
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 0.5
ibias ibias 0 10u
vref vref 0 0.31
vrst rst_n 0 0
xip xi_die xi_pin vdd 0 xo_pad
xop xo_die xo_pin vdd 0 xo_pad
xdut xi_die xo_die ibias vref rst_n 0 0 0 0 clk_out c0 c1 c2 c3 c4 locked amp_low vdd 0
+ nerite_clock
xload clk_load clk_out vdd 0 sg13g2_buf_1
c0 xi_pin xo_pin 3p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xi_die) v(xdut.xpeak.vb) v(xdut.xsq.sb)
tran 2n 80u 0 5n

wrdata powerup.dat v(xi_die) v(xdut.xpeak.vb) v(xdut.xsq.sb)
.endc
.end
