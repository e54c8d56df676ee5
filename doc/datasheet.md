# NERITE-CLOCK datasheet

NERITE-CLOCK is a 16 MHz Pierce crystal oscillator for a microcontroller, built as hard IP on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V) over -40 to 85 C. At power-up the NMOS core is driven with a 240 uA start-up leg and the whole 5-bit DAC, so that every die starts. A successive-approximation search then switches the leg off and lowers the core current to the lowest DAC code whose amplitude at the crystal input (`xi`) clears a threshold set by `vref`.

The IP contains the core (`xo_core`), the current DAC with its floor and start-up leg (`xo_dac`), the level-shift sink and its negative rail (`xo_shift`), the peak detector (`xo_peak`), the comparator (`xo_comp`), the clock squarer (`xo_squarer`) and the search logic (`xo_search`). The crystal and the pads lie outside the IP.

Every figure in this datasheet names where it comes from and the run that made it. "Extracted" means a bench that simulates the core and the DAC as Magic extracts them from their layouts (capacitance only, fingers merged) and every other block as its schematic. "Schematic" means a bench whose blocks are all schematics. "Model" means the Python model of errors and noise, which takes its parameters from block runs at the same corner and runs the full crystal. The corners are tt (1.2 V, 27 C), ss_cold (slow devices, 1.08 V, -40 C, passives wcs) and ff_hot (fast devices, 1.32 V, 85 C, passives bcs). The runs are listed under Results.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V core supply (1.08 to 1.32 V) |
| `xi` | analog | crystal pin on the gate side of the core (C1), through its pad |
| `xo` | analog | crystal pin on the drain side of the core (C2), through its pad |
| `ibias` | analog | 10 uA sunk by the microcontroller's bias block |
| `vref` | analog | amplitude threshold, 0.314 V, which puts the trip at a 0.315 V peak at tt. It draws only the charge of the comparator's flying capacitor |
| `rst_n` | input | asynchronous reset, active low. Full drive while low, new calibration on release |
| `wait_sel[3:0]` | input | length of each search step, 2^(`wait_sel`+5) clock cycles. Read when the reset release reaches the logic |
| `clk_out` | output | squared 16 MHz clock into one standard-cell load |
| `code[4:0]` | output | DAC code in use |
| `locked` | output | high once the search has finished |
| `amp_low` | output | high if even code 31 does not clear the threshold |

## Crystal and load

The IP is designed and verified for a 16 MHz crystal with this Butterworth-Van Dyke model:

| parameter | value |
|---|---|
| motional resistance Rm | 80 ohm |
| motional capacitance Cm | 5 fF |
| motional inductance Lm | 19.79 mH |
| shunt capacitance C0 | 3 pF |
| quality factor | about 24,900 |
| load capacitance CL | 10 pF |

The load is the series pair of the two pin capacitances, which are on chip. C1 on `xi` is about 15 pF and C2 on `xo` about 30 pF, each a cap_cmim (two and four and a half 63 um units, about 12 and 27 pF) plus the pad and device capacitance. C2 is twice C1, so the drain swings half as far as the gate and the core device stays saturated at its current peak. The benches model each pad as 2 pF to vss with the PDK's ESD diodes to both rails and a bond wire of 1.5 nH and 0.1 ohm. They add no board capacitance, so any board or package capacitance at the pins adds to C1 and C2 and is not covered by a run.

Transient benches cannot run the full crystal, whose envelope time constant (2 Lm / Rm) is about 0.5 ms. They use a crystal with the same Rm and C0 that oscillates at 16 MHz in the same load with Q = 30 (Lm = 23.87 uH, Cm = 6.09 pF), whose envelope time constant is 0.6 us. The whole-circuit figures below come from that crystal, and the model runs the full crystal.

## Operation

### Start-up at full drive

While `rst_n` is low the start-up leg is on and the DAC sits at code 31, so the core draws its full-drive current (the 240 uA leg and 176 uA from the DAC at code 31). The core bias and the squarer bias settle 9.9 to 14.6 us after the supply ramp (extracted, CI run), and the oscillation then grows at full drive. While the leg is on, the negative rail's pump idles and the level shift stays near 0.26 V, so xo's mean stays inside the DAC's headroom. The negative resistance at full drive is therefore the same once the squarer clocks as at the operating point (the rneg bench's idle and clocked figures, under Results).

