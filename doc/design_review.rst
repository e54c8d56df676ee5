Design review
=============

The plan was reviewed before any design work by reviewers who were given only
the specification and the plan. They worked concrete cases through it by hand
and reported faults that they could show. A second reading of the plan added
two more cases (R1 and R2 below). The first whole circuit was reviewed in turn
(CR1 to CR8), and so were the changes that review asked for (CR9 to CR13).
The drawn core and the model were reviewed next (CR14 to CR24); the findings
whose fixes are not built yet stand in ``signoff/pending``.
This table keeps each finding with the run or test that covers it. A row of ``signoff/nerite.toml`` is named as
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
     - The sink moved to a negative rail with a resistor-referenced current
       (see CR2 and CR9).
     - ``ampcode.mn_vds_min`` (row ``core_headroom``).
   * - R2
     - Before the crystal starts, the squarer's first inverter sits at its
       threshold and its noise could be squared into clock edges, which
       would run the search before the amplitude exists.
     - serious
     - The squarer's second stage is a Schmitt trigger whose hysteresis,
       referred to xi, lies between ten times the input noise and 10 mV.
     - ``squarer_hyst.hyst_mv`` (row ``squarer_hysteresis``) and the goal
       ``squarer_noise_margin`` on hysteresis over rms noise from ``.noise``.
   * - CR1
     - With ``rst_n`` low from time 0 the co-simulated logic saw no reset
       edge, so every whole-circuit run started at code 0 with the leg off
       instead of at full drive.
     - serious
     - A bench-only wrapper of the logic gives it a reset edge inside time 0,
       and every whole-circuit deck includes one co-simulation file. The RTL
       is unchanged, since the silicon's clear is level-sensitive.
     - ``dead`` bench at every corner (rows ``dead_never_locks``,
       ``dead_full_code``, ``dead_leg_on``), and ``lock.code_start`` and
       ``lock.leg_on_start`` of the lock bench.
   * - CR2
     - Mn's least VDS was 0.078 V (tt) and 0.019 V (ff_hot) at code 16, and
       code 31 reached only 0.39 to 0.43 V.
     - serious
     - The level-shift sink moved to ``xo_shift`` on a clamped negative rail,
       with its current referenced to vdd across rhigh units matched to Rb1.
       The DAC floor went from 12 to 13 LSB, because code 31 is
       current-limited at ss_cold.
     - ``ampcode`` at every corner (rows ``core_headroom``,
       ``code31_amplitude``, ``dac_headroom``), and at the fast, hot, 1.08 V
       crossing in ``doc/crossings.rst``.
   * - CR3
     - The window's random budget and the DAC's monotonicity had never been
       simulated with mismatch.
     - serious
     - Two short benches with 30 fixed-seed samples at ss_cold.
     - ``trip`` (rows ``trip_nominal``, ``trip_spread``) and ``dac`` (rows
       ``dac_monotonic_mismatch``, ``dac_full_scale_mismatch``).
   * - CR4
     - The locked supply current leaves out the logic, whose clock keeps
       running after the lock.
     - serious
     - A kit ``sg13g2_lgcp_1`` with an ``sg13g2_inv_1`` on ``locked`` gates
       the logic's clock in the SPICE top level and in ``rtl/xo_logic.sv``,
       which the flow routes. The pump keeps the ungated clock. The flow
       reads the routed logic's current at 16 MHz at the typical corner.
     - ``lock.gate_open_start``, ``lock.logic_edges_missed`` and
       ``lock.logic_edges_locked`` (the gate passes every edge before the
       lock and none after it), the Icarus test of the wrapper in
       ``tests/test_flow.py`` (the clock stops at the lock and restarts after
       a reset), and rows ``logic_current`` and ``logic_current_gated``
       (``flow.logic_ua``, ``flow.logic_gated_ua``).
   * - CR5
     - At tt a 32-cycle wait locked code 19 where 64 and 128 cycles locked
       code 17.
     - moderate
     - At ss_cold the lock bench locked code 19 with ``wait_sel`` 1 and code
       20 with ``wait_sel`` 2, so the whole-circuit benches now wait 128
       cycles. The model prints the settling error of one trial from full
       drive to the locked code against ``wait_sel`` with the full crystal,
       and the least ``wait_sel`` that still locks the settled search's
       code at each corner, which the datasheet gives.
     - The two ss_cold runs in ``doc/crossings.rst``, ``lock.wait_cycles``
       (row ``wait_length``, 128 cycles), and ``model.settle_pct_ws0`` to
       ``model.settle_pct_ws15`` and ``model.least_wait_sel``; the model's
       envelope and search have known-answer tests in
       ``tests/test_model.py``.
   * - CR6
     - At full drive xi swings to about -0.5 V, so the xi pad's diode to vss
       could conduct into the substrate.
     - moderate
     - The lock bench prints the diode's forward current and the crystal's
       drive level at full drive and once locked, and the datasheet gives
       them.
     - ``lock.diode_full_ua``, ``lock.diode_locked_ua``,
       ``lock.drive_full_uw``, ``lock.drive_locked_uw``.
   * - CR7
     - Four leaf schematics were typed out by scripts without wires, and two
       bench scripts rebuilt corner headers and judged figures.
     - serious
     - The core, shift, detector and comparator schematics are sources drawn
       with wires. Only the DAC's regular array is typed out by its script.
       Every bench runs through ``signoff sim``, and the known-answer tests
       of the squarer decks run them through ``signoff sim`` on stand-ins.
     - ``make check-schematics`` (the DAC's script and its output agree),
       ``tests/test_squarer_bench.py``, ``tests/test_peakcomp_benches.py``.
   * - CR8
     - The search locks at the failing code plus one, so code 0 is never
       locked.
     - minor
     - None needed. The lowest locked code is 1, as the datasheet says.
     - The logic bench's case below the lowest table peak, which must lock
       code 1 (``logic.failures``, row ``logic_bench``).
   * - CR9
     - A sink current from ``ibias`` across rhigh gives a shift that follows
       rhigh's corner, 0.36 V at ss_cold and 0.16 V at ff_hot.
     - serious
     - The sink's current is vdd across four rhigh units matched to Rb1,
       mirrored by 1.8 (1.5 since the settled ampcode runs of CR16), with the
       clamp's VGS and the reference diode's VGS cancelling.
     - ``shift.shift_v`` at every corner (row ``shift_level``), and the rows
       of CR2.
   * - CR10
     - A rail pumped from the gated logic clock would decay at lock, and an
       unclamped one would sit near -1 V with junctions forward-biased.
     - serious
     - The pump takes the clock buffer's output, ahead of any gate. A
       diode-connected NMOS clamps the rail near -0.3 V, a 65 kohm rhigh
       holds it near vss while the pump is idle, and every NMOS on the rail
       sits in one isolated p-well.
     - Rows ``rail_level``, ``rail_idle``, ``rail_clocked``,
       ``rail_startup``, ``rail_locked`` and ``idd_locked_late`` (the lock
       bench's late window, over fifteen rail time constants after the
       lock).
   * - CR11
     - A slow loop on xo's mean would see the Q = 30 crystal's trials
       unsettled and the real crystal's settled.
     - serious if chosen
     - Not chosen: the shift is open-loop, set by resistor ratios.
     - This entry.
   * - CR12
     - The untrimmed comparator offset never reached a whole-circuit run.
     - serious
     - The trip's spread is judged as 3 sigma against the 18 mV random
       budget, and the lock bench runs 8 fixed-seed samples at ss_cold.
     - Rows ``trip_spread``, ``lock_mismatch`` and ``peak_mismatch``.
   * - CR13
     - The changes add benches and samples with no CI time tally.
     - serious
     - The tally below, from the measured seconds of each bench.
     - The tally below and the CI wall time of each landing.

   * - CR14
     - The start-up margin was read at the operating point, where the squarer
       does not toggle and the negative rail idles near +0.11 V. Once the
       pump ran, the sink's reference current grew with the rail, xo's mean
       rose into the DAC's sources and Rneg at full drive fell from 686 to
       213 ohm at ss_cold, 1.08 V, -40 C, and from 730 to 391 ohm at tt,
       1.08 V, -40 C (clocked rneg run with the pump always on).
     - fatal
     - The pump idles while the start-up leg is on (a NOR of ``clk`` and
       ``leg_en`` drives its first phase), so at full drive the rail stays
       idle and the shift is about 0.3 V, and it pumps from the first trial
       on, where the locked state needs the full shift. A reference between
       vdd and vss was not chosen: one shift would then serve full drive and
       lock at each corner, and forced-rail runs at ss_cold show Rneg falling
       below 500 ohm once the shift at full drive passes 0.5 V, while the
       lock at ff_hot needs about 0.4 V of it. Gating keeps each state
       where it was measured and adds two transistors.
     - ``rneg.rneg_ohm``, the lesser of ``rneg_idle_ohm`` and
       ``rneg_clocked_ohm`` (rows ``rneg_full_drive`` at both ends of the
       temperature range and ``rneg_mismatch``); ``lock.rail_settle_cycles``
       (row ``rail_first_trial``) for the first trial's settling; the model's
       start-up curve from the clocked figure (``model.t90_ms``).
   * - CR15
     - Once locked, a loss of oscillation goes unseen and the core restarts,
       if at all, at the locked code.
     - serious
     - Not built yet: a clock-failure detector that forces full drive.
     - Open, ``clock_failure`` in ``signoff/pending``.
   * - CR16
     - The DAC headroom row read only the floor source, at code 16, in one
       state of the rail.
     - moderate
     - The least source-drain voltage over every source in use: floor, leg
       and each bit source behind its switch. Read once settled (40 us
       ampcode runs), the ratio of 1.8 left the sources 0.15 V at code 16 at
       ss_cold, so the sink's mirror ratio went to 1.5.
     - ``rneg.dac_vsd_min_v`` at full drive, idle and clocked, 1.08 V, both
       temperature ends (row ``dac_headroom_full``), and
       ``ampcode.dac_vsd_min`` at codes 16 and 31 with the rail pumped (rows
       ``dac_headroom``, ``dac_headroom_31``).
   * - CR17
     - The shift row held the midpoint at +0.1 V, where the circuit never is
       at lock.
     - moderate
     - The shift is read in the lock run itself, as xo's mean less the
       midpoint's mean over the last 16 cycles. The README says what sets it.
     - ``lock.shift_v`` at every corner (row ``shift_level``), and the
       crossing runs in ``doc/crossings.rst``.
   * - CR18
     - The model's agreement row bounded its error on one side only.
     - minor
     - The locked row is now -10 to +10%.
     - Row ``model_agreement``.
   * - CR19
     - A trial whose code cannot sustain the oscillation stops the clock and
       stalls the search.
     - serious
     - Not built yet: a lost clock counts the trial as failed.
     - Open, ``clock_failure`` in ``signoff/pending``.
   * - CR20
     - The sign-off took about 280 CPU-minutes, more than a 2-core machine
       can run within CI's 120 minutes.
     - serious
     - Time cuts measured before they were made, listed below, and the
       sign-off's CPU total printed by ``.ci/run``. Not met: the clocked
       Rneg runs and the settled ampcode runs added more than the cuts took
       away, and no tried setting of the lock runs, the largest part, both
       saved time and kept their codes (below).
     - Open, ``ci_time`` in ``signoff/pending``, with the tally below and
       the total that ``.ci/cpu_total.py`` prints at each landing.
   * - CR21, CR22
     - Bypass would keep the logic clocked and let ``clk_fail`` turn on full
       drive with no crystal.
     - serious
     - Not built yet.
     - Open, ``bypass`` in ``signoff/pending``.
   * - CR23
     - An RC timer that every edge discharges reads "clock running" at
       power-up.
     - serious
     - Not built yet: the timer's zero state must mean failure.
     - Open, ``clock_failure`` in ``signoff/pending``.
   * - CR24
     - Kit cells in the SPICE top level sit in no drawn block, and the clock
       gate exists twice.
     - serious
     - Not built yet.
     - Open, ``one_copy_of_every_device`` in ``signoff/pending``.

CI time
-------

The clean-clone ``.ci/run`` of 2026-12-26 (empty HOME) that landed the
trapezoidal ampcode runs and the restored trip ramp passed in 2,259 s
(37 min 39 s) on 8 cores, with ``make test`` (400 tests, 628.6 s) beside the
sign-off and the drawn blocks' configurations beside the specification's.
``.ci/cpu_total.py`` printed a sign-off CPU total of 270.4 CPU-minutes in
171 runs: lock 109.0 (11 runs, longest 703 s), model 70.7, ampcode 33.7,
rneg 17.7, the rest 39.4. Its runs were slower than those of the run
alone below, with the tests and the blocks' configurations beside them
(lock 6,537 CPU-s against 6,140, model 4,239 against 3,761). The total is
above the about 200 CPU-minutes that CI's budget asks for, and stays open
as ``ci_time`` in ``signoff/pending``.

Before the cuts below, ``signoff run signoff/nerite.toml`` on this day's
machine (8 cores, AMD EPYC, run alone) took 2,152 s and
``.ci/cpu_total.py build/signoff/nerite`` printed 256.2 CPU-minutes in 156
runs. Each run's seconds run from its log being opened to its last file,
with up to eight runs side by side. The clean-clone CI of the same design on
an earlier machine, which ran the same benches 1.4 to 1.8 times slower, had
summed to about 397 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - lock, 3 corners and 8 mismatch samples at ss_cold
     - 11
     - 102.3
     - 589 s
   * - model, 3 corners and 30 mismatch samples at ss_cold
     - 33
     - 62.7
     - 396 s
   * - ampcode, codes 16 and 31 at 3 corners, 40 us
     - 6
     - 44.2
     - 448 s
   * - rneg, 3 corners at two temperatures and 30 samples
     - 36
     - 12.3
     - 24 s
   * - comparator, powerup and trip
     - 12
     - 15.5
     - 113 s
   * - planted faults
     - 5
     - 7.1
     - 228 s
   * - flow and logic
     - 2
     - 5.1
     - 172 s
   * - dac, detector, squarer, squarer_hyst, shift, dead
     - 51
     - 7.0
     - 26 s

A 10 us lock run at tt (``rusage all``) spent 85.8 s of its 96.0 s of
analysis loading the devices and 3.7 s factoring its 853 equations, over
40,478 time points of which 7,942 were rejected. The time goes into the
transistor models at every step, so only fewer steps or fewer runs save it.

Each change below was measured before it was kept, with runs side by side
on the same machine:

- The co-simulation shell put a second kit buffer behind each of the logic's
  11 outputs, ahead of the top level's own. Without it a lock run at tt took
  1,113 s against 1,389 s, with the same code (16), peak (0.3166 V) and
  supply current (158.1 uA). Kept.
- A 1 ns step limit in the lock run took 1,068 s against 1,137 s, but tt
  locked code 17 (0.324 V) instead of 16 (0.317 V). Not kept.
- The clocked Rneg run at 32 cycles with 0.5 ns steps took 29 s against 66 s
  at 48 cycles with 0.25 ns steps, and moved the figure by under 0.1%. Kept.
- The powerup run with the clock stops at 18 us instead of 25 us, and the
  run without it takes 10 ns steps: 604 s against 929 s for the six runs,
  with ``settle_us`` moved by under 0.01 us, ``vneg_v`` by under 0.3 mV and
  ``rail_us`` by under 0.001 us. Kept.
- The model's trip run takes 2 ns steps instead of 1 ns, which moved the
  trip by under 0.7 mV. Kept. Its corner ramp was also cut from 54 frames
  (0.23 to 0.41 V) to 36 (0.26 to 0.38 V), which saved 30 to 40 s at a
  corner, but then the planted comparator fault's trip, 0.23 to 0.24 V, fell
  below the ramp and the model stopped with an error instead of failing
  ``model_trip`` (faults group of ``signoff run signoff/nerite.toml`` on
  2026-12-26). The corner ramp now spans 0.20 to 0.41 V in 63 frames, where
  the fault's trip reads 0.230 V at ff_hot and 0.237 V at tt (``signoff sim
  signoff/nerite.toml model --corner ff_hot,tt --samples 0`` on a patched
  copy) and the design's trips are those of the shorter ramp within 0.03 mV.
  The corner trip run takes 45 to 57 s. A 2 ns step in the Rneg staircase, a
  1 ns step in the Q = 30 comparison and shorter holds each moved model
  figures by 2 to 30% and were not kept.
