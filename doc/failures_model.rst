Design failures of the model
============================

Block runs drew a different die in each deck
--------------------------------------------

The first cut of the model ran the DAC's current sweep as a deck of its own
and the Rneg runs in another, with the die's blocks in the same order at the
top of each, expecting a mismatch sample to draw the same values in both. It
does not. At ss_cold with seed 3 the DAC deck alone gave 172.37 uA at code 31,
and the same deck with the detector, comparator and core instantiated after
the DAC gave 172.19 uA (``ngspice -b`` on two scratch decks under
build/model_dev). ngspice draws the kit's ``agauss`` terms while it expands the
whole netlist, so what comes after a block moves its draws too. Putting the
other blocks first stopped the deck on an unrelated model lookup.

Fix: every run of one sample simulates the same netlist (``model/decks/die.spice``
with the arm's current source), and the DAC sweep sits inside the first Rneg
run. The DAC reaches the core through a 1 mohm link, and the sweep moves it
onto a fixed 0.6 V drain with ``alter``, which changes values without drawing
again. The three Rneg runs of that sample then printed the same DAC currents
to the last digit. The trip run keeps a netlist of its own, so its detector
and comparator are a different draw from the Rneg runs' idle ones, which do
not enter the model.

Rneg runs stopping on the p-well diodes
---------------------------------------

With 16 MHz drive levels up to 0.9 mA, runs stopped now and then with
"timestep too small" in the isolation diodes of ``xo_shift`` and ``xo_peak``
(``dinner`` and ``dinrevl`` of the kit's p-well box), at tt as well as in
mismatch samples, and never in the same runs twice. At tt the runs at codes
31 and full drive stopped with a 1 Tohm shunt added, and without it, once the
DAC sweep was added ahead of the transient, the runs at codes 10 and 20
stopped. Fix: ``model/blocks.py`` runs a
deck again with the next of four fixed settings (reltol 1e-3, reltol 1e-4,
gmin 1e-11, rshunt 1e12) when, and only when, the log says "timestep too
small", keeps the stopped log beside it, and fails after the fourth. The levels
were also cut to each code's own range, so no run drives code 0 to 0.47 V.

Flicker corner read from the wrong spectrum
-------------------------------------------

The noise across the pins falls as 1/f over most of the band even where the
current noise is white, because the port is capacitive, so a corner read from
it lay above 100 kHz and the Leeson estimate came out 20 dB too high. Fix:
the corner comes from the drain current noise of a copy of the core device,
sized from the netlist the model runs and biased at the locked code's current
with its drain held at 0.6 V through a 1 ohm sense resistor. At tt the corner
is about 1.5 kHz.

Figures that depend on which solver setting ran
-----------------------------------------------

A rerun after "timestep too small" uses another setting, and the figure then
comes from a different solver tolerance. In the design runs of the model's
start-up change at tt, 7 of about 20 long runs stopped at reltol 1e-3 and
ran at 1e-4, which takes about 1.7 times as long. The transistor comparison
at code 17 read a settled peak of 0.3297 V at 1e-3 and 0.3419 V at 1e-4, so
``model.amp_error_pct`` was -1.6% or -4.1% depending on the attempt. Both lie
inside the 10% of the agreement row. The comparison is not yet pinned to one
setting; that would cost about a minute at each corner.

Planted comparator fault outside the trip ramp
----------------------------------------------

To save time at each corner the model's trip ramp was cut from 0.23 to
0.41 V (54 frames) to 0.26 to 0.38 V (36 frames). The planted fault that
halves one input device of the comparator moves the trip to 0.23 to 0.24 V,
below the shorter ramp, so the model stopped with "the trip lies outside the
amplitude ramp" and ``model_trip`` gave no value instead of failing: the
faults group of ``signoff run signoff/nerite.toml`` of 2026-12-26 failed.
Cause: a cut that narrowed what the corner run can measure, measured for
time and for the figure at the nominal design only. Fix: the corner ramp
spans 0.20 to 0.41 V in 63 frames (the 2 ns step stays), so the fault's
trip, 0.230 V at ff_hot on a patched copy, lies inside it with room; a
sample's ramp keeps 0.26 to 0.38 V.
