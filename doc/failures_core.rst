Design failures: core, DAC and the whole-circuit benches
========================================================

The figures in these notes come from schematic runs of the named benches made
while designing; the README gives those of the sign-off run.

Mn in triode at lock
--------------------

The amplitude-against-code run (``ampcode`` bench, schematic) showed Mn's
drain falling to 0.078 V at tt and 0.019 V at ff_hot at its current peak at
code 16, against a budget of 0.1 V. At lock xi's mean sits near 0.1 V, and
the 1 uA sink at the Rb midpoint has no headroom there, so the 0.25 V shift
shrinks to 0.13 to 0.18 V. The search still locks at every corner, because
the amplitude keeps rising with the code, but code 31 reaches only 0.39 to
0.43 V instead of the 0.45 V the plan asks for. This is still open: the
suggested cure is a sink returned to a small negative rail pumped from the
squared clock.

Slow lock bench
---------------

The first lock bench, with the search logic in co-simulation and every block
as transistors, took about 17 minutes for 29 us at tt with ``reltol=1e-4`` and
a 0.5 ns step. An 8 us comparison showed that ``reltol=1e-3`` halves the run
time and moves the peak between 7 and 8 us by under 1 mV, while a 1 ns step limit gains nothing
and the bridges' edge times make no difference. The bench now uses
``reltol=1e-3`` and releases reset at 0.5 us.

Rneg closed form
----------------

The first known-answer test compared the rneg bench with the first-order
expression gm C1 C2 / (w^2 (C1 C2 + C0 (C1 + C2))^2) and failed by 5% at
4.5 mS and 17% at 9 mS. The bench was right: the expression drops the
gm squared term of the exact impedance. The test now compares with the exact
impedance of the core and C0 (to 0.5%) and keeps the first-order expression
only as a 6% check at 4.5 mS.

Envelope ripple read from a part period
---------------------------------------

The first lock run with slow devices and bcs passives reported 95 mV of
envelope ripple although every crest of the last 32 cycles lay within 1 mV.
The window was 32 nominal cycles long but was cut into periods of the
measured clock, which runs 2% fast there, so the last "cycle" was a part
period without a crest. The window is now 32 measured periods long, and a
part period at its end is left out; a test plants that case.
