* model block run: the whole analog circuit with the Q = 30 crystal at one code, leg off
.param code=16 leg=0
vdd vdd 0 {vdd}
ibias ibias 0 10u
@DIE@
xq xi_pin xo_pin xtal_q30

.option method=gear @OPTIONS@
.control
save v(xi_die)
tran 0.5n @TSTOP@ 0 0.5n
wrdata @DATA@ v(xi_die)
.endc
.end
