Design failures of xo_peak and xo_comp
======================================

These are the faults we met while designing the crest detector and the
comparator, with their cause and the fix that was kept. The figures come from
schematic runs of the detector and comparator benches made while designing.

Replica ripple from the gate bias
---------------------------------

With the replica gate tied straight to ``vb``, ``rep`` carried 14 mV of
16 MHz ripple at tt. The AC current of the bias resistor Rb (about 2.5 uA
peak at 0.31 V) flows into the ``vb`` diode and its 1 pF cap, which swing
45 mV peak to peak. The replica gate now sits on ``vb_rep``, behind a
366 kohm and 0.54 pF low-pass, and the ripple on ``rep`` is under 1 mV.
The detector gate keeps its bias from ``vb`` itself, so both gates still
share one DC level.

Replica current of seven bleed units
------------------------------------

A replica at seven times the bleed read ``det - rep`` 22 mV below the
amplitude at 0.31 V. The detector conducts in a narrower window than the
constant-source estimate assumes, because ``det`` rises by the bleed ripple
while it conducts, so its crest current is nearer twelve times the bleed.
The replica was given twelve sink units (2.4 uA), which centred the error
at 0.31 V, and keeps about that ratio to the doubled bleed described below. The slope of the reading stays near 0.86, so the error grows to
about 12 to 16 mV at 0.25 and 0.40 V. About 4 mV of that comes from DIBL,
since the detector's drain-source voltage falls as ``det`` rises while the
replica's stays put.

Kickback through the bottom plate switch
----------------------------------------

The first comparator tripped 30 to 40 mV early, and the error grew with
``rep``. At the strobe edge the tail falls and both input gates are kicked
down. ``det`` is held by its 1 pF hold cap, but the top plate was held only
through the bottom plate switch, whose resistance rises as ``rep`` climbs,
so the top plate dropped 38 mV while ``det`` moved 1 mV. We placed a 1.5 pF
cap (Cx) from the bottom plate to ``rep``. It is shorted by the switch
between decisions, so it draws no charge from ``rep`` when sample falls,
and during the strobe it holds the bottom plate at ``rep``. The trip error
is now 6 to 12 mV over the corners and ``rep`` from 0.2 to 0.4 V, the rest
being the smaller kick that remains and the top plate's charge sharing.

Operating point at ss_cold
--------------------------

The comparator bench stopped with "timestep too small" in the operating
point at ss_cold for some input levels. ``.option method=gear`` did not
help, and neither did a smaller gmin. A nodeset on the latch or a 1 Tohm
``rshunt`` on every node both cured it, so we suspect the StrongARM tail,
which floats between strobes. Both benches set ``rshunt=1e12``, which
changes no result by a measurable amount. A top-level bench that meets the
same stall can use the same option.

Mean step recovery
------------------

The step rows asked for ``det - rep`` within 5 mV 16 cycles after a 0.25 V
step of the mean of ``xi`` at a 0.31 V peak, and the first design read 2.6 to
6.2 mV after a fall and 5.4 to 9.0 mV after a rise (schematic, ``signoff sim
signoff/nerite.toml detector --corner tt`` and the same at ss_cold and
ff_hot). Cycle by cycle, a probe deck on the same cell (schematic, tt) showed
two causes. After a rise the first crest lifts ``det`` by about 145 mV, and
the hold cap can only fall back at the droop of 12.5 mV a cycle, then closes
the last tens of millivolts with a time constant of about nUT over the
droop, 2.7 cycles. After a fall the bias charge through Rb pulls ``vb`` down
by 60 to 100 mV, and while ``vb`` climbs back the crest rises each cycle, so
the follower needs more charge per crest and reads low.

The bleed is now two unit fingers (0.4 uA), so the 1 pF hold cap droops
25 mV a cycle, and the replica carries 22 unit fingers to keep the reading
centred. Both step rows are met at every corner, with the largest error,
4.2 mV, at ss_cold. The cost is a larger sawtooth on ``det``, which takes
about 1.5 % off the detector's slope and adds to the crest error below.

