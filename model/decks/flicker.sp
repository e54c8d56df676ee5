* model block run: drain current noise of the core device at its locked current
* The drain is held through a 1 ohm sense resistor, so the noise across it is the drain
* current noise in A/rtHz.
.param current=100u
vdd vdd 0 {vdd}
vdrain supply 0 0.6
rsense supply drain 1
vgate gate 0 0.5 ac 1
xmn drain gate 0 0 sg13_lv_nmos @DEVICE@

.control
dc vgate 0 1 1m
let id = -i(vdrain)
meas dc gate_v find v(gate) when id=@CURRENT@
echo gate_v = $&gate_v
set bias = "$&gate_v"
destroy $curplot
alter vgate dc = $bias
noise v(supply, drain) vgate dec 10 10 100meg
setplot noise1
wrdata @DATA@ onoise_spectrum
.endc
.end
