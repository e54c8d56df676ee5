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
The replica now carries twelve sink units (2.4 uA), which centres the error
at 0.31 V. The slope of the reading stays near 0.86, so the error grows to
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

Mean step recovery at ss_cold
-----------------------------

After a 0.25 V drop of the mean of ``xi``, ``det - rep`` is 30 mV off eight
cycles later at ss_cold, against 12 mV at tt, because rhigh is 45 % higher
there and Rb with Cc recovers in about three cycles rather than two. The
bias charge also pulls ``vb`` down by about 75 mV. Doubling the ``vb``
current did not shorten it, and a shorter Rb costs gain at ff_hot, so we
kept Rb. The logic places det_rst at three quarters of a wait of 32 cycles
or more, well after such a step has settled.
