Design failures: core, DAC and the whole-circuit benches
========================================================

The figures in these notes come from schematic runs of the named benches made
while designing; the README gives those of the sign-off run.

Mn in triode at lock
--------------------

The amplitude-against-code run (``ampcode`` bench, schematic) showed Mn's
drain falling to 0.078 V at tt and 0.019 V at ff_hot at its current peak at
code 16, against a budget of 0.1 V. At lock xi's mean sits near 0.1 V, and
the 1 uA sink at the Rb midpoint, returned to vss, has no headroom there, so
the 0.25 V shift shrank to 0.13 to 0.18 V. Its current also came from
``ibias``, so the shift followed rhigh's corner (0.36 V at ss_cold, 0.16 V at
ff_hot). Code 31 reached only 0.39 to 0.43 V.

The sink now sits in its own block, ``xo_shift``, on a negative rail pumped
from the logic's clock and clamped by a diode-connected NMOS near -0.3 V, and
its current is vdd across four rhigh units matched to Rb1. The clamp's VGS
below vss and the reference diode's VGS above the rail cancel, so the shift
is nearly the same at every corner (0.584 to 0.593 V with mid at 0.1 V,
``signoff sim signoff/nerite.toml shift --corner tt,ss_cold,ff_hot``,
schematic). The mirror ratio was chosen from ampcode runs at 1.08 V at each
corner (schematic, design runs with the ratio as a deck parameter): at a
ratio of 1.5 Mn's least drain voltage at code 31 was 0.02 to 0.05 V and code
31 reached 0.442 V at ss_cold; at 1.8 code 16 kept 0.19 V (ff_hot) and the
DAC floor kept 0.25 V (ss_cold); at 2.1 the DAC floor fell to 0.14 V at
ss_cold. The mirror ratio is 1.8.

Code 31 current-limited at ss_cold
----------------------------------

With the new shift, code 31 at ss_cold gave 0.448 V at a mirror ratio of 1.8
and 0.446 V at 2.1 (ampcode, schematic, design runs), with Mn's drain well
clear of triode: the amplitude there is set by the current, and the caps are
10% high at that corner. The floor of the DAC went from 12 to 13 LSB (52 uA),
which gave 0.458 V at code 31 and left the floor's headroom at code 16 at
0.256 V. The search locks one code lower for the same current.

Slow lock bench
---------------

The first lock bench, with the search logic in co-simulation and every block
as transistors, took about 17 minutes for 29 us at tt with ``reltol=1e-4`` and
a 0.5 ns step. An 8 us comparison showed that ``reltol=1e-3`` halves the run
time and moves the peak between 7 and 8 us by under 1 mV, while a 1 ns step limit gains nothing
and the bridges' edge times make no difference. The bench now uses
``reltol=1e-3`` and releases reset at 0.5 us.

Whole-circuit runs slowed by the extracted fingers
--------------------------------------------------

With the drawn DAC, Magic's netlist held 595 transistors where the schematic
holds 60, one for every finger. An ampcode run at tt, code 31, with that
netlist had not finished after 930 s and was stopped, while the same run with
fingers merged took 436 s with as many runs beside it (``signoff sim
signoff/nerite.toml ampcode --corner tt``, design runs). ``layout/merge_fingers.py``
now merges the fingers that share all four nets, the length and the finger
width into one device with the summed width, junction areas and finger count,
so each merged device still draws its mismatch for its whole area. The
whole-circuit benches simulate that netlist (the DAC with 28 devices) through
the ``extracted`` key of signoff. Run alone beside one other run, the merged
ampcode run took 184 s against 239 s with the schematics.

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

Pad diode current read from the whole junction current
------------------------------------------------------

The first lock run with the drive figures read the xi pad's diode to vss
through a 0 V source in series and gave a peak of 2.2 uA at full drive. That
peak fell at xi's zero crossing, not at its trough (-0.48 V), so it was the
current of the junction capacitance (about 30 fF), which injects no carriers
into the substrate. At the trough the sampled current was within 0.1 uA of
zero. The lock bench now saves the kit diode's own current (``id``) and its
capacitance share (``capcur``) and prints the peak of the difference as
``diode_full_ua`` and ``diode_locked_ua``, with the whole current beside them
as ``diode_full_total_ua`` and ``diode_locked_total_ua``. At tt the forward
conduction is 0.0031 uA at full drive and 1.2e-5 uA once locked
(``signoff sim signoff/nerite.toml lock --corner tt``, schematic), as the
diode model's saturation currents give for -0.48 V.

