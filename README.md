# NERITE-CLOCK

NERITE-CLOCK is a 16 MHz Pierce crystal oscillator for a microcontroller, built as hard IP on IHP SG13G2 and supplied from the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C). At power-up it drives the crystal hard, with a 240 uA start-up leg and the whole 5-bit DAC, so that every die starts. A successive-approximation search then switches the leg off and lowers the core current to the smallest DAC code whose amplitude at the crystal input clears a threshold. Each step of the search waits a pin-selected number of clock cycles, so the same logic serves the real crystal and the reduced-Q crystal of the benches.

```
              vdd                                  off chip
               |                         pad   +--[ crystal ]--+   pad
 ibias -->  xo_dac ----------- xo -------------+               +---------- xi
 (10 uA)   floor, 5-bit DAC,   |               +---------------+           |
           start-up leg        +- xo_core: Mn, Rb with level shift, C1, C2 +
             ^ leg_en, dac[4:0]                                            | AC coupled
   +---------+---------+  det_rst  +------------+ det, rep +------------+  |
   | xo_search (SV)    +---------->| xo_peak    +--------->| xo_comp    |<-+-- vref
   | wait_sel, rst_n   | sample,   | followers, |          | flying cap,|  |
   | code, locked      | strobe -->| hold cap   |          | StrongARM  |  |
   +---------^---------+<----------+------------+  cmp_out +------------+  |
             | clk                                                         |
          buffer <-- clk_out <-- xo_squarer (AC coupled, Schmitt) <--------+
```

## Results

Every figure below comes from a transistor-level schematic simulation in ngspice (no layout is drawn yet) with the Q = 30 bench crystal where a transient needs one. Each names the run that made it: `signoff sim signoff/nerite.toml BENCH --corner CORNER` for one bench, or the whole `signoff run signoff/nerite.toml` of CI. The corners are tt (1.2 V, 27 C), ss_cold (slow, 1.08 V, -40 C, passives wcs) and ff_hot (fast, 1.32 V, 85 C, passives bcs).

Specification rows. The lock, squarer, power-up and rneg figures come from the whole `signoff run` of 2026-12-25; the rneg rows run at 1.08 V at both ends of the temperature range at every process corner.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| Rneg at full drive, 1.08 V, -40 C / 85 C (`rneg.rneg_ohm`) | at least 400 ohm | 724 / 581 | 655 / 536 | 765 / 625 | met |
| Rneg, least of 30 mismatch samples, ss_cold (`rneg.rneg_ohm`) | at least 400 ohm | | 622 | | met |
| Whole circuit locks (`lock.locked`) | 1 | 1 | 1 | 1 | met |
| Settled peak at xi once locked (`lock.peak_v`) | 0.25 to 0.40 V | 0.321 | 0.328 | 0.316 | met |
| Locked code (`lock.code`) | | 17 | 20 | 21 | |
| Supply current once locked, `ibias` included (`lock.idd_ua`) | at most 250 uA at tt | 141.5 | 146.3 | 169.0 | met |
| Squarer duty cycle, 0.25 / 0.40 V at xi (`squarer.duty_pct`) | 45 to 55% | 50.7 / 50.6 | 51.5 / 51.2 | 49.5 / 49.5 | met |
| Bias settling after the supply ramp (`powerup.settle_us`) | at most 100 us | 10.1 | 20.2 | 9.9 | met |
| Ringing with the motional arm removed (`powerup.ring_mv`) | at most 10 mV | 0.0 | 0.0 | 0.0 | met |
| Search logic through the stock flow: routing violations (`flow.route_violations`) | 0 | 0 | | | met |
| Worst setup / hold slack at the slow and fast corners, 5% derate (`flow.setup_slack_ns`, `flow.hold_slack_ns`) | at least 0 ns | 47.56 / 0.129 | | | met |
| Model agreement and the search logic's bench around the model | | | | | not built (pending) |

The flow rows come from `signoff sim` of the flow bench (`make -s flow`, 601 cells with 47 flip-flops, 7,889 um2 of cells in a 130 by 130 um core); the flow reads timing at its own slow and fast corners.

