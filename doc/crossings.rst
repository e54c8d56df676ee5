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

Each block's own bench was run at the crossings too. The fast, hot, 1.08 V
figures come from ``signoff sim signoff/nerite.toml BENCH --corner ff_hot
--at vdd=1.08``; the passive crossings from the decks run by ngspice alone
with the corner libraries named by hand.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - fast, 85 C, 1.08 V, bcs
     - slow, -40 C, 1.08 V, bcs
     - fast, 85 C, 1.32 V, wcs
   * - Duty at 0.25 / 0.40 V (squarer)
     - 50.39 / 50.39%
     - 51.52 / 51.16%
     - 49.44 / 49.44%
   * - Hysteresis at xi (squarer_hyst)
     - 5.45 mV
     - 9.19 mV
     - 3.47 mV
   * - Bias settling, ringing (powerup)
     - 9.8 us, 0 mV
     - 11.4 us, 0 mV
     - 9.9 us, 0 mV
   * - Gain, crest error (detector)
     - 0.826, 13.8 mV
     - 0.868, 21.0 mV
     - 0.850, 18.6 mV
   * - Error 16 cycles after a fall / rise of xi's mean (detector)
     - 3.2 / 5.6 mV
     - 1.4 / 3.0 mV
     - 4.5 / 8.7 mV
   * - Trip error, kickback (comparator)
     - 11.0, 11.8 mV
     - 10.4, 8.6 mV
     - 10.2, 10.3 mV
   * - Amplitude at the trip (comparator)
     - 0.317 V
     - 0.329 V
     - 0.305 V

Every block keeps working at the crossings. The detector's crest and step
errors miss their rows there as they do at the CI corners, and stay on the
pending list with those rows. The squarer's hysteresis comes within 0.8 mV
of its 10 mV bound with slow devices and low passives, and the trip with
them lies 2 mV inside its window.