Start-up margin read with the rail idle
---------------------------------------

The rneg bench read the negative resistance at the operating point, where
the squarer does not toggle, so the negative rail sat idle near +0.11 V. A
real start-up leaves that state within a few cycles: once xi swings a few
times the squarer's hysteresis, the pump takes the rail to -0.32 to -0.37 V.
The sink's reference runs from vdd through four rhigh units and a diode down
to the rail, so its current, and the shift across Rb1, grew with the rail.
xo's mean then rose into the DAC's sources. With the bench's clocked run
(50 uA at 16 MHz in place of the motional arm) and the pump always on, Rneg
at full drive fell from 686 to 213 ohm at ss_cold (1.08 V, -40 C, xo's mean
0.995 V) and from 730 to 391 ohm at tt at 1.08 V and -40 C (scratch copies
of ``benches/rneg.sp`` with the pump's enable tied low, schematic and
extracted core and DAC as in the sign-off). The clocked figure agrees with
the AC figure when both sit at the same xo mean: 213 against 209 to 223 ohm
at ss_cold and 391 against 395 ohm at tt, with the rail forced near the
clocked run's level in AC runs. At the same rail the clocked run settles
with xo's mean 10 to 30 mV lower than the AC run, because the drive is not
quite small-signal, and the figure is steep in xo's mean there, so the
comparison is made at equal xo.

The pump now idles while the start-up leg is on. Its first phase comes from
a NOR of ``clk`` and ``leg_en``, so at full drive the rail stays idle, the
shift is about 0.3 V and xo's mean stays inside the DAC's headroom (0.75 V at
ss_cold, 1.08 V, -40 C). The clocked and idle figures now agree within 1% at
every corner and both ends of the temperature range. From the first trial
on, where the locked state needs the full shift, the pump runs as before and
the rail settles within five cycles of the leg switching off. The rneg bench
prints both figures and the lesser as ``rneg_ohm``.

Amplitude-against-code runs read before xo had settled
------------------------------------------------------

The ``ampcode`` bench read its figures 12 to 16 us after the operating point.
Longer runs of the same deck (32 to 40 us, 0.5 ns steps, schematic and
extracted core and DAC as in the sign-off) showed xo's mean still rising
there. The Rb network settles it with a time constant near 9 us at ss_cold,
after the amplitude's growth has pulled xi's mean and the midpoint down. At
code 16 at ss_cold xo's mean went from 0.666 V at 16 us to 0.757 V at 31 us,
and the DAC's least source-drain voltage fell from 0.221 to 0.150 V, under
the sources' saturation voltage (0.18 V), while the peak fell by 11 mV. At tt
the same reading moved by 30 mV, and at ff_hot by under 1 mV. The mirror
ratio of 1.8 had been chosen on the short runs.

Settled, Mn has room to spare: its least drain voltage at code 16 was 0.57 V
at ss_cold. The sink's mirror ratio is now 1.5, which lowers the shift by a
sixth. At 31 us the DAC keeps 0.253 V at code 16 at ss_cold, Mn keeps 0.219 V
at code 16 at ff_hot, and code 31 reaches 0.459 V at ss_cold and 0.484 V at
ff_hot (design runs with the sink's width as the only change). The bench now
runs for 40 us and prints how far xo's mean still moves over its last 5 us
(``ampcode.xo_drift_mv``).

The lock bench's 128-cycle trials (8 us) are shorter than that time constant
too. What the search reads there is the amplitude, which moves by 0.4 to
3.4 mV over the last 32 cycles of the first trial at the corners and
crossings (``lock.trial1_drift_mv``), but the supply current and the shift
read once locked are those of a bias still on its way. The real crystal's
trials last milliseconds.
