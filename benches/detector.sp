* detector: xo_peak crest reading, gain and mean-step recovery at 16 MHz
.param period=62.5n amp=0.31 mean_step=0 t_rst=2u t_step=10u

* the cell has its own supply so its current can be read
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* pbias reference, 10 units fed by the microcontroller's ibias
Ibias pbias 0 10u
XPref0 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref1 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref2 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref3 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref4 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref5 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref6 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref7 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref8 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1
XPref9 pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=1u l=2u ng=1

* crystal input: sine on a mean that can step, through the pin
Vsine xi_source xi_mean sin(0 {amp} 16meg 0 0 0)
Vmean xi_mean 0 pwl(0 0.1 {t_step} 0.1 {t_step+10n} {0.1+mean_step})
Rxi xi_source xi 660
Cxi xi 0 2p

* det_rst from the logic's buffer, two cycles
Vrst rst_source 0 pulse(0 {vdd} {t_rst} 0.2n 0.2n {2*period-0.2n} 1)
Xrst det_rst rst_source vdd_bench 0 sg13g2_buf_1

Xdut xi det rep det_rst pbias vdd 0 xo_peak

* next stage: the comparator between decisions, sample high and strobe low
Vref vref_source 0 0.31
Rref vref_source vref 5k
Vsample sample_source 0 {vdd}
Vstrobe strobe_source 0 0
Xsample sample sample_source vdd_bench 0 sg13g2_buf_1
Xstrobe strobe strobe_source vdd_bench 0 sg13g2_buf_1
Xcomp det rep vref sample strobe cmp_out vdd_bench 0 xo_comp
Xload cmp_load cmp_out vdd_bench 0 sg13g2_buf_1

* The 1 Tohm shunt on every node only helps the operating point at ss_cold,
* where the comparator's floating tail stalls it.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(det) v(rep) v(xi) i(vdd) v(xdut.vb)
let failed = 0
let missing = 1e30

* crest reading after det_rst, sampled where the logic strobes at wait_sel = 1
compose amplitudes values 0.25 0.31 0.40
let reading = vector(3)
let amplitude = vector(3)
let ripple = vector(3)
let rep_level = vector(3)
let supply = vector(3)
let k = 0
while k < 3
  let value = amplitudes[k]
  alterparam amp = $&value
  alterparam t_rst = 2u
  alterparam mean_step = 0
  alterparam t_step = 10u
  reset
  tran 0.5n 2.95u
  let det_rep = v(det) - v(rep)
  let diff_mean = missing
  let xi_pp = missing
  let det_pp = missing
  let rep_mean = missing
  let idd_mean = missing
  meas tran diff_mean avg det_rep from=2.875u to=2.9375u
  meas tran xi_pp pp v(xi) from=2.875u to=2.9375u
  meas tran det_pp pp v(det) from=2.875u to=2.9375u
  meas tran rep_mean avg v(rep) from=2.875u to=2.9375u
  meas tran idd_mean avg i(vdd) from=2.875u to=2.9375u
  if diff_mean >= missing
    let failed = failed + 1
  end
  if xi_pp >= missing
    let failed = failed + 1
  end
  if det_pp >= missing
    let failed = failed + 1
  end
  if rep_mean >= missing
    let failed = failed + 1
  end
  if idd_mean >= missing
    let failed = failed + 1
  end
  let reading[k] = diff_mean
  let amplitude[k] = xi_pp / 2
  let ripple[k] = det_pp
  let rep_level[k] = rep_mean
  let supply[k] = -idd_mean
  destroy $curplot
  let k = k + 1
end

* steps of the mean at 0.31 V amplitude, read 8 and 16 cycles later, no det_rst
compose steps values -0.25 0.25
let step_change = vector(2)
let late_change = vector(2)
let k = 0
while k < 2
  let value = steps[k]
  alterparam amp = 0.31
  alterparam t_rst = 10u
  alterparam mean_step = $&value
  alterparam t_step = 2u
  reset
  tran 0.5n 3.1u
  let det_rep = v(det) - v(rep)
  let before = missing
  let after = missing
  let late = missing
  meas tran before avg det_rep from=1.9375u to=2u
  meas tran after avg det_rep from=2.5u to=2.5625u
  meas tran late avg det_rep from=3u to=3.0625u
  if before >= missing
    let failed = failed + 1
  end
  if after >= missing
    let failed = failed + 1
  end
  if late >= missing
    let failed = failed + 1
  end
  let step_change[k] = after - before
  let late_change[k] = late - before
  destroy $curplot
  let k = k + 1
end

if failed > 0
  echo error: $&failed measurements failed, no figures
  quit 1
end

let gain = (reading[2] - reading[0]) / (amplitude[2] - amplitude[0])
let errors = (reading - amplitude) * 1000
let error_low = errors[0]
let error_mid = errors[1]
let error_high = errors[2]
let crest_err_mv = vecmax(abs(errors))
let step_err_mv = abs(step_change[0]) * 1000
let step_up_err_mv = abs(step_change[1]) * 1000
let step_err_16_mv = abs(late_change[0]) * 1000
let step_up_err_16_mv = abs(late_change[1]) * 1000
let ripple_mv = vecmax(ripple) * 1000
let rep_v = rep_level[1]
let idd_ua = supply[1] * 1e6
echo gain = $&gain
echo crest_err_mv = $&crest_err_mv
echo crest_err_025_mv = $&error_low
echo crest_err_031_mv = $&error_mid
echo crest_err_040_mv = $&error_high
echo step_err_mv = $&step_err_mv
echo step_up_err_mv = $&step_up_err_mv
echo step_err_16_mv = $&step_err_16_mv
echo step_up_err_16_mv = $&step_up_err_16_mv
echo ripple_mv = $&ripple_mv
echo rep_v = $&rep_v
echo idd_ua = $&idd_ua
.endc
.end
