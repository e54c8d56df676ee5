Crossing runs
=============

The CI corners pair slow devices with cold, low supply and high passives
(ss_cold) and fast devices with hot, high supply and low passives (ff_hot).
The specification also asks for the crossings those corners leave out. We ran
the whole-circuit lock bench there, outside CI, all on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Locked code
     - Peak at xi
     - Supply current
     - Envelope ripple
   * - fast, 85 C, 1.08 V, passives bcs
     - ``signoff sim signoff/nerite.toml lock --corner ff_hot --at vdd=1.08``
     - 21
     - 0.316 V
     - 158.8 uA
     - 0.26 mV
   * - slow, -40 C, 1.08 V, passives bcs
     - the lock deck run by ngspice alone, with mos_ss, res_bcs and cap_bcs
     - 15
     - 0.335 V
     - 127.0 uA
     - 0.26 mV
   * - fast, 85 C, 1.32 V, passives wcs
     - the lock deck run by ngspice alone, with mos_ff, res_wcs and cap_wcs
     - 21
     - 0.306 V
     - 169.2 uA
     - 0.35 mV

The search locks inside the window at every crossing. At the fast, hot,
1.08 V crossing the amplitude-against-code run
(``signoff sim signoff/nerite.toml ampcode --corner ff_hot --at vdd=1.08
--at code=16``) gives a peak of 0.281 V at code 16 with Mn's least drain
voltage at 0.019 V, the headroom fault that stays open in the pending list.

The other blocks' own benches (squarer, power-up, detector, comparator) have
not been run at the crossings yet, so the crossings stay on the pending list.