The release of `rst_n` passes through a two-stage synchroniser on the squarer's clock, so the logic only starts counting once the oscillation gives clock edges. `wait_sel` is registered at that moment. The logic then waits one step at full drive before it switches the leg off.

![Start-up envelope with the full crystal (model)](plots/model_envelope.png)

The plot above shows the model's start-up with the full crystal, the peak at `xi` against time and the code applied, with the leg on drawn as code 32.

The time to 90% of the full-drive amplitude after power-up (`model.t90_ms`, model) is given under Results. The specification's stretch limit is 3 ms.

### Calibration

The search finds the largest failing code c in five steps. For each bit from the top it applies the code found so far with that bit set, waits one step, and keeps the bit if the amplitude is still below the threshold. It then locks code c + 1. Each step ends with its measurement. The detector's hold capacitor is discharged for two cycles at three quarters of the step and recharges to the present crest, the comparator is strobed in the cycle before the last, and only a latched 1 counts as a pass.

At tt, for example, the trials are 16 (pass), 8, 12, 14 and 15 (all fail), so c is 15 and the search locks code 16. The lock bench at tt shows this sequence.

![Lock at tt, Q = 30 crystal, wait_sel 2 (extracted, CI run)](plots/lock_tt.png)

The amplitude rises by about 12 mV a code with the leg off, from 0.12 V at code 0 to 0.50 V at code 31 at tt (extracted, ampcode sweep). Code 31 reaches at least 0.464 V at every corner, 40 us after the operating point (extracted, CI run), so the search range covers the 0.25 to 0.40 V window with margin.

![Amplitude against code at tt, Q = 30 crystal, leg off (extracted, ampcode sweep)](plots/ampcode_tt.png)

The search locks at the failing code plus one, so the lowest code it can lock is 1. Code 0 is never locked even where it would clear the threshold (the design review, finding CR8). With this crystal code 0 gives only 0.12 V at tt, so this costs nothing in practice.

### Locked

Once the search has finished, `locked` rises and the code holds. The strobe and the counters stop, and the code is never revisited while `rst_n` stays high. A new calibration needs a reset. With the Q = 30 crystal the IP locks these codes and peaks (extracted, CI run):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| locked code | 16 | 19 | 15 |
| settled peak at `xi` | 0.319 V | 0.327 V | 0.327 V |
| envelope ripple once locked | 0.23 mV | 0.21 mV | 0.17 mV |

At the three crossings run outside CI (slow devices with bcs passives, fast devices with wcs passives, and fast devices at 1.08 V and 85 C) the lock bench locked codes 14, 18 and 15 with peaks of 0.327, 0.308 and 0.330 V, with the benches' threshold of 0.314 V and 128-cycle steps (extracted, crossings run of 2026-12-26). The shift of xo above the Rb midpoint once locked is 0.397 V and 0.376 V at the first and third of those crossings, below the 0.4 V floor of the shift row, which holds at the CI corners; at those crossings the ampcode runs still read code 31 at 0.472 V and above, Mn's least drain voltage at code 16 at 0.126 V and above, and the DAC's least source-drain voltage at 0.302 V and above (extracted, crossings run, Crossing runs, section Whole circuit).

The model's locked code with the full crystal, and its spread over mismatch, are given under Results.

### Reset

Pulling `rst_n` low at any time returns the IP to full drive (leg on, code 31) and clears `locked` and `amp_low`. On release a new calibration starts from the first full-drive step. The clear acts on the level of `rst_n`, so a reset held low from power-up is valid.

### Amplitude too low

If every trial fails, c is 31. The search then stays at code 31 with the leg off and raises `amp_low` together with `locked`. This points at a crystal whose motional resistance is too high or at a threshold set too high.

### Dead crystal

Without a crystal, or with its motional arm open, the squarer gives no clock, so the reset release never reaches the logic. The IP stays at full drive with the leg on, code 31 and `locked` low. The dead-crystal bench shows this at every corner, 3 us after the reset release (extracted, CI run). The microcontroller should time out on `locked`, allowing for the calibration time below.

## Search step length (wait_sel)

Each search step waits 2^(`wait_sel`+5) clock cycles. The lock comes six steps after the reset release reaches the logic (one at full drive and five trials), plus the time the crystal takes to give clock edges.