The project's own rows, from the same run except where marked.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| Peak at code 31, leg off (`ampcode.peak_v`) | at least 0.45 V | 0.421 | 0.430 | 0.391 | missed (pending) |
| Mn's least VDS at code 16 (`ampcode.mn_vds_min`) | at least 0.1 V | 0.078 | 0.296 | 0.019 | missed (pending) |
| DAC floor source's least VSD at code 16 (`ampcode.dac_vsd_min`) | at least 0.2 V | 0.590 | 0.371 | 0.787 | met |
| Envelope ripple once locked (`lock.ripple_mv`) | at most 5 mV | 0.36 | 0.27 | 0.21 | met |
| Wait length, `wait_sel` = 1 (`lock.wait_cycles`) | 64 cycles | 64 | | | met |
| Wall time of one lock run, one ngspice thread, three runs side by side in `.ci/run` on a clean clone (`lock.run_s`) | | 463 s | 454 s | 474 s | |
| Squarer hysteresis at xi (`squarer_hyst.hyst_mv`) | at most 10 mV | 4.8 | 7.7 | 4.3 | met |
| Hysteresis over rms input noise from `.noise`, an estimate (goal) | at least 10 | | | | 128, met |
| Detector gain (`detector.gain`) | 0.8 to 1.05 | 0.859 | 0.877 | 0.832 | met |
| Detector crest error, 0.25 to 0.40 V (`detector.crest_err_mv`) | at most 6 mV | 11.8 | 15.5 | 12.9 | missed (pending) |
| Detector error 16 cycles after a 0.25 V fall / rise of xi's mean | at most 5 mV | 2.6 / 5.4 | 6.2 / 9.0 | 3.2 / 5.6 | missed (pending) |
| Comparator trip error against rep + vref (`comparator.trip_err_mv`)\* | at most 15 mV | 10.4 | 8.5 | 12.4 | met |
| Kickback on rep (`comparator.kick_mv`)\* | at most 15 mV | 9.6 | 7.2 | 12.3 | met |
| Amplitude at which detector and comparator trip (`comparator.amp_trip_v`)\* | 0.299 to 0.331 V | 0.316 | 0.321 | 0.315 | met |

\* From `signoff sim signoff/nerite.toml comparator`, run after the comparator deck was made to apply its own vref of 0.319 V throughout.

The search at tt, from the lock bench of that run, and the amplitude against code at tt with the leg off, from `signoff sim signoff/nerite.toml ampcode --corner tt --at code=0,4,8,12,16,20,24,28,31` (both schematic, drawn by `doc/plots/make_plots.py`):

![Lock at tt](doc/plots/lock_tt.png)

![Amplitude against code at tt](doc/plots/ampcode_tt.png)

Between codes 12 and 16 Mn's drain falls below its budget of 0.1 V at the current peak, and above that Mn runs into triode at the crest, so the amplitude rises more slowly and code 31 stays at 0.42 V. The trip at 0.315 V still lies near code 17, where the whole circuit locked.

Rows not yet met, and parts not yet built, are listed in `signoff/pending` with their reasons. The design review and the run that covers each of its findings are in `doc/design_review.rst`, and the runs at the crossings of the corners (fast and hot at 1.08 V, passives against transistors) in `doc/crossings.rst`. Design failures met on the way are kept in `doc/failures_*.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and judges every row of the specification from the project's own benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Main job, the whole circuit at the typical corner (prints `locked`, `code`, `peak_v`, `idd_ua`, `ripple_mv` and the measured wait length):

    make lock

Tests:

    make test

`.ci/run` installs what it needs, builds everything from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V core supply (1.08 to 1.32 V) |
| `xi`, `xo` | analog | crystal pins, through the pads |
| `ibias` | analog | 10 uA sunk by the microcontroller's bias block |
| `vref` | analog | amplitude threshold from the microcontroller, 0.319 V, which puts the trip at a 0.315 V peak; draws only the flying capacitor's charge |
| `rst_n` | input | asynchronous reset, active low: full drive and a new calibration |
| `wait_sel[3:0]` | input | each step waits 2^(wait_sel+5) clock cycles (32 to 1,048,576); read when reset is released. The real crystal needs 11 or more |
| `clk_out` | output | squared 16 MHz clock, one standard-cell load |
| `code[4:0]` | output | DAC code in use |
| `locked` | output | high once the search has finished |
| `amp_low` | output | high if even code 31 does not clear the threshold |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells; `xo_core` and `xo_dac` are typed out by their scripts beside them |
| `spice/` | top level `nerite_clock` and the bench board (pads, bond wires, crystals), hand-written |
| `rtl/` | search logic `xo_search` |
| `sizing/` | gm/ID sweeps of the kit (`make gmid`) and the sizing scripts of each block |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | sign-off configuration, the locked specification rows and the pending list |
| `tests/` | tests of the measurements, the logic, the tables and the benches |
