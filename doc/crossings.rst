Crossing runs
=============

The CI corners pair slow devices with cold, low supply and high passives
(ss_cold) and fast devices with hot, high supply and low passives (ff_hot).
The crossings that those corners leave out are four more corners in
``doc/crossings/crossings.toml``, which includes the sign-off configuration
and is run with ``signoff sim`` outside CI:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, temperature
     - Passives
   * - ``ss_cold_bcs``
     - slow
     - 1.08 V, -40 C
     - bcs
   * - ``ff_hot_wcs``
     - fast
     - 1.32 V, 85 C
     - wcs
   * - ``ff_hot_low``
     - fast
     - 1.08 V, 85 C
     - bcs
   * - ``ss_hot_low``
     - slow
     - 1.08 V, 85 C
     - wcs

Every figure below simulates the extracted core and DAC, with fingers merged,
and the other blocks as schematics. Because not every block is drawn,
``signoff sim`` reports each row as met on the schematic.

Whole circuit
-------------

The figures below are from the design in which the rail's pump in
``xo_shift`` idles while the start-up leg is on. They come from ``signoff sim
doc/crossings/crossings.toml lock --corner ss_cold_bcs,ff_hot_wcs,ff_hot_low
--samples 0 -j 3``, with the bench's own threshold of 0.314 V and
``wait_sel`` 2 (128-cycle waits). Each corner took about 870 s on one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Locked code
     - 15
     - 18
     - 15
   * - Peak at xi once locked
     - 0.337 V
     - 0.305 V
     - 0.328 V
   * - Supply current once locked
     - 142.0 uA
     - 183.0 uA
     - 154.3 uA
   * - Negative rail once locked
     - -0.280 V
     - -0.351 V
     - -0.229 V
   * - Envelope ripple
     - 0.17 mV
     - 0.18 mV
     - 0.20 mV
   * - Shift of xo above the Rb midpoint once locked
     - 0.495 V
     - 0.658 V
     - 0.452 V
   * - Rail settling after the leg switches off
     - 5 cycles
     - 3 cycles
     - 3 cycles

The search locks inside the window at every crossing, and every lock row of
the sign-off configuration holds there. The tightest are the rail and the
shift at the fast, hot, 1.08 V crossing, 29 mV inside the -0.2 V bound and
52 mV above the 0.4 V floor. The rail settles well inside the 32 cycles that
the first trial allows before its hold capacitor is cleared. With fast
devices and high passives at 1.32 V the search locks code 18, and its peak of
0.305 V lies 6 mV above that crossing's trip of 0.299 V (trip bench, below).

The fast, hot, 1.08 V crossing is where Mn has the least drain headroom,
because xi's mean is lowest there and the rail is shallowest.
``signoff sim doc/crossings/crossings.toml ampcode --corner ff_hot_low
--samples 0`` gives:

.. list-table::
   :header-rows: 1

   * - Code
     - Peak at xi
     - Mn's least VDS
     - DAC floor's least VSD
   * - 16
     - 0.339 V
     - 0.177 V
     - 0.464 V
   * - 31
     - 0.472 V
     - 0.017 V
     - 0.446 V

Code 31 clears 0.45 V and code 16 keeps Mn's drain above its 0.1 V budget.
This table comes from the earlier design, whose pump still ran while the leg
was on, and has not been rerun since the pump's gating.

Changed blocks
--------------

``signoff sim doc/crossings/crossings.toml rneg shift dac --corner
ss_cold_bcs,ff_hot_wcs,ff_hot_low,ss_hot_low --samples 0 -j 2`` (165 s).
The rneg bench runs each corner at 1.08 V and at -40 and 85 C, as its rows
ask. It gives an idle figure (AC at the operating point) and a clocked one (a
50 uA, 16 MHz drive with the squarer clocking), and the rows take the lesser
of the two. The search is held in reset there, so the leg is on and the pump
idles in both states.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
     - ss_hot_low
   * - Rneg at full drive, 1.08 V, -40 C, idle / clocked (rneg)
     - 769 / 767 ohm
     - 697 / 690 ohm
     - 767 / 769 ohm
     - 686 / 686 ohm
   * - Rneg at full drive, 1.08 V, 85 C, idle / clocked (rneg)
     - 626 / 622 ohm
     - 543 / 537 ohm
     - 624 / 624 ohm
     - 539 / 533 ohm
   * - DAC's least VSD at full drive, -40 / 85 C (rneg)
     - 0.238 / 0.307 V
     - 0.338 / 0.405 V
     - 0.336 / 0.411 V
     - 0.236 / 0.301 V
   * - Level shift with mid at 0.1 V (shift)
     - 0.492 V
     - 0.680 V
     - 0.470 V
     - 0.539 V
   * - Negative rail (shift)
     - -0.277 V
     - -0.351 V
     - -0.224 V
     - -0.327 V
   * - Pump and reference supply current (shift)
     - 10.3 uA
     - 21.2 uA
     - 14.3 uA
     - 13.1 uA
   * - Least DAC step (dac)
     - 0.999 LSB
     - 1.000 LSB
     - 1.000 LSB
     - 1.000 LSB
   * - Code 31 current (dac)
     - 173.1 uA
     - 177.4 uA
     - 175.6 uA
     - 174.1 uA

