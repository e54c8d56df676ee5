* DAC current of every code on the fixed drain, then full drive (index 32); alter changes
* values in place, so nothing is drawn again
let current = vector(33)
let supply = vector(1)
op
let supply[0] = v(vdd)
destroy $curplot
alter rlink = 1e12
alter rprobe = 1m
let k = 0
while k < 33
  let code = k
  let leg = 0
  if k = 32
    let code = 31
    let leg = 1
  end
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alter vd0 dc = supply * bit0
  alter vd1 dc = supply * bit1
  alter vd2 dc = supply * bit2
  alter vd3 dc = supply * bit3
  alter vd4 dc = supply * bit4
  alter vleg dc = supply * leg
  op
  let current[k] = i(vprobe)
  destroy $curplot
  let k = k + 1
end
let k = 0
while k < 33
  let value = current[k]
  echo dac_$&k = $&value
  let k = k + 1
end
alter rlink = 1m
alter rprobe = 1e12
alter vd0 dc = supply * (@CODE@ - 2 * floor(@CODE@ / 2))
alter vd1 dc = supply * (floor(@CODE@ / 2) - 2 * floor(@CODE@ / 4))
alter vd2 dc = supply * (floor(@CODE@ / 4) - 2 * floor(@CODE@ / 8))
alter vd3 dc = supply * (floor(@CODE@ / 8) - 2 * floor(@CODE@ / 16))
alter vd4 dc = supply * floor(@CODE@ / 16)
alter vleg dc = supply * @LEG@
