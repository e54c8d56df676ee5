# NERITE-CLOCK

NERITE-CLOCK is a 16 MHz Pierce crystal oscillator for a microcontroller, drawn as hard IP on IHP SG13G2 and supplied from the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C). At power-up it drives the crystal hard, with a 240 uA start-up leg and the whole 5-bit DAC, so that every die starts. A successive-approximation search then switches the leg off and lowers the core current to the smallest DAC code whose amplitude at the crystal input clears a threshold. Each step of the search waits a pin-selected number of clock cycles, so the same logic serves the real crystal and the reduced-Q crystal of the benches.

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

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed in `signoff/pending` with their reasons. The design review and the run that covers each of its findings are in `doc/design_review.rst`. Design failures met on the way are kept in `doc/failures_*.rst`.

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
| `vref` | analog | amplitude threshold, 0.31 V, from the microcontroller; draws only the flying capacitor's charge |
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