Every row holds at the crossings. The clocked Rneg lies within 7 ohm of the
idle one, and the least is 533 ohm, slow and hot. The DAC's least VSD at full
drive comes from the clocked state everywhere and is smallest with slow
devices at -40 C (0.236 V against 0.2 V). The rail with fast devices and low
passives at 1.08 V is 24 mV inside its -0.2 V bound. The shift is largest
with fast devices and high passives at 1.32 V, where the DAC has the most
headroom. Because the rneg rows fix the supply and the temperature, the rneg
figures of ``ff_hot_low`` and ``ss_hot_low`` are those of the CI corners
``ff_hot`` and ``ss_cold``.

The detector and comparator changed in the revision before the pump's
gating (threshold 0.314 V, ``signoff sim
doc/crossings/crossings.toml detector trip --corner
ss_cold_bcs,ff_hot_wcs,ff_hot_low --samples 0``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Detector gain (detector)
     - 0.855
     - 0.836
     - 0.811
   * - Crest error (detector)
     - 22.1 mV
     - 23.1 mV
     - 15.2 mV
   * - Error 16 cycles after a fall / rise of xi's mean (detector)
     - 0.2 / 0.0 mV
     - 2.0 / 2.4 mV
     - 1.2 / 1.3 mV
   * - Trip amplitude (trip)
     - 0.328 V
     - 0.299 V
     - 0.315 V

The crest error misses its row there as at the CI corners, by more, and
stays pending. The trip with fast devices and high passives lies at the low
edge of its 0.299 to 0.331 V window, so the window's systematic part is used
up at that crossing.

Search wait at ss_cold
----------------------

The lock bench was run once at ss_cold with ``wait_sel`` 2, twice the wait of
the first CI runs (``signoff sim signoff/nerite.toml lock --corner ss_cold
--at wait_sel=2 --samples 0``, threshold 0.314 V, 584 s). It locked code 20
with a peak of 0.331 V, where the clean-clone CI run with ``wait_sel`` 1
locked code 19 with 0.320 V. Code 19 lies right at the trip there, and a
64-cycle trial after a higher code had not settled, so the benches' wait
went up to 128 cycles (``wait_sel`` 2 in the lock bench). The clean-clone
CI run at 128 cycles locked code 20 with 0.331 V at ss_cold, as the run
above did.

Model yield at 85 C
-------------------

The crossing ``ss_hot_low`` (slow devices, 1.08 V, 85 C, passives wcs) was
added for the hot end of the model's yield table (``signoff sim
doc/crossings/crossings.toml model --corner ss_hot_low``, 13 min 6 s on 3
threads). At its nominal point the model locks code 21 with the full crystal
and gives a trip of 0.310 V. Over its 30 fixed-seed samples the small-signal
Rneg at full drive is 537 to 542 ohm, the locked code 19 to 23 (sigma 1.04),
the locked peak 0.290 to 0.337 V, so every sample lies inside 0.25 to 0.40 V,
and the trip 0.287 to 0.336 V (sigma 10.9 mV). Start-up to 90% takes 1.81 ms
and the phase-noise estimate is -142.0 dBc/Hz at 1 kHz (model).

Blocks left alone
-----------------

The detector, comparator and squarer did not change with the pump's gating,
so their runs above and below were not repeated. The squarer's crossing runs
of the first circuit stand (schematic): duty 49.4 to 51.5% and hysteresis
3.5 to 9.2 mV at xi.
