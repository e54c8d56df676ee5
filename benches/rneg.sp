* rneg: negative resistance seen by the motional arm at full drive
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

vdd vdd 0 {vdd}
ibias ibias 0 10u
vref vref 0 0.31
vrst rst_n 0 0
xip xi_die xi_pin vdd 0 xo_pad
xop xo_die xo_pin vdd 0 xo_pad
xdut xi_die xo_die ibias vref rst_n 0 0 0 0 clk_out c0 c1 c2 c3 c4 locked amp_low vdd 0
+ nerite_clock
xload clk_load clk_out vdd 0 sg13g2_buf_1

* C0 stays across the pins; the motional arm is replaced by the test current
c0 xi_pin xo_pin 3p
iac xo_pin xi_pin dc 0 ac 1

.control
set num_threads=1
ac lin 3 15.9meg 16.1meg
let z = v(xi_pin) - v(xo_pin)
let rneg = -real(z)
meas ac rneg_ohm find rneg at=16meg
let vgs_q = v(xi_die)
print vgs_q[1] v(xo_die)[1]
.endc
.end
