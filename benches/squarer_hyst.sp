* xo_squarer hysteresis and noise referred to xi

.param ramp_amp=10m ramp_time=12.5u
.option num_threads=1 method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* 16 MHz sine whose amplitude rises linearly from zero, then holds
benvelope envelope vss v = ramp_amp*min(time/ramp_time, 1)
bsig ramp vss v = 0.2 + v(envelope)*sin(2*pi*16e6*time)
vac source ramp dc 0 ac 1
rsource source xi 660
cpin xi vss 2p

xsq xi clk_out vdd vss xo_squarer

vload vdd_load vss {vdd}
xload clk_load clk_out vdd_load vss sg13g2_buf_1
bhalf half vss v = v(vdd)/2

.control
set num_threads=1

* Values are carried between analyses in variables, because each analysis
* makes a new plot and vectors stay in their own plot.

* rest current, before the crystal starts
op
let idd_rest = -1e6 * i(vdd)
set idd_rest = "$&idd_rest"

* Noise is taken at the trigger input and referred to xi with the 16 MHz
* gain, because the coupling capacitor makes an input-referred density
* meaningless at low frequency.
ac lin 1 16meg 16meg
let gain = mag(v(xsq.stage1)) / mag(v(xi))
set gain = "$&gain"
noise v(xsq.stage1) vac dec 20 1k 10g
set noise_total = "$&noise2.onoise_total"

* The onset is the xi amplitude at which clk_out has made both edges, so the
* Schmitt window has been crossed on both sides. Twice the onset is the
* hysteresis referred to xi for a centred window and a bound otherwise.
tran 0.1n 13.5u
let ok = 1
let tr = -1
let tf = -1
let xi_pp = -1
let hold = -1
meas tran tr when v(clk_out)=v(half) rise=1 td=0.3e-6
meas tran tf when v(clk_out)=v(half) fall=1 td=0.3e-6
meas tran xi_pp pp v(xi) from=12.6e-6 to=13.5e-6
meas tran hold find v(envelope) at=13e-6
if tr < 0 or tf < 0 or xi_pp <= 0 or hold <= 0
  let ok = 0
end

let first_time = tr
let onset_time = tf
if tf < tr
  let first_time = tf
  let onset_time = tr
end
let first_env = -1
let onset_env = -1
meas tran first_env find v(envelope) at=$&first_time
meas tran onset_env find v(envelope) at=$&onset_time
if first_env <= 0 or onset_env <= 0 or onset_env >= hold
  let ok = 0
end

if $gain < 1
  let ok = 0
end

if ok = 1
  let ratio = xi_pp / (2 * hold)
  let first = 1e3 * ratio * first_env
  let onset = 1e3 * ratio * onset_env
  let hyst = 2 * onset
  let noise_mv = 1e3 * $noise_total / $gain
  let gain_16m = $gain
  let idd_rest = $idd_rest
  echo "hyst_mv = $&hyst"
  echo "onset_mv = $&onset"
  echo "first_edge_mv = $&first"
  echo "noise_mv = $&noise_mv"
  echo "gain_16m = $&gain_16m"
  echo "idd_rest_ua = $&idd_rest"
else
  echo "error: squarer hysteresis measurement failed"
  quit 1
end
.endc

.end
