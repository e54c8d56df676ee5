Design failures: gm/ID tables and xo_squarer
=============================================

The figures in these notes come from schematic runs of the sweep generator and
of the squarer benches made while designing.

Negative gm in the tables
-------------------------

The first ss_cold NMOS table failed its own load check because PSP reports a
negative gm near VGS = 0 for L = 0.13 um at high VDS (GIDL outweighs the
channel). We keep those rows as the model gives them and mark them unusable,
so a lookup of a gm-derived figure (fT, gm/gds, gamma, flicker corner) there
raises instead of returning nonsense. Plain ID/W stays available.

Body effect smeared by interpolation
------------------------------------

``lookup_vgs`` first interpolated between VSB grid points at equal VGS, which
missed the synthetic square-law device by 1 to 3 %. Each grid point is now
evaluated at equal overdrive, using the model's own vth, before the weights
are applied. The synthetic test holds to 1 %.

Parameter names taken by ngspice functions
-------------------------------------------

A scratch deck with ``.param ln=... lp=...`` stopped with "Undefined
parameter [l]", because ``ln`` is a function of the expression parser. We use
longer names for deck parameters.

Schmitt window off the rest level
---------------------------------

With the PMOS stack of the trigger sized like one device of twice the length
(4.35 um), the window sat 15 to 30 mV above the rest level of the first stage.
At ff_hot one threshold was then only 0.8 mV from rest, referred to xi, while
the other needed 4 mV. ``size_squarer.py`` now solves the DC curve of the
trigger from the tables and trims the PMOS stack until the window is centred
on the first stage's trip point. The bench then shows the first edge and the
onset within 0.02 mV of each other at every corner.

Hysteresis at the limit at ss_cold
----------------------------------

With 2 um feedback devices the hysteresis reached 9.99 mV at xi at ss_cold,
because the window widens at low supply and low temperature. The feedback
devices were lengthened to 3 um and their current set to 0.8 of the stack
current, which gives 4.3 to 7.7 mV over the corners.

Table range for the trigger model
---------------------------------

The trigger's DC solution needs stacked devices at a few tens of mV of VDS and
the ff_hot supply of 1.32 V, both outside the first sweep (50 mV to 1.3 V). The
sweep now adds VDS points at 10 to 40 mV and runs VDS and VGS to 1.35 V.

Models missing without PDK
--------------------------

A deck run with the kit's ``.spiceinit`` but without ``PDK=ihp-sg13g2`` loaded
no OSDI libraries, because the shell's own ``PDK`` variable names another kit,
so the PSP models were missing. The table generator and the bench runner set
``PDK`` themselves.
