# NERITE-CLOCK

NERITE-CLOCK is a 16 MHz Pierce crystal oscillator for a microcontroller, built as hard IP on IHP SG13G2 and supplied from the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C). At power-up it drives the crystal hard, with a 240 uA start-up leg and the whole 5-bit DAC, so that every die starts. A successive-approximation search then switches the leg off and lowers the core current to the smallest DAC code whose amplitude at the crystal input clears a threshold. Each step of the search waits a pin-selected number of clock cycles, so the same logic serves the real crystal and the reduced-Q crystal of the benches.

```
              vdd                                  off chip
               |                         pad   +--[ crystal ]--+   pad
 ibias -->  xo_dac ----------- xo -------------+               +---------- xi
 (10 uA)   floor, 5-bit DAC,   |               +---------------+           |
           start-up leg        +- xo_core: Mn, Rb1 / Rb2, C1, C2 ----------+
             ^ leg_en, dac[4:0]     | mid                                  |
             |               xo_shift: sink on a pumped -0.3 V rail <--+   | AC coupled
   +---------+---------+  det_rst  +------------+ det, rep +------------+  |
   | xo_search (SV)    +---------->| xo_peak    +--------->| xo_comp    |<-+-- vref
   | wait_sel, rst_n   | sample,   | followers, |          | flying cap,|  |
   | code, locked      | strobe -->| hold cap   |          | StrongARM  |  |
   +---------^---------+<----------+------------+  cmp_out +------------+  |
             | clk ----------------------------------------------------+   |
          buffer <-- clk_out <-- xo_squarer (AC coupled, Schmitt) <--------+
```

Mn keeps its drain voltage at the current peak because xo sits above xi by the drop across Rb1. The current of that drop leaves the Rb midpoint through a sink in `xo_shift`, which sits on a negative rail pumped from the logic's clock buffer and clamped near -0.3 V, so the sink still works when xi's mean falls to 0 V at lock. The sink mirrors a reference current that runs from vdd through four rhigh units matched to Rb1 and a diode-connected NMOS down to the rail, and the sink carries 1.5 times it, so the shift is 1.5 (vdd - vneg - VGS) Rb1 / (4 Runit). With the rail pumped, the clamp holds it one VGS below vss at the reference's current density, the two VGS cancel and the shift is close to 0.375 vdd: 0.463 to 0.474 V once locked at the three corners (`lock.shift_v`). The pump idles while the start-up leg is on, and a 65 kohm path then holds the rail near +0.11 V, so at full drive the shift is only about 0.25 V and xo's mean stays inside the DAC's headroom. The start-up negative resistance is therefore the same whether the squarer clocks or not. When the leg switches off, the pump takes the rail to its level within five cycles.

## Results

Every figure below comes from ngspice with the Q = 30 bench crystal where a transient needs one. The core and the DAC are drawn: the whole-circuit and block benches simulate their netlists as Magic extracts them from the layout (capacitance only, with the fingers of each transistor merged into one device by `layout/merge_fingers.py`), and every other block as its schematic. signoff labels such a run "schematic" because not every block is drawn. The corners are tt (1.2 V, 27 C), ss_cold (slow, 1.08 V, -40 C, passives wcs) and ff_hot (fast, 1.32 V, 85 C, passives bcs). Figures come from the whole `signoff run signoff/nerite.toml` of `.ci/run` on a clean clone on 2026-12-26 (the CI run below), which ended `SIGNOFF OPEN` with 50 of 52 rows met, the two misses on the pending list, and its three planted faults caught; the lock bench waits 128 cycles a step (`wait_sel` 2). Model figures come from the model bench of that run: block runs of the extracted core and DAC and the other blocks' schematics at each corner and mismatch sample, then the envelope model with the full crystal.

