* model block run: xo_peak's det - rep and xo_comp's decision on one slow amplitude ramp
* Frames of 10 cycles in the logic's order: det_rst for cycles 0 and 1, sample low from
* cycle 4, strobe high for cycle 8. Edges come 2 ns after xi rises through its mean.
.param period=62.5n cycles=10 measures=63 t_start=2u amp_start=0.20 amp_stop=0.41
.param frame={cycles*period} t_stop={t_start+measures*frame}
.csparam t_stop={t_stop}
vdd vdd 0 {vdd}
ibias ibias 0 10u

* the DAC gives pbias and sits at a mean drain; this run is a mismatch draw of its own
xdac ibias leg_en d0 d1 d2 d3 d4 dac_out vdd 0 xo_dac
xpeak xi det rep det_rst ibias vdd 0 xo_peak
xcomp det rep vref sample strobe cmp_out vdd 0 xo_comp
vleg leg_en 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vdd}
vdac dac_out 0 0.6

* crystal input: a 16 MHz sine on the locked mean, its amplitude ramped over the frames
vcarrier carrier 0 sin(0 1 16meg 0 0 0)
vramp ramp 0 pwl(0 {amp_start} {t_start} {amp_start} {t_stop} {amp_stop})
bsine xi_source xi_mean v = v(ramp) * v(carrier)
vmean xi_mean 0 0.1
rxi xi_source xi 660
cxi xi 0 2p

* threshold through the microcontroller's source resistance
vthr thr 0 0.314
rthr thr vref 10k

vrst rst_source 0 pulse(0 {vdd} {t_start+2n} 0.1n 0.1n {2*period-0.1n} {frame})
vsample sample_source 0 pulse({vdd} 0 {t_start+4*period+2n} 0.1n 0.1n {6*period-0.1n} {frame})
vstrobe strobe_source 0 pulse(0 {vdd} {t_start+8*period+2n} 0.1n 0.1n {period-0.1n} {frame})
xrst det_rst rst_source vdd 0 sg13g2_buf_1
xsample sample sample_source vdd 0 sg13g2_buf_1
xstrobe strobe strobe_source vdd 0 sg13g2_buf_1
xload cmp_load cmp_out vdd 0 sg13g2_buf_1

* the 1 Tohm shunt only helps the operating point at ss_cold, where the comparator's
* floating tail stalls it
.option method=gear @OPTIONS@
.option rshunt=1e12
.control
save v(xi) v(det) v(rep) v(cmp_out) v(vdd)
tran 2n $&t_stop 0 2n
wrdata @DATA@ v(xi) v(det) v(rep) v(cmp_out) v(vdd)
.endc
.end