| `wait_sel` | cycles a step | step at 16 MHz | six steps |
|---|---|---|---|
| 0 | 32 | 2 us | 12 us |
| 2 | 128 | 8 us | 48 us |
| 11 | 65,536 | 4.10 ms | 24.6 ms |
| 12 | 131,072 | 8.19 ms | 49.2 ms |
| 15 | 1,048,576 | 65.5 ms | 393 ms |

A step must be long enough for the amplitude to settle at the trial code, because a trial read before it settles still carries the amplitude of the code before it and the search can lock a code or two off. With the Q = 30 crystal a 32-cycle step locked code 19 at tt where 64 and 128 cycles locked code 17 (schematic, runs of the first whole circuit in the design review, finding CR5). At ss_cold an earlier clean-clone CI run with 64-cycle steps locked code 19, where `signoff sim signoff/nerite.toml lock --corner ss_cold --at wait_sel=2 --samples 0` with 128 cycles locked code 20 (extracted, Crossing runs, section Search wait at ss_cold). With the present design the nominal ss_cold run locks code 19 at both step lengths, but the first of the 8 mismatch samples locks code 19 at 64 cycles and code 20 at 128 (`signoff sim signoff/nerite.toml lock --corner ss_cold --samples 8 --at wait_sel=1,2`, extracted, design runs). The benches therefore run at `wait_sel` 2, which is about thirteen envelope time constants of that crystal.

With the full crystal, use `wait_sel` of 11 or more. A step then lasts about eight envelope time constants of the full crystal. The least `wait_sel` that locks the settled code at each corner comes from the model:

| corner | least `wait_sel`, full crystal (model) |
|---|---|
| tt | 11 |
| ss_cold | 10 |
| ff_hot | 8 |

The model's settling error of a trial against the step length:

| `wait_sel` | step | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 9 | 1.02 ms | 25.1% | 22.6% | 19.5% |
| 10 | 2.05 ms | 5.8% | 5.2% | 4.2% |
| 11 | 4.10 ms | 0.33% | 0.29% | 0.22% |
| 12 | 8.19 ms | 0.0011% | 0.0009% | 0.0006% |

The error is that of the reading of one trial that starts from the full-drive amplitude (0.66 to 0.70 V) at the locked code, against that code's settled peak, as the detector reads it at the end of the step (model, model run). At `wait_sel` 11 it is under 1.1 mV, a tenth of one code's step. The least `wait_sel` above depends on how close the threshold falls to a code's peak at that corner, so a part whose threshold falls closer can need one more. We recommend 11 at every corner.

## Drive level and pad diode

The crystal's drive level and the forward current of the `xi` pad's ESD diode to vss are printed by the lock bench (the design review, finding CR6). At full drive `xi` swings well below vss, so the diode can conduct into the substrate. The figures below come from the CI run with the Q = 30 crystal (extracted). That crystal has the same motional resistance and oscillates at the same frequency in the same load, so the drive level at a given amplitude is the same as with the full crystal.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| drive level at full drive | 76 uW | 77 uW | 67 uW |
| drive level once locked | 14.8 uW | 17.1 uW | 13.8 uW |
| pad diode forward current at full drive, peak | 0.007 uA | none measurable | 0.72 uA |
| pad diode forward current once locked, peak | at most 0.005 uA | at most 0.005 uA | at most 0.005 uA |

The crystal must be rated for the full-drive level, which it sees during the first step. Once locked the diode current is negligible.

## Supply current

Once locked the IP draws 158.2 uA at tt, 158.6 uA at ss_cold and 168.7 uA at ff_hot, over the 16 cycles after the lock (extracted, CI run). Over the last 16 cycles of the tt run, long after the negative rail has settled, it draws 158.0 uA. The specification's limit is 250 uA at tt.

The figure includes the core at the locked code with the DAC floor, the 10 uA into `ibias`, the squarer with its standard-cell load, the detector and its replica and bias, the idle comparator, the negative rail's pump with the level-shift sink and its reference (15.2 uA at tt on the shift bench alone, schematic), the clock buffer, the kit clock gate (`sg13g2_lgcp_1`, enabled by `locked` through an `sg13g2_inv_1`) and the standard cells between the logic and the analog blocks. The gate stops the logic's clock at the lock, while the negative rail's pump keeps the ungated clock (the design review, finding CR4). The lock runs show the gate passing every clock edge before the lock and none after it (extracted, CI run). The logic is co-simulated and draws no current in the bench, so the figures leave out the logic itself, which once locked is only its leakage behind the gate. The logic's own current:

