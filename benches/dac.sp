* dac: xo_dac current into out against code, leg off, out held at the core's drain mean
.param vout=0.6 code=0

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Ibias ibias 0 10u

* code and leg_en from the logic's buffers
Vc0 c0 0 {vdd*(code - 2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc4 c4 0 {vdd*floor(code/16)}
Vleg leg 0 0
Xb0 d0 c0 vdd_bench 0 sg13g2_buf_1
Xb1 d1 c1 vdd_bench 0 sg13g2_buf_1
Xb2 d2 c2 vdd_bench 0 sg13g2_buf_1
Xb3 d3 c3 vdd_bench 0 sg13g2_buf_1
Xb4 d4 c4 vdd_bench 0 sg13g2_buf_1
Xbleg leg_en leg vdd_bench 0 sg13g2_buf_1

* the core's drain, a source with the resistance of its lead; Vstep moves it around vout
Vout out_source out_step {vout}
Vstep out_step 0 0
Rout out_source out 10

Xdut ibias leg_en d0 d1 d2 d3 d4 out vdd 0 xo_dac

.control
set num_threads=1
let failed = 0
let missing = 1e30
let current = vector(32)

* one short sweep around vout per code, read at vout
let k = 0
while k < 32
  alterparam code = $&k
  reset
  let level = missing
  dc Vstep -0.1 0.1 0.05
  meas dc level find i(Vout) at=0
  if level >= missing
    let failed = failed + 1
  end
  let current[k] = level
  destroy $curplot
  let k = k + 1
end

if failed > 0
  echo error: $&failed measurements failed, no figures
  quit 1
end

let lsb = (current[31] - current[0]) / 31
let steps = (current[1,31] - current[0,30]) / lsb
let min_step_lsb = vecmin(steps)
let max_step_lsb = vecmax(steps)
let i0_ua = current[0] * 1e6
let i31_ua = current[31] * 1e6
let lsb_ua = lsb * 1e6
let i31_err_pct = (i31_ua - 176) / 176 * 100
echo min_step_lsb = $&min_step_lsb
echo max_step_lsb = $&max_step_lsb
echo i0_ua = $&i0_ua
echo i31_ua = $&i31_ua
echo i31_err_pct = $&i31_err_pct
echo lsb_ua = $&lsb_ua
.endc
.end
