* lock: whole circuit with the search logic in co-simulation, Q = 30 crystal, wait_sel = 2 unless set
.include $ROOT/spice/nerite_clock.spice
.include $ROOT/spice/board.spice
.include $ROOT/benches/search_cosim.spice

vdd vdd 0 {vdd}
ibias ibias 0 10u
* threshold from the microcontroller through its source resistance, aimed at a 0.315 V trip
* by the typical comparator run
vthr thr 0 0.314
rthr thr vref 10k
* reset released at 0.5 us with a 2 ns edge
vrst rstd 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rstd rst_n 1k
* wait_sel pins through 1 kohm; the run stops 4.5 us after the sixth wait ends
.param wait_sel=2
.param tstop={0.5u + 6*pow(2, wait_sel + 5)*62.5n + 4.5u}
vws0 ws0_source 0 {vdd*(wait_sel - 2*floor(wait_sel/2))}
vws1 ws1_source 0 {vdd*(floor(wait_sel/2) - 2*floor(wait_sel/4))}
vws2 ws2_source 0 {vdd*(floor(wait_sel/4) - 2*floor(wait_sel/8))}
vws3 ws3_source 0 {vdd*floor(wait_sel/8)}
rws0 ws0_source ws0 1k
rws1 ws1_source ws1 1k
rws2 ws2_source ws2 1k
rws3 ws3_source ws3 1k

xip xi_die xi_pin vdd 0 xo_pad
xop xo_die xo_pin vdd 0 xo_pad
xdut xi_die xo_die ibias vref rst_n ws0 ws1 ws2 ws3 clk_out c0 c1 c2 c3 c4 locked amp_low vdd 0
+ nerite_clock
xload clk_load clk_out vdd 0 sg13g2_buf_1
xq xi_pin xo_pin xtal_q30

* reltol 1e-3 halves the run time; against 1e-4 the peak between 7 and 8 us moved by under 1 mV
.option method=gear reltol=1e-3
* the xi pad's diode to vss gives its whole current (id) and its junction capacitance's share
* (capcur); the forward conduction is the difference
.tran 0.5n {tstop} 0 0.5n
.control
set num_threads=1
save v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4) v(xdut.leg_en) @d.xip.xdvss.diodevss_2kv[id]
+ @d.xip.xdvss.diodevss_2kv[capcur] i(v.xq.vkick) v(xdut.xshift.vneg) v(xdut.clk_gated) v(xdut.xgate.int_gate)
+ v(xo_die) v(xdut.mid)
run
linearize v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4) v(xdut.leg_en) @d.xip.xdvss.diodevss_2kv[id]
+ @d.xip.xdvss.diodevss_2kv[capcur] i(v.xq.vkick) v(xdut.xshift.vneg) v(xdut.clk_gated) v(xdut.xgate.int_gate)
+ v(xo_die) v(xdut.mid)
wrdata lock.dat v(xi_die) i(vdd) v(locked) v(amp_low) v(xdut.sample) v(clk_out) v(c0) v(c1) v(c2) v(c3) v(c4) v(xdut.leg_en) @d.xip.xdvss.diodevss_2kv[id]
+ @d.xip.xdvss.diodevss_2kv[capcur] i(v.xq.vkick) v(xdut.xshift.vneg) v(xdut.clk_gated) v(xdut.xgate.int_gate)
+ v(xo_die) v(xdut.mid)
.endc
.end
