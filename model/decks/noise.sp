* model block run: noise of the core seen by the motional arm, at the locked code
* The arm is removed, so the noise across the pins is the open-circuit noise in series
* with the arm. KLU breaks .noise, so the default solver is kept.
.param code=16 leg=0
vdd vdd 0 {vdd}
ibias ibias 0 10u
@DIE@
c0 xi_pin xo_pin 3p
iac xo_pin xi_pin dc 0 ac 1

.control
noise v(xi_pin, xo_pin) iac dec 10 100 100meg 1
setplot noise1
wrdata @DATA@ onoise_spectrum onoise_n.xcore.x21.nr1 onoise_n.xcore.x3.nr1 onoise_n.xcore.xm0.nsg13_lv_nmos
.endc
.end