Specification rows (extracted core and DAC):

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| Rneg at full drive, 1.08 V, -40 C / 85 C, the lesser of idle and clocked (`rneg.rneg_ohm`) | at least 400 ohm | 731 / 579 | 693 / 537 | 770 / 626 | met |
| Rneg at the operating point, rail idle (`rneg.rneg_idle_ohm`), -40 C / 85 C | | 735 / 585 | 693 / 544 | 770 / 626 | |
| Rneg with the squarer clocking, 50 uA at 16 MHz in the arm (`rneg.rneg_clocked_ohm`), -40 C / 85 C | | 731 / 579 | 694 / 537 | 773 / 626 | |
| Rneg, least of 30 mismatch samples, ss_cold (`rneg.rneg_ohm`) | at least 400 ohm | | 689 (idle 689 to 707, clocked 689 to 699) | | met |
| Whole circuit locks (`lock.locked`) | 1 | 1 | 1 | 1 | met |
| Settled peak at xi once locked (`lock.peak_v`) | 0.25 to 0.40 V | 0.319 | 0.327 | 0.327 | met |
| Locked code (`lock.code`) | | 16 | 19 | 15 | |
| Supply current once locked, `ibias`, the rail's pump and the clock gate included (`lock.idd_ua`) | at most 250 uA at tt | 158.2 | 158.6 | 168.7 | met |
| Squarer duty cycle, 0.25 / 0.40 V at xi (`squarer.duty_pct`) | 45 to 55% | 50.7 / 50.6 | 51.5 / 51.2 | 49.5 / 49.5 | met |
| Bias settling after the supply ramp (`powerup.settle_us`) | at most 100 us | 9.9 | 14.6 | 9.9 | met |
| Ringing with the motional arm removed (`powerup.ring_mv`) | at most 10 mV | 0.0 | 0.0 | 0.0 | met |
| Search logic through the stock flow: routing violations (`flow.route_violations`) | 0 | 0 | | | met |
| Worst setup / hold slack at the slow and fast corners, 5% derate (`flow.setup_slack_ns`, `flow.hold_slack_ns`) | at least 0 ns | 47.42 / 0.092 | | | met |
| Model against a transistor transient, settled peak at the locked code 17, Q = 30 crystal (`model.amp_error_pct`) | within 10% at tt | -1.9 (model) | | | met |
| Self-checking bench of the search logic around the model's table (`logic.failures`) | 0 | 0 | | | met |
| Outputs known after reset in Icarus (`logic.x_outputs`) | 0 | 0 | | | met |
| Phase noise at 1 kHz, full crystal, Leeson estimate from `.noise` of the core (`model.pn_1k_dbc`) | at most -135 dBc/Hz (stretch) | -142.0 | -141.4 | -141.9 | met |
| 90% of the full-drive amplitude after power-up, full crystal, on the clocked start-up curve (`model.t90_ms`) | at most 3 ms (stretch) | 1.63 | 1.61 | 1.64 | met |
| Power-up to locked, full crystal, `wait_sel` 11 (`model.cal_ms`) | (stretch) | 25.3 | 25.3 | 25.4 | |
| Locked code with the full crystal (`model.locked_code`), sigma over 30 mismatch samples | (stretch) | 17 | 20; codes 18 to 24, sigma 1.47 | 15 | |
| Share of those samples with the locked peak in 0.25 to 0.40 V (`model.peak_ok`) | (stretch) | | 30 of 30 (0.292 to 0.356 V) | | |

The rneg bench reads the negative resistance twice at full drive. The idle figure is the AC figure at the operating point, before the first clock edge. The clocked figure replaces the motional arm with a 50 uA sine at 16 MHz, which swings xi by about 23 mV, three times the squarer's largest hysteresis, so the squarer clocks the logic's buffer as a starting crystal would, and reads -Re(V/I) of the fundamental over the last 16 of 32 cycles. Because the rail's pump idles while the leg is on, the two agree within 1.2% everywhere. The bench's known-answer test runs it on an ideal transconductor core, where both figures match the closed form within 1%.

The model's comparison with the transistors is a 20 us transient of the same blocks with the Q = 30 crystal at the model's locked code 17, whose settled peak is 0.332 V against the model's 0.326 V. The model's start-up curve takes the idle figure below the squarer's 20 mV clock level and the clocked figures above it (644 ohm at about 24 mV at tt). The logic bench runs the model's short block runs at tt for its table and checks 114 cases in Icarus. `doc/datasheet.md` gives the model's settling error against `wait_sel` and its yield at both ends of the temperature range.