- The ampcode bench was not settled at 16 us, so it runs 40 us. No larger
  Gear step held its figures: at ss_cold, code 16, reltol 1e-3 took 311 s
  against 447 s but moved Mn's least VDS by -10.6 mV and the DAC's least VSD
  by +7.6 mV, and 1 ns steps (with KLU, which saves nothing, below) took
  406 s and moved Mn's VDS by +4.8 mV.
- The ampcode bench with trapezoidal steps of 1 ns instead of Gear steps of
  0.5 ns: 332 to 373 s against 434 to 448 s at codes 16 and 31 at the three
  corners, every figure within 1.9 mV. Against Gear at 0.25 ns (tt and
  ss_cold, code 16: peaks 0.3186 and 0.2933 V) Gear at 0.5 ns read the peak
  1.9 and 1.7 mV high and the trapezoidal run 2.3 and 2.2 mV high, Mn's VDS
  1.4 and 1.4 mV against 0.7 and 0.5 mV high, the DAC's VSD 0.5 and 0.6 mV
  against 0.3 and 0.2 mV low. Kept: the six runs took 2,022 CPU-s in the
  CI run against 2,652 in the run alone before it, about 10 CPU-minutes.
- KLU in place of the default solver: a lock run at tt took 545 s against
  542 s and the ampcode run above 448 s against 447 s, with the same figures
  to five digits. Not kept.