Crest error grows with amplitude
--------------------------------

The crest rows stay missed. The probe deck split the slope of 0.86 at tt
into three parts: Cc against the gate's own capacitance passes 0.977 of the
swing at ``xi``, the mean of the sawtooth falls further below its top at
large amplitudes, and the follower's VGS at the crest rises by 15 mV from a
0.25 V to a 0.40 V peak (231 to 246 mV). That last part is nUT per e-fold of
amplitude, twice the nUT/2 that the first estimate took from the Bessel
average, because the 12.5 mV droop is not small against nUT and the hold
cap is recharged along a crest whose steepness follows the amplitude. Twice
the bleed changed the crest VGS by 26 mV and twice the hold cap by 7 mV, but
neither moved its growth with amplitude.

The growth is nUT/A, so it changes with temperature (the first design's
slope was 0.877 at ss_cold and 0.832 at ff_hot). By hand, a correction fixed
by ratios, such as positive feedback from ``det`` to the gate bias, would
flatten one corner and leave about 8 mV at the others, and a droop small
enough to bring the growth down to nUT/2 would break the step rows. Meeting
6 mV needs a replica current that grows in proportion to the amplitude,
which we have not tried.

Three attempts on the detector rows
-----------------------------------

Attempts 1 and 2 ran the detector deck through ``signoff sim`` on edited
copies of the netlist, from a scratch configuration under build/ that was
not kept. Attempt 3 is the design in the schematic. All figures are
schematic, in mV, as step / step up at 16 cycles and crest error at the
worst end.

1. The replica filter was made equal to the coupling network (Rflt = Rb,
   Cflt = Cc) and ``vb`` stiffer (Rv 23 um long with four pbias units), so
   that both gates would follow a disturbed ``vb`` alike. Steps 3.5 / 7.4
   at tt, 6.4 / 11.7 at ss_cold, 1.8 / 3.9 at ff_hot, the filter alone
   4.5 / 6.9, 5.9 / 8.5 and 4.5 / 6.4. Crest unchanged. Not kept.
2. Twice the bleed (two unit fingers, 25 mV droop), 24 replica unit
   fingers (still twelve times the bleed), and Rv 107 um and Mrst 2 um from
   the sizing script at the new currents. Steps 0.60 / 0.83 at tt,
   4.16 / 4.22 at ss_cold, 1.29 / 1.46 at ff_hot, all met. Crest 16.2,
   11.9 and 21.7, slope 0.845 to 0.817. The bleed was kept.
3. The replica moved to 22 unit fingers and Rv to 105 um, which centres the
   crest error over the three corners instead of at tt alone (``signoff sim
   signoff/nerite.toml detector --out build/sim_peak -j 2``). Steps
   0.48 / 0.72 at tt, 4.07 / 4.16 at ss_cold, 1.16 / 1.35 at ff_hot. Crest
   11.5, 15.9 and 16.2 (11.8 to 15.5 before), slope 0.846, 0.864 and 0.817.
   Kept. The comparator deck in the same configuration still meets its
   rows: trip error 10.4, 8.5 and 12.4 mV, kick 9.6, 7.2 and 12.3 mV, trip
   amplitude 0.319, 0.325 and 0.317 V (0.316, 0.321 and 0.315 V before).

Trip spread over mismatch
-------------------------

The trip bench finds the amplitude at which ``xo_peak`` and ``xo_comp``
first latch a pass on one slow ramp. Its nominal trip meets the window, at
0.3205 V at tt and 0.3238 V at ss_cold (schematic, ``signoff sim
signoff/nerite.toml trip --corner tt --samples 0`` and ``--corner ss_cold``
with its 30 samples). Over those 30 fixed-seed mismatch samples the trip
spreads from 0.297 to 0.347 V, a sigma of 13.9 mV against the 6 mV that the
18 mV random part of the window allows at 3 sigma, and the mean is
0.3228 V. With ideal stand-ins from the bench tests in place of one cell
(10 samples each at ss_cold, scratch configuration under build/), the
comparator alone spreads by 7.6 mV and the detector alone by 4.3 mV. The
comparator's input pair was sized for 3.9 mV, so the rest of the comparator
adds about as much again. The row stays pending until the comparator is
sized for offset or trimmed.

