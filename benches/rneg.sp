* rneg: negative resistance seen by the motional arm at full drive, idle and clocked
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

* C0 stays across the pins; the motional arm is replaced by a test current, AC for the idle
* figure and a 16 MHz sine for the clocked one
* 50 uA swings xi by about 25 mV, three times the squarer's largest hysteresis, so the squarer
* clocks the logic's buffer and the rail's pump as a starting crystal would. The first half cycle
* is at half amplitude: a sine that starts at zero leaves a net charge on the pins, which then
* takes microseconds to leave through the bias resistors.
.param iarm=50u
c0 xi_pin xo_pin 3p
iac xo_pin arm dc 0 ac 1
barm xo_pin arm i = {iarm}*sin(2*pi*16e6*time)*(time < 31.25e-9 ? 0.5 : 1)
varm arm xi_pin 0

.option method=gear reltol=1e-4
.control
set num_threads=1

* idle: the operating point, before the first clock edge; post_rneg.py reads idle.txt too
op
let xo_idle = v(xo_die)
let vneg_idle = v(xdut.xshift.vneg)
let shift_idle = v(xo_die) - v(xdut.mid)
let top = v(xdut.xdac.nfloor)
foreach node xdut.xdac.nleg xdut.xdac.nb0 xdut.xdac.nb1 xdut.xdac.nb2 xdut.xdac.nb3 xdut.xdac.nb4
  if v($node) > top
    let top = v($node)
  end
end
let dac_idle = v(vdd) - top
echo xo_idle_v = $&xo_idle
echo vneg_idle_v = $&vneg_idle
echo shift_idle_v = $&shift_idle
echo dac_vsd_idle_v = $&dac_idle
echo dac_vsd_idle_v = $&dac_idle > idle.txt
ac lin 3 15.9meg 16.1meg
let z = v(xi_pin) - v(xo_pin)
let rneg = -real(z)
let rneg_idle_ohm = -1e30
meas ac rneg_idle_ohm find rneg at=16meg
if rneg_idle_ohm < -1e29
  echo error: no idle figure
  quit 1
end
echo rneg_idle_ohm = $&rneg_idle_ohm >> idle.txt

* clocked: 32 cycles of the sine drive; post_rneg.py reads the fundamental over the last 16 and
* fails if the rail is still moving. Against 48 cycles with 0.25 ns steps the figure moved by
* under 0.1% at ss_cold, in half the time.
save v(xi_pin) v(xo_pin) i(varm) v(clk_out) v(xo_die) v(xdut.xshift.vneg) v(vdd) v(xdut.xdac.nfloor)
+ v(xdut.xdac.nleg) v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
tran 0.5n 2u 0 0.5n
linearize v(xi_pin) v(xo_pin) i(varm) v(clk_out) v(xo_die) v(xdut.xshift.vneg) v(vdd) v(xdut.xdac.nfloor)
+ v(xdut.xdac.nleg) v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
wrdata rneg.dat v(xi_pin) v(xo_pin) i(varm) v(clk_out) v(xo_die) v(xdut.xshift.vneg) v(vdd) v(xdut.xdac.nfloor)
+ v(xdut.xdac.nleg) v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4)
.endc
.end
