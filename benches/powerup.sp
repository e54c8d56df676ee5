* powerup: bias start-up after a supply ramp at full drive, motional arm removed unless clock = 1
.param clock=0
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice

* search logic held at code 31 with the leg on, as in reset; with the crystal fitted the leg is
* off, as after the first wait, because the rail's pump idles while the leg is on
.subckt xo_search clk rst_n ws0 ws1 ws2 ws3 cmp leg c0 c1 c2 c3 c4 locked amp_low det_rst sample
+ strobe vdd vss
rleg leg leg_level 1k
vleg leg_level vss {vdd*(1 - clock)}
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
* Q = 30 crystal; clock = 0 opens its motional arm through 1 Tohm, clock = 1 lets it oscillate so
* the squarer clocks the negative rail's pump
.param arm_closed={clock}
* with the clock running only the rail is read: it passes 80% by 11.5 us at every corner and
* its mean over 16 to 18 us is within 0.3 mV of that over 23 to 25 us
.param tstop={80u - 62u*arm_closed}
xq xi_pin xo_pin xtal lm=23.87u cm=6.09p rm={80 + (1 - arm_closed)*1e12}

* 10 ns steps serve the bias alone; with the clock running the step stays at 5 ns, because
* 10 or 20 ns moves rail_us by 1.4 us at tt
.param tmax={5n + 5n*(1 - arm_closed)}

.option method=gear reltol=1e-4
.tran 2n {tstop} 0 {tmax}
.control
set num_threads=1
save v(xi_die) v(xdut.xpeak.vb) v(xdut.xsq.sb) v(xdut.xshift.vneg)
run

wrdata powerup.dat v(xi_die) v(xdut.xpeak.vb) v(xdut.xsq.sb) v(xdut.xshift.vneg)
.endc
.end
