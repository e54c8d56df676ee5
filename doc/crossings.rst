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
``xo_shift`` idles while the start-up leg is on and the level-shift sink
mirrors its reference at 1.5. They come from ``signoff sim
doc/crossings/crossings.toml lock --corner ss_cold_bcs,ff_hot_wcs,ff_hot_low
--samples 0 -j 3`` of 2026-12-26, with the bench's own threshold of 0.314 V
and ``wait_sel`` 2 (128-cycle waits). Each corner took 516 to 553 s on one
core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Locked code
     - 14
     - 18
     - 15
   * - Peak at xi once locked
     - 0.327 V
     - 0.308 V
     - 0.330 V
   * - Supply current once locked
     - 138.4 uA
     - 183.2 uA
     - 154.3 uA
   * - Negative rail once locked
     - -0.290 V
     - -0.355 V
     - -0.235 V
   * - Envelope ripple
     - 0.15 mV
     - 0.31 mV
     - 0.19 mV
   * - Shift of xo above the Rb midpoint once locked
     - 0.397 V
     - 0.542 V
     - 0.376 V
   * - Rail settling after the leg switches off
     - 5 cycles
     - 3 cycles
     - 3 cycles

The search locks inside the window at every crossing, and the lock rows of
the sign-off configuration hold there but one: the shift row
(``shift_level``, at least 0.4 V) misses at two crossings, by 3 mV with slow
devices and low passives (0.397 V) and by 24 mV with fast devices, low
passives and 1.08 V (0.376 V). The sink's mirror ratio went from 1.8 to 1.5
so that xo's mean leaves the DAC its headroom at ss_cold, and low passives
lower the shift with it. The row's floor stands for Mn's drain headroom at
code 31, and the ampcode runs below show what the shift leaves there. The
rail with fast devices and low passives at 1.08 V is 35 mV inside its -0.2 V
bound. With fast devices and high passives at 1.32 V the search locks code
18, and its peak of 0.308 V lies 9 mV above that crossing's trip of
0.299 V (trip bench, below).

The two crossings with the lowest shift are where Mn and the DAC have the
least headroom. ``signoff sim doc/crossings/crossings.toml ampcode --corner
ff_hot_low,ss_cold_bcs --at code=16,31 --samples 0`` (trapezoidal 1 ns
steps, 40 us) gives:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Peak at xi
     - Mn's least VDS
     - DAC's least VSD
   * - ff_hot_low, 16
     - 0.334 V
     - 0.126 V
     - 0.471 V
   * - ff_hot_low, 31
     - 0.472 V
     - 0.014 V
     - 0.433 V
   * - ss_cold_bcs, 16
     - 0.353 V
     - 0.279 V
     - 0.302 V
   * - ss_cold_bcs, 31
     - 0.523 V
     - 0.024 V
     - 0.309 V

Code 31 clears 0.45 V, code 16 keeps Mn's drain above its 0.1 V budget (by
26 mV at ff_hot_low) and the DAC's sources keep 0.3 V and more, so the
ampcode rows hold at both crossings even where the shift row misses. At
code 31 Mn's drain dips into triode at the bottom of the swing at both, as
it did with the 1.8 ratio (0.017 V at ff_hot_low).

Changed blocks
--------------

``signoff sim doc/crossings/crossings.toml rneg shift dac --corner
ss_cold_bcs,ff_hot_wcs,ff_hot_low,ss_hot_low --samples 0 -j 2`` of
2026-12-26. The rneg bench runs each corner at 1.08 V and at -40 and 85 C,
as its rows ask. It gives an idle figure (AC at the operating point) and a
clocked one (a 50 uA, 16 MHz drive with the squarer clocking), and the rows
take the lesser of the two. The search is held in reset there, so the leg is
on and the pump idles in both states.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
     - ss_hot_low
   * - Rneg at full drive, 1.08 V, -40 C, idle / clocked (rneg)
     - 777 / 776 ohm
     - 699 / 692 ohm
     - 770 / 773 ohm
     - 693 / 694 ohm
   * - Rneg at full drive, 1.08 V, 85 C, idle / clocked (rneg)
     - 631 / 628 ohm
     - 544 / 539 ohm
     - 626 / 626 ohm
     - 544 / 537 ohm
   * - DAC's least VSD at full drive, -40 / 85 C (rneg)
     - 0.277 / 0.338 V
     - 0.380 / 0.441 V
     - 0.376 / 0.443 V
     - 0.279 / 0.336 V
   * - Level shift with mid at 0.1 V (shift)
     - 0.397 V
     - 0.559 V
     - 0.389 V
     - 0.438 V
   * - Negative rail (shift)
     - -0.287 V
     - -0.355 V
     - -0.231 V
     - -0.332 V
   * - Pump and reference supply current (shift)
     - 10.2 uA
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

Every rneg, rail, supply and DAC row holds at the crossings. The clocked
Rneg lies within 7 ohm of the idle one, and the least is 537 ohm, slow and
hot. The DAC's least VSD at full drive comes from the clocked state
everywhere and is smallest with slow devices at -40 C (0.277 V against
0.2 V). The shift bench's figure, which has no row of its own, lies below
0.4 V at the same two crossings as the lock run's. Because the rneg rows fix
the supply and the temperature, the rneg figures of ``ff_hot_low`` and
``ss_hot_low`` are those of the CI corners ``ff_hot`` and ``ss_cold``.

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
