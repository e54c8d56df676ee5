* ampcode: settled amplitude and headroom against DAC code, leg off, Q = 30 crystal
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice
.param code=31

* search logic held at one code with the leg off
.subckt xo_search clk rst_n ws0 ws1 ws2 ws3 cmp leg c0 c1 c2 c3 c4 locked amp_low det_rst sample
+ strobe vdd vss
vleg leg vss 0
vc0 c0 vss {vdd*(code - 2*floor(code/2))}
vc1 c1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 vss {vdd*floor(code/16)}
vlock locked vss 0
vamp amp_low vss 0
vdet det_rst vss 0
vsam sample vss {vdd}
vstb strobe vss 0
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
xq xi_pin xo_pin xtal_q30

* xo's mean settles through the Rb network with a time constant near 9 us at ss_cold, so the
* run lasts 40 us: at 16 us the DAC's least VSD at code 16 still read 50 mV high there.
* Trapezoidal steps of 1 ns, which add no numerical damping to the crystal, run a fifth faster
* than Gear's 0.5 ns steps and read within 1.9 mV of them at codes 16 and 31 at the three
* corners; against Gear at 0.25 ns (tt and ss_cold, code 16) both lie within 2.3 mV.
.option method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) v(xi_die) v(xo_die) v(xdut.xdac.nfloor) i(vdd)
+ v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
tran 1n 40u 35u 1n
linearize v(vdd) v(xi_die) v(xo_die) v(xdut.xdac.nfloor) i(vdd)
+ v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
wrdata ampcode.dat v(vdd) v(xi_die) v(xo_die) v(xdut.xdac.nfloor) i(vdd)
+ v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
.endc
.end