The supply current once locked holds the analog blocks, `ibias`, the rail's pump, the clock buffers and the kit clock gate, which stops the search logic's clock at the lock (design review CR4), so the logic adds only its leakage, which the co-simulation leaves out. The logic's own current comes from the flow on the routed netlist at the typical corner, 50.1 uA while the search runs at 16 MHz (`flow.logic_ua`) and 0.29 uA once locked, with the clock tree ahead of the gate (`flow.logic_gated_ua`). The flow rows come from `make -s flow`, which routes `xo_logic`, the search logic behind its clock gate (588 cells with 47 flip-flops, 7,923 um2 of cells in a 130 by 130 um core); the flow reads timing at its own slow and fast corners.

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| Peak at code 31, leg off, 40 us after the operating point (`ampcode.peak_v`) | at least 0.45 V | 0.497 | 0.464 | 0.472 | met |
| Mn's least VDS at code 16 (`ampcode.mn_vds_min`) | at least 0.1 V | 0.333 | 0.444 | 0.219 | met |
| DAC's least source-drain voltage at code 16, every source in use (`ampcode.dac_vsd_min`) | at least 0.2 V | 0.440 | 0.247 | 0.641 | met |
| The same at code 31 | at least 0.2 V | 0.469 | 0.286 | 0.646 | met |
| xo's mean over the last 5 us of those runs, code 16 / 31 (`ampcode.xo_drift_mv`) | | +2.3 / +1.9 | +4.7 / +9.7 | -1.2 / -6.8 | |
| DAC's least source-drain voltage at full drive, floor, leg and every bit, the lesser of idle and clocked, 1.08 V, -40 C / 85 C (`rneg.dac_vsd_min_v`) | at least 0.2 V | 0.328 / 0.390 | 0.279 / 0.336 | 0.376 / 0.443 | met |
| Shift of xo's mean above the Rb midpoint's once locked, last 16 cycles (`lock.shift_v`) | 0.40 to 0.75 V | 0.473 | 0.463 | 0.474 | met |
| Cycles from the leg switching off until the rail settles (`lock.rail_settle_cycles`) | at most 32 | 3 | 4 | 3 | met |
| Peak's change over the last 32 cycles of the first trial (`lock.trial1_drift_mv`) | (stretch) | -0.9 | -0.5 | -2.4 | |
| Negative rail, clock running, mid at 0.1 V (`shift.vneg_v`) | -0.5 to -0.2 V | -0.330 | -0.369 | -0.271 | met |
| Pump and sink reference supply current (`shift.idd_ua`) | at most 25 uA | 15.2 | 11.3 | 18.8 | met |
| Rail after the supply ramp, no clock (`powerup.vneg_v`) | -0.05 to 0.2 V | 0.116 | 0.100 | 0.125 | met |
| Rail at 80% of its level after the supply ramp, clock running, leg off (`powerup.rail_us`) | at most 100 us | 10.1 | 11.5 | 8.4 | met |
| Rail at the end of that run (`powerup.vneg_v`, clock running) | -0.5 to -0.2 V | -0.332 | -0.369 | -0.277 | met |
| Rail once locked, last 16 cycles (`lock.vneg_v`) | -0.5 to -0.2 V | -0.331 | -0.369 | -0.276 | met |
| Supply current over the last 16 cycles (`lock.idd_late_ua`) | at most 250 uA at tt | 158.0 | | | met |
| Every sample of 8 mismatch samples locks, ss_cold (`lock.locked`) | 1 | | 1 | | met |
| Settled peak of those 8 samples (`lock.peak_v`), codes 18 to 20 | 0.25 to 0.40 V | | 0.315 to 0.341 | | met |
| Envelope ripple once locked (`lock.ripple_mv`) | at most 5 mV | 0.23 | 0.21 | 0.17 | met |
| Wait length, `wait_sel` = 2 (`lock.wait_cycles`) | 128 cycles | 128 | | | met |
| Dead crystal: never locked, code 31 and leg on after the reset release (`dead.locked`, `dead.code`, `dead.leg_on`) | 0, 31, 1 | 0, 31, 1 | 0, 31, 1 | 0, 31, 1 | met |
| DAC least step between codes (`dac.min_step_lsb`) | at least 0.5 LSB | 1.000 | 0.999 | 1.000 | met |
| DAC least step, worst of 30 mismatch samples | at least 0.5 LSB | | 0.900 | | met |
| DAC code 31 current against 176 uA (`dac.i31_err_pct`) | within 10% | -0.2 | -1.7 | +0.8 | met |
| The same, 30 mismatch samples | within 10% | | -3.3 to -0.6 | | met |
| Squarer hysteresis at xi (`squarer_hyst.hyst_mv`) | at most 10 mV | 4.8 | 7.7 | 4.3 | met |
| Hysteresis over rms input noise from `.noise`, an estimate (goal) | at least 10 | | | | met |
| Detector gain (`detector.gain`) | 0.8 to 1.05 | 0.846 | 0.864 | 0.817 | met |
| Detector crest error, 0.25 to 0.40 V (`detector.crest_err_mv`) | at most 6 mV | 11.5 | 15.9 | 16.2 | missed (pending) |
| Detector error 16 cycles after a 0.25 V fall / rise of xi's mean | at most 5 mV | 0.5 / 0.7 | 4.1 / 4.2 | 1.2 / 1.3 | met |
| Comparator trip error against rep + vref (`comparator.trip_err_mv`) | at most 15 mV | 10.4 | 8.5 | 12.4 | met |
| Kickback on rep (`comparator.kick_mv`) | at most 15 mV | 9.5 | 7.1 | 12.2 | met |
| Amplitude at which detector and comparator trip (`comparator.amp_trip_v`) | 0.299 to 0.331 V | 0.313 | 0.319 | 0.311 | met |
| Trip amplitude on one slow ramp (`trip.amp_trip_v`) | 0.299 to 0.331 V | 0.315 | 0.318 | 0.314 | met |
| Sigma of the trip over 30 mismatch samples, ss_cold, from the model's trip block run in each sample (`model.trip_v`) | at most 6 mV (18 mV at 3 sigma) | | 16.1 (model) | | missed (pending) |
| Lock run wall time, one ngspice thread, eight runs and the tests side by side (`lock.run_s`) | | 680 s | 671 s | 700 s | |

