* comparator: xo_comp trip against rep + vref, kickback, and the trip of xo_peak with xo_comp
.param period=62.5n amp=0 vref_v=0.314
.csparam vref_v={vref_v}

Vdd vdd 0 {vdd}

* det and rep from sources through the hold-cap impedance of xo_peak: the replica
* follower is 1/gm = 20 kohm, the detector is off between crests
Vdet det_source 0 0.6
Rdet det_source det_bench 1meg
XChd det_bench 0 cap_cmim w=26u l=26u
Vrep rep_source 0 0.3
Rrep rep_source rep_bench 20k
XChr rep_bench 0 cap_cmim w=26u l=26u

* or from a real xo_peak with its pbias reference and a 16 MHz crystal input
Ibias pbias 0 10u
XPref0 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref1 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref2 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref3 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref4 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref5 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref6 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref7 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref8 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPref9 pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Vsine xi_source 0 sin(0.1 {amp} 16meg 0 0 0)
Rxi xi_source xi 660
Cxi xi 0 2p
Vrst rst_source 0 pulse(0 {vdd} 2u 0.2n 0.2n {2*period-0.2n} 1)
Xrst det_rst rst_source vdd 0 sg13g2_buf_1
Xpeak xi det_peak rep_peak det_rst pbias vdd 0 xo_peak

* vref from the microcontroller, set once from the typical run: 0.31 V tripped at 0.306 V, so
* 0.314 V aims the trip at 0.315 V
Vref vref_source 0 {vref_v}
Rref vref_source vref 5k

* sample falls 6 cycles before the strobe, which is high for one cycle, and
* rises a cycle after it. With the real xo_peak they follow det_rst as the
* logic places them at wait_sel = 1.
.param t_sample=300n t_strobe={t_sample+6*period}
Vsample sample_source 0 pulse({vdd} 0 {t_sample} 0.2n 0.2n {8*period} 1)
Vstrobe strobe_source 0 pulse(0 {vdd} {t_strobe} 0.2n 0.2n {period-0.2n} 1)

* one comparator on the sources, one on xo_peak, each with its own drivers
Xsample_bench sample_bench sample_source vdd 0 sg13g2_buf_1
Xstrobe_bench strobe_bench strobe_source vdd 0 sg13g2_buf_1
Xbench det_bench rep_bench vref sample_bench strobe_bench cmp_bench vdd 0 xo_comp
Xload_bench load_bench cmp_bench vdd 0 sg13g2_buf_1
Xsample_peak sample_peak sample_source vdd 0 sg13g2_buf_1
Xstrobe_peak strobe_peak strobe_source vdd 0 sg13g2_buf_1
Xdut det_peak rep_peak vref sample_peak strobe_peak cmp_peak vdd 0 xo_comp
Xload_peak load_peak cmp_peak vdd 0 sg13g2_buf_1

* The 1 Tohm shunt on every node only helps the operating point at ss_cold,
* where the comparator's floating tail stalls it.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(det_bench) v(rep_bench) v(cmp_bench) v(rep_peak) v(cmp_peak) v(xi) v(vdd)
let failed = 0
let missing = 1e30
let edge_hits = 0
let reset_failures = 0

* trip of det against rep + vref from sources, bisection over +-40 mV
let strobe_on = 300e-9 + 6 * 62.5e-9
let strobe_off = strobe_on + 62.5e-9
let read_time = strobe_off + 20e-9
let reset_time = strobe_off + 62.5e-9 + 40e-9
let stop_time = reset_time + 20e-9
let before_time = strobe_on - 1e-9
compose rep_points values 0.2 0.3 0.4
let trip_error = vector(3)
let kick_rep = 0
let kick_det = 0
let k = 0
while k < 3
  let rep_point = rep_points[k]
  alter vrep dc = rep_point
  let lower = rep_point + vref_v - 0.04
  let upper = rep_point + vref_v + 0.04
  let n = 0
  while n < 9
    let level = (lower + upper) / 2
    alter vdet dc = level
    tran 0.5n $&stop_time 0 2n
    let decision = missing
    let cleared = missing
    let supply = missing
    let rep_before = missing
    let rep_top = missing
    let rep_bottom = missing
    let det_before = missing
    let det_top = missing
    let det_bottom = missing
    meas tran decision find v(cmp_bench) at=$&read_time
    meas tran cleared find v(cmp_bench) at=$&reset_time
    meas tran supply find v(vdd) at=$&read_time
    meas tran rep_before find v(rep_bench) at=$&before_time
    meas tran rep_top max v(rep_bench) from=$&strobe_on to=$&strobe_off
    meas tran rep_bottom min v(rep_bench) from=$&strobe_on to=$&strobe_off
    meas tran det_before find v(det_bench) at=$&before_time
    meas tran det_top max v(det_bench) from=$&strobe_on to=$&strobe_off
    meas tran det_bottom min v(det_bench) from=$&strobe_on to=$&strobe_off
    let total = decision + cleared + supply + rep_before + rep_top + rep_bottom
    let total = total + det_before + det_top + det_bottom
    if total >= missing
      let failed = failed + 1
    else
      if cleared > supply / 2
        let reset_failures = reset_failures + 1
      end
      if decision > supply / 2
        let upper = level
      else
        let lower = level
      end
      if rep_top - rep_before > kick_rep
        let kick_rep = rep_top - rep_before
      end
      if rep_before - rep_bottom > kick_rep
        let kick_rep = rep_before - rep_bottom
      end
      if det_top - det_before > kick_det
        let kick_det = det_top - det_before
      end
      if det_before - det_bottom > kick_det
        let kick_det = det_before - det_bottom
      end
    end
    destroy $curplot
    let n = n + 1
  end
  if lower < rep_point + vref_v - 0.039
    let edge_hits = edge_hits + 1
  end
  if upper > rep_point + vref_v + 0.039
    let edge_hits = edge_hits + 1
  end
  let trip_error[k] = ((lower + upper) / 2 - rep_point - vref_v) * 1000
  let k = k + 1