| logic state | current at 1.2 V, tt | figure |
|---|---|---|
| searching, 16 MHz, every input toggling once in ten cycles | 50.1 uA | `flow.logic_ua` |
| locked, clock stopped at the gate, inputs static | 0.29 uA | `flow.logic_gated_ua` |

Both come from the flow's power report on the routed netlist with the typical Liberty (routed netlist, CI run). The running figure is mostly the clock tree, because the power estimate sees the counter's toggling only through the stated input activity.

## Phase noise

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model takes the noise of the core from a `.noise` run and forms a Leeson estimate with the full crystal. The figure at 1 kHz offset (`model.pn_1k_dbc`) is given under Results, against the specification's stretch limit of -135 dBc/Hz.

![Phase-noise estimate, Leeson from .noise of the core (model)](plots/model_phase_noise.png)

## Area

The core and the DAC are drawn. Both pass the PDK's DRC and LVS in their own sign-off configurations, with their own rows met on the extracted netlist. The other analog blocks are not drawn yet, and neither is the top-level assembly, so the area of the whole IP is an estimate.

| part | state | area | basis |
|---|---|---|---|
| `xo_core` | drawn | 35,252 um2 (217.2 x 162.3 um) | layout script |
| `xo_dac` | drawn | 5,009 um2 | layout script |
| `xo_logic` (`xo_search` behind the clock gate) | placed and routed by the stock flow, not joined to the analog layout | 16,900 um2 (130 x 130 um core, 7,923 um2 of cells) | flow of the CI run |
| `xo_shift`, `xo_peak`, `xo_comp`, `xo_squarer` | not drawn | about 16,000 um2 | estimate, twice the 7,841 um2 of cap_cmim in their schematics |
| wiring between the blocks | not drawn | not estimated | |
| whole IP | | about 73,000 um2 (0.073 mm2) before the wiring between the blocks | estimate |

The capacitors take most of the area. In the core, C1 and C2 fill about 26,000 of its 35,252 um2, with the core device between them and the two rhigh halves of the gate bias below. The DAC's 31 unit PMOS devices sit in a common-centroid array with a ring of dummies. We take the undrawn blocks at twice their capacitor area, because they hold 61 transistors with their isolated p-wells and substrate ties beside their capacitors.

![xo_core layout](plots/xo_core_layout.png)

![xo_dac layout](plots/xo_dac_layout.png)

## Results

### Runs

| run | command | notes |
|---|---|---|
| CI | `signoff run signoff/nerite.toml` in `.ci/run` on a clean clone, 2026-12-26, with the rail's pump idle while the leg is on, the clocked Rneg run and the ampcode runs at trapezoidal 1 ns steps | Lock bench at `wait_sel` 2 (128 cycles a step), threshold 0.314 V. Ended `SIGNOFF OPEN` with 50 of 52 rows met, the two misses on the pending list, and its three planted faults caught |
| ampcode sweep | `signoff sim signoff/nerite.toml ampcode --corner tt --at code=0,4,8,12,16,20,24,28,31` | Amplitude against code at tt, leg off; 2026-12-26, trapezoidal 1 ns steps as in CI |
| crossings | `signoff sim doc/crossings/crossings.toml lock --corner ss_cold_bcs,ff_hot_wcs,ff_hot_low --samples 0` | Threshold 0.314 V and 128-cycle steps, as in CI; 2026-12-26, with the rneg, shift, dac and ampcode runs of Crossing runs |
| blocks | `signoff run signoff/xo_core.toml` and `signoff run signoff/xo_dac.toml` | DRC, LVS and the block rows, `SIGNOFF PASS` |
| model | the model bench of the CI run (tt, ss_cold and ff_hot, and 30 mismatch samples at ss_cold), which `signoff sim signoff/nerite.toml model` repeats figure for figure, and `signoff sim doc/crossings/crossings.toml model --corner ss_hot_low` (slow devices, 1.08 V, 85 C, 30 samples) | The logic bench of the CI run takes the model's short block runs at tt for its table, then runs 114 cases and the reset bench in Icarus |

### Specification rows

Figures are given as tt, ss_cold and ff_hot. A stretch row is printed and gates nothing.