The drive level and the xi pad diode's forward current (design review CR6) come from the same lock runs. The crystal's motional resistance takes 76, 77 and 67 uW at full drive and 14.8, 17.1 and 13.8 uW once locked (tt, ss_cold, ff_hot). The pad diode to vss conducts 0.72 uA at its peak at full drive at ff_hot, where xi swings furthest below vss, 0.007 uA at tt, nothing measurable at ss_cold, and at most 0.005 uA once locked.

The search at tt, from the lock bench of that run, and the amplitude against code at tt with the leg off, from `signoff sim signoff/nerite.toml ampcode --corner tt --at code=0,4,8,12,16,20,24,28,31` (both with the extracted core and DAC, drawn by `doc/plots/make_plots.py`):

![Lock at tt](doc/plots/lock_tt.png)

![Amplitude against code at tt](doc/plots/ampcode_tt.png)

The amplitude rises by about 12 mV a code, from 0.12 V at code 0 to 0.50 V at code 31, and Mn's drain stays above 0.1 V up to code 28 at tt.

### Layout

The core and the DAC are drawn by `layout/xo_core.tcl` and `layout/xo_dac.tcl` with the kit's Magic device generators. Both end `SIGNOFF PASS` in their own configurations (`signoff/xo_core.toml`, `signoff/xo_dac.toml`): no error in the kit's DRC deck, an LVS match, and the block's own rows met on the extracted netlist.

