* shift: negative rail and level-shift sink from the 16 MHz clock, mid held at its locked level
.param vmid=0.1

vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 0.3n 0.3n 31n 62.5n)
xbuf clk clk_source vdd 0 sg13g2_buf_1
vmid mid 0 {vmid}
xdut clk 0 mid vdd 0 xo_shift

* rhigh copy of the core's Rb1, read with 1 uA, turns the sink current into the shift
itest 0 rtest 1u
xrtest rtest 0 0 rhigh w=0.5u l=85u m=1 b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.vneg) i(vmid) i(vdd) v(rtest)
tran 0.1n 8u
let failed = 0
let missing = 1e30
let vneg_mean = missing
let vneg_swing = missing
let sink = missing
let supply = missing
let rb = missing
meas tran vneg_mean avg v(xdut.vneg) from=7u to=8u
meas tran vneg_swing pp v(xdut.vneg) from=7u to=8u
meas tran sink avg i(vmid) from=7u to=8u
meas tran supply avg i(vdd) from=7u to=8u
meas tran rb avg v(rtest) from=7u to=8u
if vneg_mean >= missing
  let failed = failed + 1
end
if vneg_swing >= missing
  let failed = failed + 1
end
if sink >= missing
  let failed = failed + 1
end
if supply >= missing
  let failed = failed + 1
end
if rb >= missing
  let failed = failed + 1
end
if failed > 0
  echo error: $&failed measurements failed, no figures
  quit 1
end

* the sink draws current out of vmid, which ngspice counts as negative
let vneg_v = vneg_mean
let vneg_ripple_mv = vneg_swing * 1000
let sink_ua = -sink * 1e6
let shift_v = -sink * rb / 1e-6
let idd_ua = -supply * 1e6
echo vneg_v = $&vneg_v
echo vneg_ripple_mv = $&vneg_ripple_mv
echo sink_ua = $&sink_ua
echo shift_v = $&shift_v
echo idd_ua = $&idd_ua
.endc
.end