- Trapezoidal steps of 1 ns in the lock run: 385 s against 545 s at ss_cold
  with the same code (19) and a peak within 0.5 mV, but an envelope ripple of
  0.71 mV against 0.21 mV, and the tt run stopped on "timestep too small" in
  the xi pad's diode at 35.3 us. With some backward Euler mixed in (``xmu``
  0.45 and 0.30) the runs took 413 to 540 s and locked codes 21 to 31, the
  numerical damping eating the amplitude, and ``xmu`` 0.30 stopped at tt.
  Not kept.
- The lock mismatch samples at 64-cycle waits (``wait_sel`` 1): 302 to 331 s
  against about 560 s. Samples 2 to 8 locked the codes of the 128-cycle runs,
  but sample 1 locked code 19 (0.330 V) where 128 cycles lock 20 (0.341 V),
  as a run of the earlier design had also found. Not kept.
- Trapezoidal steps of 2 ns in the model's Rneg staircase: each Rneg deck of
  a sample took 12 to 16 s against 27 to 45 s (one took 39 s with a rerun
  after "timestep too small"). Against Gear at 0.5 ns on two samples the
  trapezoidal run read the locked code's peak within 0.7 mV, where Gear at
  1 ns read it 0.9 and 1.9 mV low, so that sample 1 locked code 21 under
  Gear at 1 ns and code 20 under the other two. But at the corners 5 of 12 decks stopped on "timestep too small"
  and were rerun, the ss_cold and ff_hot runs took 274 and 249 s against
  304 and 269 s (with the 18 trip frames that came back, above; the tt run
  was stopped before its end), and at ss_cold the locked peak moved by 4.0 mV and
  the full-drive peak by 8.8 mV with no finer run to say which is nearer.
  Not kept.

The lock runs (102 CPU-minutes) and the model (63) remain the largest parts.
The model loses about a quarter of a corner run to reruns after "timestep too
small" (Design failures of the model, section Figures that depend on which
solver setting ran).
