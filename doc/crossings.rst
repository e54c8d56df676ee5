Crossing runs
=============

The CI corners pair slow devices with cold, low supply and high passives
(ss_cold) and fast devices with hot, high supply and low passives (ff_hot).
The crossings that those corners leave out are three more corners in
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

Every figure below simulates the extracted core and DAC, with fingers merged,
and the other blocks as schematics.

Whole circuit
-------------

``signoff sim doc/crossings/crossings.toml lock --corner
ss_cold_bcs,ff_hot_wcs,ff_hot_low --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Locked code
     - 15
     - 19
     - 15
   * - Peak at xi once locked
     - 0.341 V
     - 0.314 V
     - 0.328 V
   * - Supply current once locked
     - 141.7 uA
     - 185.9 uA
     - 153.9 uA
   * - Negative rail once locked
     - -0.280 V
     - -0.351 V
     - -0.229 V
   * - Envelope ripple
     - 0.25 mV
     - 0.33 mV
     - 0.27 mV

These runs used a threshold of 0.319 V and 64-cycle waits. The threshold has
since moved to 0.314 V, which lowers the trip by about 5 mV, and the waits to
128 cycles. The search locks inside the window at every crossing.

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

Changed blocks
--------------

``signoff sim doc/crossings/crossings.toml dac shift rneg --corner
ss_cold_bcs,ff_hot_wcs,ff_hot_low --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Rneg at full drive, 1.08 V, -40 / 85 C (rneg)
     - 769 / 626 ohm
     - 697 / 543 ohm
     - 767 / 624 ohm
   * - Level shift with mid at 0.1 V (shift)
     - 0.492 V
     - 0.680 V
     - 0.470 V
   * - Negative rail (shift)
     - -0.277 V
     - -0.351 V
     - -0.224 V
   * - Pump and reference supply current (shift)
     - 10.2 uA
     - 21.1 uA
     - 14.2 uA
   * - Least DAC step (dac)
     - 0.999 LSB
     - 1.000 LSB
     - 1.000 LSB
   * - Code 31 current (dac)
     - 173.4 uA
     - 177.8 uA
     - 176.4 uA

Every row holds at the crossings. The shift is largest with fast devices and
high passives at 1.32 V, where the DAC has the most headroom.

The detector and comparator changed too (threshold 0.314 V, ``signoff sim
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

The squarer was not changed, and its crossing runs of the first circuit stand
(schematic): duty 49.4 to 51.5% and hysteresis 3.5 to 9.2 mV at xi.