| block | size | area | own rows (extracted) |
|---|---|---|---|
| `xo_core` | 217.2 x 162.3 um | 35,252 um2 | Mn's gm at 412 uA, 1.08 V: 5.41 to 7.58 mS (at least 4.5); farthest N+ from a substrate tie 5.4 um (LU.b, at most 20); no wide-line spacing error |
| `xo_dac` | | 5,009 um2 | least step 1.000 LSB; farthest N+ from a substrate tie 1.5 um; no wide-line spacing error |

C1 and C2 take most of the core: seven 63 um cap_cmim units on a shared Metal5 plane, with Mn between them and the two rhigh halves below it. The DAC's 31 unit PMOS devices sit in a common-centroid array with a ring of dummies, the switches and inverters above it and the floor, leg and reference below.

![xo_core layout](doc/plots/xo_core_layout.png)

![xo_dac layout](doc/plots/xo_dac_layout.png)

The datasheet for integrators is `doc/datasheet.md`. Rows not yet met are listed in `signoff/pending` with their reasons. The design review and the run that covers each of its findings are in `doc/design_review.rst`, and the runs at the crossings of the corners (fast and hot at 1.08 V, passives against transistors) in `doc/crossings.rst`. Design failures met on the way are kept in `doc/failures_*.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and judges every row of the specification from the project's own benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Main job, the whole circuit at the typical corner (prints `locked`, `code`, `peak_v`, `idd_ua`, `ripple_mv` and the measured wait length):

    make lock

Tests:

    make test

`.ci/run` installs what it needs, builds everything from source (netlists, gm/ID tables, the co-simulated logic, both layouts and their extracted netlists), runs `signoff run` on every configuration in `signoff/` (`nerite.toml` for the specification, `xo_core.toml` and `xo_dac.toml` for the drawn blocks), prints the sign-off's CPU total (`.ci/cpu_total.py`, the seconds of every simulator run, each on one thread), prints `signoff/pending` and runs `make test` beside the sign-off. The clean-clone run of 2026-12-26 took 37 min 39 s on 8 cores and printed a sign-off CPU total of 270.4 CPU-minutes, above the about 200 that a 2-core machine could run within CI's 120 minutes; that gap is listed as `ci_time` in `signoff/pending`, and the measured attempts to close it are in the design review, section CI time. The runs at the crossings of the corners use `doc/crossings/crossings.toml` with `signoff sim` outside CI.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V core supply (1.08 to 1.32 V) |
| `xi`, `xo` | analog | crystal pins, through the pads |
| `ibias` | analog | 10 uA sunk by the microcontroller's bias block |
| `vref` | analog | amplitude threshold from the microcontroller, 0.314 V, which puts the trip at a 0.315 V peak at tt; draws only the flying capacitor's charge |
| `rst_n` | input | asynchronous reset, active low: full drive and a new calibration |
| `wait_sel[3:0]` | input | each step waits 2^(wait_sel+5) clock cycles (32 to 1,048,576); read when reset is released. The real crystal needs 11 or more |
| `clk_out` | output | squared 16 MHz clock, one standard-cell load |
| `code[4:0]` | output | DAC code in use |
| `locked` | output | high once the search has finished |
| `amp_low` | output | high if even code 31 does not clear the threshold |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, drawn in xschem; only the DAC's regular array is typed out, by `xo_dac.py` beside it |
| `spice/` | top level `nerite_clock` and the bench board (pads, bond wires, crystals), hand-written |
| `rtl/` | search logic `xo_search` and `xo_logic`, which puts it behind the kit clock gate for the flow |
| `model/` | model of errors and noise: block-run decks, the envelope and the search, run by the `model` bench |
| `layout/` | Magic scripts of the core and the DAC, the rhigh implant step, the finger merge of the extracted netlists and our own check of LU.b and the wide-line spacing |
| `sizing/` | gm/ID sweeps of the kit (`make gmid`) and the sizing scripts of each block |
| `benches/` | ngspice decks, their measurement scripts and the co-simulation shell of the logic |
| `signoff/` | sign-off configurations, the locked specification rows and the pending list |
| `tests/` | tests of the measurements, the scripts, the logic and the benches |
| `doc/` | datasheet, design review, crossing runs, design failure notes and plots |
