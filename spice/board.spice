* Bench board around NERITE-CLOCK: pads, bond wires and crystal models, hand-written.
* These stand for what lies outside the IP, so ideal L and C are used here.

* pad: 2 pF, the kit's ESD diodes to both rails, 1.5 nH and 0.1 ohm bond wire
.subckt xo_pad die pin vdd vss
cpad die vss 2p
xdvdd vdd die vss diodevdd_2kv
xdvss vdd die vss diodevss_2kv
lbond die bond 1.5n
rbond bond pin 0.1
.ends xo_pad

* Butterworth-Van Dyke crystal, 16 MHz, 80 ohm; lm and cm are set per bench (full Q or Q = 30)
.subckt xtal a b lm=19.79m cm=5f rm=80 c0=3p
c0 a b {c0}
lm a m1 {lm}
cm m1 m2 {cm}
rm m2 b {rm}
.ends xtal

* Q = 30 crystal with a small series kick, so a transient that starts from the operating point
* finds a small motional current (the bench's way round ngspice's inductor ic, which needs uic)
.subckt xtal_q30 a b
c0 a b 3p
lm a m1 23.87u
cm m1 m2 6.09p
rm m2 m3 80
vkick m3 b pwl(0 0 2n 20m)
.ends xtal_q30

* dead crystal: motional arm open, only C0 across the pins
.subckt xtal_dead a b
c0 a b 3p
.ends xtal_dead