The first cut of the bench allowed steps of up to 4 ns and stopped in 8 of
the 30 samples with "timestep too small" in the p-well diode of a follower,
at the strobe. Steps of up to 2 ns run every sample.

Trip samples stopping on the p-well diode
-----------------------------------------

In the first clean-clone CI run with the threshold at 0.314 V and the ramp
cut to 0.25 to 0.37 V, samples 8 and 29 of the 30 at ss_cold stopped with
"timestep too small" in the p-well diode of the replica follower, so the
spread row got no figure. Both ran to the end with ``reltol=1e-4`` in place
of ``1e-3`` (trip at 0.3219 and 0.3177 V, the two decks of signoff's run
folders rerun by ngspice alone) and also with a 1 ns step limit in place of
2 ns (0.3251 and 0.3172 V). A 30-sample run with ``reltol=1e-4`` then stopped
in sample 7 on the detector's p-well diode, which the 1 ns step limit ran
(0.3291 V), as did ``reltol=1e-4`` with a gmin of 1e-11 (0.3295 V). The deck
now keeps ``reltol=1e-3`` with steps of at most 1 ns, which ran all three
samples and takes about as long as ``reltol=1e-4``.

The clean-clone CI run with that setting then stopped in sample 5 at 60 us,
on the detector follower's p-well diode, and the 29 others gave a sigma of
13.8 mV and a mean of 0.3166 V. Each setting tried so far runs the samples
that stopped before and stops in another one, so the deck keeps the last
setting and the spread row, pending for its figure anyway, names the one
sample in 30 that gives no value.

Three attempts on the trip spread
---------------------------------

Each attempt resized ``xo_comp`` in a copy of the tree under /tmp, rebuilt
its netlist and ran ``signoff sim signoff/nerite.toml trip --corner ss_cold``
with its 30 fixed-seed samples (schematic detector and comparator, threshold
0.314 V). All 30 samples ran in each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the schematic
     - Trip sigma
     - Nominal trip at ss_cold
   * - 1
     - latch M3 to M6 at 2 um by 0.5 um (from 1 um by 0.13 um)
     - 7.85 mV
     - 0.319 V
   * - 2
     - as 1, and input pair M1, M2 at 8 um by 1 um in four fingers
       (from 4 um by 0.5 um in two)
     - 6.15 mV
     - 0.305 V
   * - 3
     - as 2, and the latch at 4 um by 1 um in two fingers
     - 5.16 mV
     - 0.302 V

The schematic gives 13.8 mV, so the latch's own offset was about as large as
the input pair's. Attempt 3 meets the 6 mV row, but its larger input pair
moves the trip down by about 19 mV at tt and ff_hot (0.296 and 0.295 V, one
slow ramp each) and breaks two rows of the comparator bench: the trip error
against rep + vref is 22.9 to 37.9 mV and the kickback on rep 21.4 to
35.7 mV, both against 15 mV (``signoff sim signoff/nerite.toml comparator``
on the same copy). The gate capacitance of the larger pair couples the
latch's swing back onto det and rep. Attempt 2 was not run in the
comparator bench. The schematic is unchanged and the row stays pending. A
pair this large needs a preamplifier or switches that isolate it from the
latch at the strobe, or the offset needs a trim, and neither has been tried.

The trip bench now runs its three corners only. The spread row takes the
trip of the model's own block run in each of its 30 samples, the same slow
ramp with repeated strobes in 5 mV frames, because the model runs those
samples anyway and the trip bench's 30 samples took about 40 CPU-minutes of
CI. The model's run gave a sigma of 15.9 mV and a mean of 0.317 V over all
30 samples at ss_cold (``signoff sim signoff/nerite.toml model``); the sample
that read a 1 and then a 0 once more near its trip is read in the middle of
those frames.
