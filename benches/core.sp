* core: gm of Mn at full drive and the resistance of Rb1, xo_core alone
.param drive=412u step=2u vdrain=0.6 rb_force=2u
.csparam drive={drive} step={step} vdrain={vdrain} rb_force={rb_force}

Vdd vdd 0 {vdd}

* full drive into xo; the sink at mid is a servo that holds xo at vdrain, and Rb2 carries no
* current, so xi sits at Mn's gate voltage for the drive less the sink. The servo is limited to
* 5 uA: unlimited, it found an operating point with mid near -9 V, where rhigh's body conducts
* the drive away and Mn is off.
Idrive vdd xo {drive}
Vset set 0 {vdrain}
Vsink mid sink 0
Bservo sink 0 I = 5u * tanh(1000 * (v(set) - v(xo)))
Xdut xi xo mid 0 xo_core

* Rb1 of a second core: gate and mid held at 0 V, so Mn is off, Rb2 sees no voltage and the
* forced current returns through Vmid2 alone
Irb 0 xo2 {rb_force}
Vmid2 mid2 0 0
Vxi2 xi2 0 0
Xrb xi2 xo2 mid2 0 xo_core

.control
set num_threads=1
let failed = 0
let missing = 1e30
let gm_ms = vector(1)
let vgs_v = vector(1)
let rb1_kohm = vector(1)

* gm from two drive currents either side of full drive, drain voltage held
let low = drive - step
let high = drive + step
let first = drive - 2 * step
let last = drive + 2 * step
dc Idrive $&first $&last $&step
let xi_low = missing
let xi_high = missing
let sink_low = missing
let sink_high = missing
let xo_mid = missing
meas dc xi_low find v(xi) at=$&low
meas dc xi_high find v(xi) at=$&high
meas dc sink_low find i(Vsink) at=$&low
meas dc sink_high find i(Vsink) at=$&high
meas dc xo_mid find v(xo) at=$&drive
if xi_low >= missing
  let failed = failed + 1
end
if xi_high >= missing
  let failed = failed + 1
end
if sink_low >= missing
  let failed = failed + 1
end
if sink_high >= missing
  let failed = failed + 1
end
if abs(xo_mid - vdrain) > 0.01
  echo error: xo sits at $&xo_mid V, not held at $&vdrain V
  let failed = failed + 1
end
if abs(sink_high) > 0.05 * drive
  echo error: the sink takes $&sink_high A, so Mn does not carry the drive
  let failed = failed + 1
end
if failed = 0
  let gm_ms[0] = ((high - sink_high) - (low - sink_low)) / (xi_high - xi_low) * 1000
  let vgs_v[0] = (xi_low + xi_high) / 2
end
destroy $curplot

* Rb1 from the forced current and the drop across it
op
let rb_current = i(Vmid2)
if abs(rb_current) < 0.5 * rb_force
  echo error: $&rb_current A of the forced current returns through mid
  let failed = failed + 1
else
  let rb1_kohm[0] = v(xo2) / rb_current / 1000
end

if failed > 0
  echo error: $&failed measurements failed, no figures
  quit 1
end

echo gm_ms = $&gm_ms
echo vgs_v = $&vgs_v
echo rb1_kohm = $&rb1_kohm
.endc
.end
