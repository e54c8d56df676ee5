* model block run: large-signal negative resistance seen by the motional arm
* The arm is replaced by a 16 MHz current whose amplitude steps through a few levels, each
* held long enough for the bias network to settle before it is read.
.param code=16 leg=0
vdd vdd 0 {vdd}
ibias ibias 0 10u
@DIE@
c0 xi_pin xo_pin 3p
venv envelope 0 pwl(@ENVELOPE@)
barm xo_pin xi_pin i = v(envelope)*sin(2*pi*16e6*time)
iac xo_pin xi_pin dc 0 ac 1

.option method=gear @OPTIONS@
.control
@SWEEP@
op
ac lin 1 16meg 16meg
let z = v(xi_pin) - v(xo_pin)
let rneg_small = -real(z)
echo rneg_small_ohm = $&rneg_small
destroy $curplot
@TRAN@
.endc
.end
