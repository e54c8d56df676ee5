Design review
=============

The plan was reviewed before any design work by reviewers who were given only
the specification and the plan. They worked concrete cases through it by hand
and reported faults that they could show. A second reading of the plan added
two more cases (R1 and R2 below). This table keeps each finding with the run or
test that covers it. A row of ``signoff/nerite.toml`` is named as
``bench.figure``; rows still unmet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The det/rep pair and the vref/vss pair of the first comparator sat at
       unequal common mode on one tail, so the trip moved by up to 61 mV and
       never tripped at ss_cold once rep reached 0.1 V.
     - fatal
     - One NMOS-input StrongARM pair at equal common mode near 0.6 V, with vref
       held on a flying cap_cmim whose bottom plate moves to rep.
     - ``comparator.trip_err_mv`` over three rep values at each corner (row
       ``comparator_trip``), and the peak rows.
   * - DR2
     - xi's mean falls by about 0.24 V at a 0.31 V peak, so a DC-coupled
       replica would need a level below vss and the search would end at code
       31 with ``amp_low``.
     - fatal
     - xi is AC-coupled onto the detector gate, both follower gates sit at
       ``vb``, and the coupling time constant is a few cycles.
     - ``detector.step_err_mv`` after a 0.25 V step of xi's mean (row
       ``detector_step``), and the lock rows.
   * - DR3
     - With C1 = C2 and no level shift, Mn's VDS at its current peak was
       -0.06 to +0.09 V and code 31 reached only 0.35 V.
     - serious
     - C2 = 2 C1 and a 0.25 V shift across the xo half of Rb.
     - ``ampcode`` bench at each corner: ``mn_vds_min`` and ``dac_vsd_min``
       at code 16 (rows ``core_headroom``, ``dac_headroom``) and ``peak_v`` at
       code 31 (row ``code31_amplitude``). Mn's headroom is still short; see
       R1.
   * - DR4
     - With Rb = 2 Mohm the gate bias took about 80 us and the lock bench
       ended before the lock.
     - fatal
     - About 250 kohm on the xi side. The lock bench starts from the operating
       point with ``rst_n`` low and a small motional current.
     - ``powerup.settle_us`` at each corner (row ``bias_startup``), and the
       lock rows.
   * - DR5
     - With the bulk at vss each follower passes the crest with a gain of
       1/n, so the trip lay at 0.40 to 0.45 V.
     - fatal
     - Both followers in an isolated p-well with bulk tied to source.
     - ``detector.gain`` at each corner (row ``detector_gain``).
   * - DR6
     - With the replica at the bleed current the detector fell 56 to 78 mV
       short of the crest.
     - serious
     - The replica runs at about seven times the bleed, and vref is set once
       from the typical detector run.
     - ``detector.crest_err_mv`` over 0.25 to 0.40 V at each corner, both ends
       of the temperature range (row ``detector_crest``).
   * - DR7
     - Rneg read without C0 was 1.6 to 1.7 times the true value.
     - serious
     - C0 across the pins with the motional arm removed.
     - ``tests/test_rneg_known.py`` runs the rneg bench itself on an ideal
       transconductor core and compares it with the closed form, and shows
       that the bench without C0 reads over 1.5 times high.
   * - DR8
     - Mn sized at -40 C lost gm when hot, so the hot case with caps high read
       355 to 365 ohm.
     - serious
     - Mn is sized for gm at 85 C, and the rneg row runs at both ends of the
       temperature range.
     - ``rneg_full_drive`` at -40 and 85 C at every corner, and
       ``rneg_mismatch``.
   * - DR9
     - adc_bridge gave UNKNOWN between its thresholds, and Verilog counted
       both halves of an unknown edge, so waits lasted half as long and a
       metastable latch read as a pass.
     - serious
     - in_low = in_high = vdd/2 on every bridge into the logic, the latch
       cleared while ``sample`` is high, the strobe held a whole cycle, and a
       pass only on a registered 1.
     - ``lock.wait_cycles`` (row ``wait_length``), and the Icarus reset bench
       ``tests/logic/tb_reset.sv``, which drives x and z decisions.
   * - DR10
     - A runt clock edge in start-up could corrupt a binary wait count by up
       to 128 counts.
     - serious
     - A Gray-coded wait counter.
     - ``tests/logic/tb_gray.sv`` checks that every count step changes exactly
       one bit, up to the full 2^20 count.
   * - DR11
     - ``wait_sel`` changed in mid-search skipped a discharge and locked the
       wrong code.
     - minor
     - ``wait_sel`` is registered when reset is released and counts compare
       with greater-or-equal.
     - ``tests/logic/tb_wait_sel.sv``; the model's calibration time at
       ``wait_sel`` = 11 is not built yet (pending).
   * - DR12
     - The window arithmetic of the plan summed to 0.377 V, not 0.367 V.
     - minor
     - The stack was recomputed (locked peak 0.28 to 0.37 V).
     - The peak rows; the model's peak yield is not built yet (pending).
   * - DR13
     - rep was a high-impedance node, so comparator kickback put about 50 mV
       on it through the decision.
     - serious
     - A copy of the hold capacitor on rep, and kickback held inside the
       offset budget.
     - ``comparator.kick_mv``, with rep from the real detector (row
       ``comparator_kick``).
   * - DR14
     - The plan under-counted the lock bench's devices and run length.
     - minor
     - About 150 devices budgeted, the start from the operating point, and
       one timed ss_cold run before ``wait_sel`` is fixed.
     - The CPU time of each lock run, in the results table of the README.
   * - DR15
     - The core's bias loop could modulate the Q = 30 envelope (squegging).
       No number showed it.
     - risk
     - The midpoint capacitor of Rb damps the loop.
     - ``lock.ripple_mv`` (row ``envelope_ripple``).
   * - R1
     - At lock xi's mean lies near 0.1 V, so the level-shift sink at the Rb
       midpoint loses headroom, the shift shrinks and Mn's VDS at its current
       peak falls towards zero.
     - serious
     - Open. The amplitude-against-code run shows that the window stays in
       reach at every corner, but the headroom budget of 0.1 V is missed.
       The suggested fix is a sink returned to a small negative rail pumped
       from the squared clock.
     - ``ampcode.mn_vds_min`` (row ``core_headroom``, pending with its
       figure).
   * - R2
     - Before the crystal starts, the squarer's first inverter sits at its
       threshold and its noise could be squared into clock edges, which
       would run the search before the amplitude exists.
     - serious
     - The squarer's second stage is a Schmitt trigger whose hysteresis,
       referred to xi, lies between ten times the input noise and 10 mV.
     - ``squarer_hyst.hyst_mv`` (row ``squarer_hysteresis``) and the goal
       ``squarer_noise_margin`` on hysteresis over rms noise from ``.noise``.