| row (figure) | limit | tt | ss_cold | ff_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| Rneg at full drive, 1.08 V, -40 / 85 C, the lesser of idle and clocked (`rneg.rneg_ohm`) | at least 400 ohm | 731 / 579 | 693 / 537 | 770 / 626 | extracted | CI | met |
| Rneg at the operating point, rail idle (`rneg.rneg_idle_ohm`), -40 / 85 C | printed | 735 / 585 | 693 / 544 | 770 / 626 | extracted | CI | |
| Rneg with the squarer clocking, 50 uA at 16 MHz in the arm (`rneg.rneg_clocked_ohm`), -40 / 85 C | printed | 731 / 579 | 694 / 537 | 773 / 626 | extracted | CI | |
| Rneg, least of 30 mismatch samples (`rneg.rneg_ohm`) | at least 400 ohm | | 689 | | extracted | CI | met |
| Locks a code, tt alone (`lock.locked`) | 1 | 1 | | | extracted | CI | met |
| Settled peak at `xi`, tt alone (`lock.peak_v`) | 0.25 to 0.40 V | 0.319 | | | extracted | CI | met |
| Locks a code (`lock.locked`) | 1 | 1 | 1 | 1 | extracted | CI | met |
| Settled peak at `xi` (`lock.peak_v`) | 0.25 to 0.40 V | 0.319 | 0.327 | 0.327 | extracted | CI | met |
| Supply current once locked (`lock.idd_ua`) | at most 250 uA at tt | 158.2 | 158.6 | 168.7 | extracted | CI | met |
| Squarer duty cycle at 0.25 / 0.40 V (`squarer.duty_pct`) | 45 to 55% | 50.7 / 50.6 | 51.5 / 51.2 | 49.5 / 49.5 | schematic | CI | met |
| Bias settling after the supply ramp (`powerup.settle_us`) | at most 100 us | 9.9 | 14.6 | 9.9 | extracted | CI | met |
| Ringing with the motional arm removed (`powerup.ring_mv`) | at most 10 mV | 0.0 | 0.0 | 0.0 | extracted | CI | met |
| Model against transistors, settled peak, Q = 30 (`model.amp_error_pct`) | at most 10% at tt | -1.9 | | | model | model | met |
| Phase noise at 1 kHz, full crystal, Leeson estimate (`model.pn_1k_dbc`) | at most -135 dBc/Hz (stretch) | -142.0 | -141.4 | -141.9 | model | model | stretch |
| 90% of the full-drive amplitude, full crystal, clocked start-up curve (`model.t90_ms`) | at most 3 ms (stretch) | 1.63 | 1.61 | 1.64 | model | model | stretch |
| Power-up to locked, full crystal (`model.cal_ms`) | printed (stretch) | 25.3 | 25.3 | 25.4 | model | model | stretch |
| Sigma of the locked code, 30 mismatch samples, full crystal (`model.locked_code`) | printed (stretch) | | 1.47 (codes 18 to 24) | | model | model | stretch |
| Share of 30 mismatch samples with the locked peak in 0.25 to 0.40 V (`model.peak_ok`) | printed (stretch) | | 1.00 (30 of 30, 0.292 to 0.356 V) | | model | model | stretch |
| Self-checking bench of the logic around the model (`logic.failures`) | 0 | 0 | | | model table at tt, RTL in Icarus | CI | met |
| Outputs known after reset in Icarus (`logic.x_outputs`) | 0 | 0 | | | RTL in Icarus | CI | met |
| Routing violations, stock flow (`flow.route_violations`) | 0 | 0 | | | routed netlist | CI | met |
| Worst setup slack, slow and fast corners, 5% derate (`flow.setup_slack_ns`) | at least 0 ns | 47.42 | | | routed netlist | CI | met |
| Worst hold slack, slow and fast corners, 5% derate (`flow.hold_slack_ns`) | at least 0 ns | 0.092 | | | routed netlist | CI | met |

The flow rows come from `make -s flow` within the CI run, which times the logic at the flow's own slow and fast corners.

### Design rows

These rows are the project's own. They hold the budgets that the specification rows rest on.

