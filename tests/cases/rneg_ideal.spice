* Stand-ins for the rneg bench's known-answer test: an ideal transconductor core with lossless
* load capacitors, ideal pads and a resistive clock load, so Rneg has a closed form. The rail and
* the DAC's source drains are fixed levels that the bench reads.
.param gm_test=4.5m c1_test=15p c2_test=30p
.subckt nerite_clock xi xo ibias vref rst_n ws0 ws1 ws2 ws3 clk_out c0 c1 c2 c3 c4 locked amp_low
+ vdd vss
gcore xo vss xi vss {gm_test}
cgate xi vss {c1_test}
cdrain xo vss {c2_test}
rbias xi vss 1e12
rdrain xo vss 1e12
rclk clk_out vss 1k
xshift vss stub_shift
rmid mid vss 1e12
xdac vss stub_dac
.ends nerite_clock
.subckt stub_shift vss
vrail vneg vss 0.1
.ends stub_shift
* the highest source drain, nb3, sits 0.3 V below a 1.2 V supply
.subckt stub_dac vss
vfloor nfloor vss 0.5
vleg nleg vss 0.6
vb0 nb0 vss 0.7
vb1 nb1 vss 0.8
vb2 nb2 vss 0.4
vb3 nb3 vss 0.9
vb4 nb4 vss 0.2
.ends stub_dac
.subckt xo_pad die pin vdd vss
rwire die pin 1e-6
.ends xo_pad
.subckt sg13g2_buf_1 x a vdd vss
rload a vss 1meg
.ends sg13g2_buf_1
