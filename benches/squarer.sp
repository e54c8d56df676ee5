* xo_squarer duty cycle and supply current, 16 MHz sine on xi

.param amp=0.3
.option num_threads=1 method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* crystal pin: 660 ohm is 1/(wC1) of the 15 pF load, plus 2 pF of pin capacitance
vsig source vss sin(0.2 {amp} 16meg)
rsource source xi 660
cpin xi vss 2p

xsq xi clk_out vdd vss xo_squarer

* the load cell has its own supply so that idd is the squarer's alone
vload vdd_load vss {vdd}
xload clk_load clk_out vdd_load vss sg13g2_buf_1
bhalf half vss v = v(vdd)/2

.control
set num_threads=1
tran 50p 3.6u

* Edges are counted from 2 us, about ten coupling time constants, and 16
* periods are averaged. Every meas starts from -1 because a failed meas keeps
* the previous value.
let ok = 1
let tr1 = -1
let tf1 = -1
let tr17 = -1
meas tran tr1 when v(clk_out)=v(half) rise=1 td=2e-6
meas tran tf1 when v(clk_out)=v(half) fall=1 td=2e-6
meas tran tr17 when v(clk_out)=v(half) rise=17 td=2e-6
if tr1 < 0 or tf1 < 0 or tr17 < 0
  let ok = 0
end

* a fall before the first rise belongs to the previous period
let skip = 0
if tf1 < tr1
  let skip = 1
end

let high = 0
let k = 1
while k <= 16
  let kf = k + skip
  let tr = -1
  let tf = -1
  meas tran tr when v(clk_out)=v(half) rise=$&k td=2e-6
  meas tran tf when v(clk_out)=v(half) fall=$&kf td=2e-6
  if tr < 0 or tf < tr
    let ok = 0
  end
  let high = high + tf - tr
  let k = k + 1
end

let iavg = 1
if ok = 1
  meas tran iavg avg i(vdd) from=$&tr1 to=$&tr17
end
if iavg > 0
  let ok = 0
end

* a clock off 16 MHz means glitches or missing edges
let period = (tr17 - tr1) / 16
if abs(period - 62.5e-9) > 0.6e-9
  let ok = 0
end

if ok = 1
  let duty = 100 * high / (tr17 - tr1)
  let idd = -1e6 * iavg
  let period_ns = 1e9 * period
  echo "duty_pct = $&duty"
  echo "idd_ua = $&idd"
  echo "period_ns = $&period_ns"
else
  echo "error: squarer measurement failed"
  quit 1
end
.endc

.end