| row (figure) | limit | tt | ss_cold | ff_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| Peak at code 31, leg off, 40 us after the operating point (`ampcode.peak_v`) | at least 0.45 V | 0.497 | 0.464 | 0.472 | extracted | CI | met |
| Core device's least VDS at code 16 (`ampcode.mn_vds_min`) | at least 0.1 V | 0.333 | 0.444 | 0.219 | extracted | CI | met |
| DAC's least VSD at code 16, every source in use (`ampcode.dac_vsd_min`) | at least 0.2 V | 0.440 | 0.247 | 0.641 | extracted | CI | met |
| The same at code 31 | at least 0.2 V | 0.469 | 0.286 | 0.646 | extracted | CI | met |
| DAC's least VSD at full drive, floor, leg and every bit, idle and clocked, 1.08 V, -40 / 85 C (`rneg.dac_vsd_min_v`) | at least 0.2 V | 0.328 / 0.390 | 0.279 / 0.336 | 0.376 / 0.443 | extracted | CI | met |
| Shift of xo's mean above the Rb midpoint's once locked (`lock.shift_v`) | 0.40 to 0.75 V | 0.473 | 0.463 | 0.474 | extracted | CI | met |
| Cycles from the leg switching off until the rail settles (`lock.rail_settle_cycles`) | at most 32 | 3 | 4 | 3 | extracted | CI | met |
| Envelope ripple once locked (`lock.ripple_mv`) | at most 5 mV | 0.23 | 0.21 | 0.17 | extracted | CI | met |
| Step length at `wait_sel` 2 (`lock.wait_cycles`) | 128 cycles | 128 | | | extracted | CI | met |
| Every one of 8 mismatch samples locks (`lock.locked`) | 1 | | 1 | | extracted | CI | met |
| Settled peak of those 8 samples, codes 18 to 20 (`lock.peak_v`) | 0.25 to 0.40 V | | 0.315 to 0.341 | | extracted | CI | met |
| Supply current over the last 16 cycles (`lock.idd_late_ua`) | at most 250 uA at tt | 158.0 | | | extracted | CI | met |
| Negative rail once locked (`lock.vneg_v`) | -0.5 to -0.2 V | -0.331 | -0.369 | -0.276 | extracted | CI | met |
| Negative rail, clock running, mid at 0.1 V (`shift.vneg_v`) | -0.5 to -0.2 V | -0.330 | -0.369 | -0.271 | schematic | CI | met |
| Pump and sink reference current (`shift.idd_ua`) | at most 25 uA | 15.2 | 11.3 | 18.8 | schematic | CI | met |
| Rail after the supply ramp, no clock (`powerup.vneg_v`) | -0.05 to 0.2 V | 0.116 | 0.100 | 0.125 | extracted | CI | met |
| Rail at 80% of its level, clock running, leg off (`powerup.rail_us`) | at most 100 us | 10.1 | 11.5 | 8.4 | extracted | CI | met |
| Rail at the end of that run (`powerup.vneg_v`) | -0.5 to -0.2 V | -0.332 | -0.369 | -0.277 | extracted | CI | met |
| DAC least step between codes (`dac.min_step_lsb`) | at least 0.5 LSB | 1.000 | 0.999 | 1.000 | extracted DAC | CI | met |
| DAC least step, worst of 30 mismatch samples | at least 0.5 LSB | | 0.900 | | extracted DAC | CI | met |
| DAC code 31 current against 176 uA (`dac.i31_err_pct`) | within 10% | -0.2 | -1.7 | +0.8 | extracted DAC | CI | met |
| The same, 30 mismatch samples | within 10% | | -3.3 to -0.6 | | extracted DAC | CI | met |
| Dead crystal: locked, code, leg on (`dead.locked`, `dead.code`, `dead.leg_on`) | 0, 31, 1 | 0, 31, 1 | 0, 31, 1 | 0, 31, 1 | extracted | CI | met |
| Squarer hysteresis at `xi` (`squarer_hyst.hyst_mv`) | at most 10 mV | 4.8 | 7.7 | 4.3 | schematic | CI | met |
| Hysteresis over rms input noise, estimate from `.noise` (goal, `squarer_noise_margin`) | at least 10 | 128, one figure over the corners | | | schematic | CI | met |
| Detector gain (`detector.gain`) | 0.8 to 1.05 | 0.846 | 0.864 | 0.817 | schematic | CI | met |
| Detector crest error, 0.25 to 0.40 V (`detector.crest_err_mv`) | at most 6 mV | 11.5 | 15.9 | 16.2 | schematic | CI | **not met** |
| Detector error 16 cycles after a fall / rise of `xi`'s mean | at most 5 mV | 0.5 / 0.7 | 4.1 / 4.2 | 1.2 / 1.3 | schematic | CI | met |
| Comparator trip error against rep + vref (`comparator.trip_err_mv`) | at most 15 mV | 10.4 | 8.5 | 12.4 | schematic | CI | met |
| Kickback on rep (`comparator.kick_mv`) | at most 15 mV | 9.5 | 7.1 | 12.2 | schematic | CI | met |
| Trip amplitude of detector and comparator (`comparator.amp_trip_v`) | 0.299 to 0.331 V | 0.313 | 0.319 | 0.311 | schematic | CI | met |
| Trip amplitude on one slow ramp (`trip.amp_trip_v`) | 0.299 to 0.331 V | 0.315 | 0.318 | 0.314 | schematic | CI | met |
| Sigma of the trip over 30 mismatch samples, from the model's trip block run in each (`model.trip_v`) | at most 6 mV | | 16.1 | | schematic blocks, model run | model | **not met** |

