* Stand-in for the core bench's known-answer test: an ideal transconductor above a 0.3 V threshold,
* its current capped at imax_test, and plain resistors for the two halves of Rb.
.param gm_test=5m rb1_test=250k rb2_test=400k imax_test=1
.subckt xo_core xi xo mid vss
bmn xo vss i = min(gm_test * (v(xi, vss) - 0.3), imax_test)
rb1 xo mid {rb1_test}
rb2 mid xi {rb2_test}
cmid mid vss 0.6p
.ends xo_core
