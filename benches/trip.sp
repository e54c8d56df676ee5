* trip: crystal amplitude at which xo_peak and xo_comp first latch a pass, one slow ramp
.param period=62.5n cycles=10 measures=120 t_start=2u amp_start=0.25 amp_stop=0.37
.param frame={cycles*period} t_stop={t_start+measures*frame}
.csparam period={period} frame={frame} measures={measures} t_start={t_start} t_stop={t_stop}

Vdd vdd 0 {vdd}

* pbias reference, 10 units fed by the microcontroller's ibias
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

* crystal input: a 16 MHz sine on the locked mean, its amplitude ramped from the first
* frame to the last, through the pin
Vcarrier carrier 0 sin(0 1 16meg 0 0 0)
Vramp ramp 0 pwl(0 {amp_start} {t_start} {amp_start} {t_stop} {amp_stop})
Bsine xi_source xi_mean v = v(ramp) * v(carrier)
Vmean xi_mean 0 0.1
Rxi xi_source xi 660
Cxi xi 0 2p

* threshold from the microcontroller through its source resistance, as the lock bench applies it
Vref vref_source 0 0.314
Rref vref_source vref 10k

* Each frame of 10 cycles is the end of a wait in the logic's order: det_rst for cycles 0
* and 1, recharge, sample low from cycle 4 until the next frame, strobe high for cycle 8.
* The logic at wait_sel = 1 leaves 12 cycles from det_rst to the strobe. Six give the same
* trip within 0.1 mV at tt and ss_cold, and a shorter run. Edges come 2 ns after xi rises
* through its mean, where the squarer clocks the logic.
Vrst rst_source 0 pulse(0 {vdd} {t_start+2n} 0.1n 0.1n {2*period-0.1n} {frame})
Vsample sample_source 0 pulse({vdd} 0 {t_start+4*period+2n} 0.1n 0.1n {6*period-0.1n} {frame})
Vstrobe strobe_source 0 pulse(0 {vdd} {t_start+8*period+2n} 0.1n 0.1n {period-0.1n} {frame})
Xrst det_rst rst_source vdd 0 sg13g2_buf_1
Xsample sample sample_source vdd 0 sg13g2_buf_1
Xstrobe strobe strobe_source vdd 0 sg13g2_buf_1

Xpeak xi det rep det_rst pbias vdd 0 xo_peak
Xcomp det rep vref sample strobe cmp_out vdd 0 xo_comp
Xload cmp_load cmp_out vdd 0 sg13g2_buf_1

* The 1 Tohm shunt only helps the operating point at ss_cold, where the comparator's
* floating tail stalls it.
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(xi) v(cmp_out) v(vdd)
* reltol 1e-3 with steps up to 2 ns moved the trip by at most 1.2 mV against 1e-4 in two
* mismatch samples at ss_cold, in half the time. Steps up to 4 ns stopped a quarter of the
* samples with "timestep too small" in the p-well diodes of the followers at the strobe.
tran 1n $&t_stop 0 1n

* In each frame the latch is read in cycle 9, after the strobe and before sample clears
* it, and once more in cycle 3, where sample must hold it at 0. The amplitude at xi is
* taken over cycles 6 and 7.
let missing = 1e30
let failed = 0
let stuck = 0
let first_one = -1
let last_amplitude = missing
let trip = missing
let decision = 0
let n = 0
while n < measures
  let frame_start = t_start + n * frame
  let read_time = frame_start + 9.75 * period
  let clear_time = frame_start + 3.5 * period
  let from_time = frame_start + 6 * period
  let to_time = frame_start + 8 * period
  let decision = missing
  let supply = missing
  let xi_pp = missing
  let cleared = missing
  meas tran decision find v(cmp_out) at=$&read_time
  meas tran cleared find v(cmp_out) at=$&clear_time
  meas tran supply find v(vdd) at=$&read_time
  meas tran xi_pp pp v(xi) from=$&from_time to=$&to_time
  if decision + supply + xi_pp + cleared >= missing
    let failed = failed + 1
  else
    if cleared > supply / 2
      let stuck = stuck + 1
    end
    let amplitude = xi_pp / 2
    if decision > supply / 2
      if first_one < 0
        let first_one = n
        let trip = (last_amplitude + amplitude) / 2
      end
    end
    let last_amplitude = amplitude
  end
  let n = n + 1
end

if failed > 0
  echo error: $&failed frames with failed measurements, no figures
  quit 1
end
if stuck > 0
  echo error: cmp_out stayed high while sample was high in $&stuck frames, no figures
  quit 1
end
if first_one < 1
  echo error: the first frame read 1 or none did, so the trip lies outside the ramp
  quit 1
end
if decision < supply / 2
  echo error: the last frame read 0 after an earlier 1, no figures
  quit 1
end
let amp_trip_v = trip
echo amp_trip_v = $&amp_trip_v
echo trip_frame = $&first_one
.endc
.end