The CI run printed the hysteresis goal as one figure over the three corners, `squarer_noise_margin=128.01`.

### Yield at 1.08 V

The transistor-level mismatch runs at ss_cold (slow devices, 1.08 V, -40 C) give these counts (extracted, CI run). Every one of the 30 Rneg samples is at least 400 ohm, the least being 689 ohm, the lesser of the idle and clocked figures. Every one of the 8 lock samples locks, at codes 18 to 20 with peaks of 0.315 to 0.341 V.

The model's yield over its mismatch samples at both ends of the temperature range, with the full crystal, slow devices and wcs passives (model, model run: ss_cold in CI's corners, and the crossing ss_hot_low at 85 C, which ran on the design before the pump's gating and the mirror ratio of 1.5 and was not repeated). Rneg is the small-signal value at full drive, and the peak is the settled peak at the code the search locks:

| 1.08 V | samples | Rneg at least 400 ohm | locked peak 0.25 to 0.40 V | both |
|---|---|---|---|---|
| -40 C | 30 | 30 (least 689 ohm) | 30 (0.292 to 0.356 V) | 30 |
| 85 C | 30 | 30 (least 537 ohm) | 30 (0.290 to 0.337 V) | 30 |

### Not met

Two rows are not met:

- The detector's crest error is at most 16.2 mV (ff_hot) over 0.25 to 0.40 V against 6 mV, and up to 23.1 mV at the crossings (schematic, CI run and crossing runs). The follower's gate-source voltage at the crest grows by nUT for every e-fold of amplitude, and no fixed current ratio cancels that at every temperature. Three attempts are recorded in Design failures of xo_peak and xo_comp, section Three attempts on the detector rows. Meeting the row needs a replica current that grows with the amplitude, which has not been tried. The trip amplitude, which is what the search uses, still lies inside its 0.299 to 0.331 V window at every corner.
- The sigma of the trip amplitude over mismatch at ss_cold is 16.1 mV against 6 mV, with a mean of 0.317 V over 30 samples, from the trip block run that the model makes in each sample with 5 mV frames (schematic detector and comparator, model run). The trip bench's own 1 mV ramp gave 13.8 mV over 29 of 30 samples in the CI run. The comparator alone accounts for 7.6 mV, about twice the 3.9 mV its input pair was sized for. Three resized comparators gave 7.85, 6.15 and 5.16 mV, and the last, which meets the row, breaks the comparator's trip error and kickback rows, so the schematic is unchanged (Design failures of xo_peak and xo_comp, section Three attempts on the trip spread). The trip bench itself stopped in one sample of 30 with "timestep too small" on the p-well diode of a follower, a different one with each step setting tried, and now runs its three corners only (Design failures of xo_peak and xo_comp, sections Trip spread over mismatch and Trip samples stopping on the p-well diode). The 8 lock samples at ss_cold all lock inside the peak window.

Not every part of the specification is built yet. `signoff/pending` lists the clock-failure detector (`clock_failure`), the bypass input (`bypass`) and a macro whose top level holds no loose kit cells (`one_copy_of_every_device`), which the review of the drawn core found missing, and the CI time that the sign-off still exceeds (`ci_time`). Four planted faults (two in circuits, one of which moves a model figure, one in the DAC layout and one in the logic) are each caught by the sign-off.