end

if failed > 0
  echo error: $&failed runs with failed measurements, no figures
  quit 1
end
if edge_hits > 0
  echo error: a trip lies outside its search window, no figures
  quit 1
end
if reset_failures > 0
  echo error: cmp_out stayed high after sample rose in $&reset_failures runs
  quit 1
end

* trip of a real xo_peak and xo_comp, bisection on the crystal amplitude
alterparam t_sample = 2.5u
let strobe_on = 2.125e-6 + 12 * 62.5e-9
let strobe_off = strobe_on + 62.5e-9
let read_time = strobe_off + 20e-9
let stop_time = read_time + 10e-9
let before_time = strobe_on - 1e-9
let lower = 0.26
let upper = 0.38
let attenuation = missing
let kick_peak = 0
let n = 0
while n < 8
  let level = (lower + upper) / 2
  alterparam amp = $&level
  reset
  tran 0.5n $&stop_time
  let decision = missing
  let supply = missing
  let xi_pp = missing
  let rep_before = missing
  let rep_top = missing
  let rep_bottom = missing
  meas tran decision find v(cmp_peak) at=$&read_time
  meas tran supply find v(vdd) at=$&read_time
  meas tran xi_pp pp v(xi) from=1.8e-6 to=1.9375e-6
  meas tran rep_before find v(rep_peak) at=$&before_time
  meas tran rep_top max v(rep_peak) from=$&strobe_on to=$&strobe_off
  meas tran rep_bottom min v(rep_peak) from=$&strobe_on to=$&strobe_off
  let total = decision + supply + xi_pp + rep_before + rep_top + rep_bottom
  if total >= missing
    let failed = failed + 1
  else
    let attenuation = xi_pp / (2 * level)
    if decision > supply / 2
      let upper = level
    else
      let lower = level
    end
    if rep_top - rep_before > kick_peak
      let kick_peak = rep_top - rep_before
    end
    if rep_before - rep_bottom > kick_peak
      let kick_peak = rep_before - rep_bottom
    end
  end
  destroy $curplot
  let n = n + 1
end
if lower < 0.261
  let edge_hits = edge_hits + 1
end
if upper > 0.379
  let edge_hits = edge_hits + 1
end

if failed > 0
  echo error: $&failed runs with failed measurements, no figures
  quit 1
end
if edge_hits > 0
  echo error: a trip lies outside its search window, no figures
  quit 1
end

let trip_err_mv = vecmax(abs(trip_error))
let trip_err_020_mv = trip_error[0]
let trip_err_030_mv = trip_error[1]
let trip_err_040_mv = trip_error[2]
let kick_sources_mv = kick_rep * 1000
let kick_peak_mv = kick_peak * 1000
let kick_det_mv = kick_det * 1000
let kick_mv = kick_sources_mv
if kick_peak_mv > kick_mv
  let kick_mv = kick_peak_mv
end
let amp_trip_v = attenuation * (lower + upper) / 2
echo trip_err_mv = $&trip_err_mv
echo trip_err_020_mv = $&trip_err_020_mv
echo trip_err_030_mv = $&trip_err_030_mv
echo trip_err_040_mv = $&trip_err_040_mv
echo kick_mv = $&kick_mv
echo kick_sources_mv = $&kick_sources_mv
echo kick_peak_mv = $&kick_peak_mv
echo kick_det_mv = $&kick_det_mv
echo amp_trip_v = $&amp_trip_v
.endc
.end
