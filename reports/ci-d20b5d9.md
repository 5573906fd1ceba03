# Run ci-d20b5d9

Run ci-d20b5d9 characterised DFFHQNx1_ASAP7_75t_R at tt, tt_rd_worst_1e8, tt_traps_worst_1e8 with ngspice and the kit's BSIM-CMG cards, built the stress library of the planted-fault checks, wrote the Liberty files and ran `signoff run signoff/wearsheet.toml` on them. Every figure below comes from run ci-d20b5d9.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 5.0 core-minutes from the runner's job times, 0 failed entries |
| Aged tables of DFFHQNx1_ASAP7_75t_R at tt_rd_worst_1e8 | 18 ngspice jobs, 5.1 core-minutes from the runner's job times, 0 failed entries |
| Aged tables of DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 18 ngspice jobs, 5.3 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 55 |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt | 5.41 on the mean over the four tables (budget 6), greatest 12, met |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt_rd_worst_1e8 | 5.18 on the mean over the four tables (budget 6), greatest 6, met |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 5.19 on the mean over the four tables (budget 6), greatest 6, met |
| Stress library of DFFHQNx1_ASAP7_75t_R at tt_stress, run ci-d20b5d9-stress | 14 ngspice jobs, 1.6 core-minutes, 0 failed entries |
| Setup and hold against the committed sample | greatest move 0.441 ps, at hold_rising fall_constraint of D at (40, 80) ps, against `models/asap7_seq_R_tt.lib` (bound 0.5 ps), pass |
| signoff | PASS |
| CI wall time | 17.2 minutes on 2 cores, from the start of `.ci/run` to this report |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 184 | 1.09 | 2 | 1.0 | 78 | 4.35 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 1.7 | 100 | 1.95 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 2.2 | 81 | 3.05 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 78 | 2.66 |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | delay and slew | 13 | 169 | 211 | 1.25 | 2 | 1.4 | 124 | 3.28 |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | setup | 2 | 98 | 507 | 5.17 | 6 | 1.5 | 132 | 1.39 |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | hold | 2 | 98 | 509 | 5.19 | 6 | 2.1 | 97 | 2.61 |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 91 | 4.01 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | delay and slew | 13 | 169 | 208 | 1.23 | 2 | 1.1 | 82 | 4.05 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | setup | 2 | 98 | 508 | 5.18 | 6 | 2.1 | 148 | 1.70 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | hold | 2 | 98 | 510 | 5.20 | 6 | 2.0 | 110 | 2.15 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 74 | 2.76 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 4 of 4 |
| liberty | pass | 28 of 28 |
| arcs | pass | 52 of 52 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | pass | 5 of 5 |
| goals | pass | 1 of 1 |
| faults | pass | 3 of 3 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.13% | 10% |
| tt_rd_worst_1e8 | the kit has no tables at this corner | none |
| tt_traps_worst_1e8 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 1 |
| 2 to 5 | 139 |
| 5 to 10 | 51 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 58.37 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 58.35 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 19.85 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 19.91 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 76.44 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 77.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 23.08 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 23.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.62 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.39 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall | pass | the table gives 74.4 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 74.36 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall | pass | the table gives 26 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 26.08 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 184.2 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 184.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 247.8 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 247.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise | pass | the table gives 122.9 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 122.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise | pass | the table gives 72.32 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 72.48 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 104.3 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 105.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 25.2 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 25.31 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall | pass | the table gives 148.2 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 148.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall | pass | the table gives 169.1 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 169.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 120.3 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 120.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 130.8 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 130.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise | pass | the table gives 82.76 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 82.77 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise | pass | the table gives 29.01 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 29 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 241.8 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 242.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 358.6 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 361.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall | pass | the table gives 98.99 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 98.94 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall | pass | the table gives 31.75 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 31.73 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall/between | pass | the table gives 196.7 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 197.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall/between | pass | the table gives 250 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 250.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | pass | the table gives 135.7 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 135.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise | pass | the table gives 151.7 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 152.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise/between | pass | the table gives 274.9 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 275.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise/between | pass | the table gives 429.5 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 433.6 ps |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | -11.9 | 41.3 |
| tt | D | any | setup_rising | fall | -47.3 | 41.9 |
| tt | D | any | hold_rising | rise | -27.9 | 15.8 |
| tt | D | any | hold_rising | fall | -10.9 | 55.6 |
| tt_rd_worst_1e8 | D | any | setup_rising | rise | -18.1 | 37.0 |
| tt_rd_worst_1e8 | D | any | setup_rising | fall | -53.4 | 68.5 |
| tt_rd_worst_1e8 | D | any | hold_rising | rise | -19.8 | 23.4 |
| tt_rd_worst_1e8 | D | any | hold_rising | fall | -35.1 | 63.7 |
| tt_traps_worst_1e8 | D | any | setup_rising | rise | -19.5 | 37.0 |
| tt_traps_worst_1e8 | D | any | setup_rising | fall | -55.3 | 67.0 |
| tt_traps_worst_1e8 | D | any | hold_rising | rise | -19.8 | 24.8 |
| tt_traps_worst_1e8 | D | any | hold_rising | fall | -33.7 | 65.6 |

Setup and hold are compared only roughly by signoff. One entry of each is held to a 0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.

## Ageing

The parameters of the BTI card `cards/bti.toml` and of the stress card `cards/stress.toml` are assumptions, not fitted to silicon. The prefactors were set so that the worst preset at tt shifts a stressed PMOS by 30 to 80 mV at 1e8 s with both models, where the reference paper's sense amplifier slows by about 7% (Comparative Analysis of RD and Atomistic Trap-Based BTI models on SRAM Sense Amplifier, Section IV.A). The trap time constants were set so that the best preset's greatest PMOS shift is 0.15 to 0.45 of the worst preset's with both models (Section IV.B) and the trap model's shift at 1 s at most a quarter of its 1e8 s value (Section IV.A). Each aged table below was measured directly on the aged netlist, with the same decks as the fresh corner.

| Cell | Corner | Type | Least shift (mV) | Greatest shift (mV) |
| --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | PMOS | 0.00 (M18, duty 0.000) | -54.91 (M14, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | NMOS | 0.00 (M2, duty 0.000) | 25.69 (M6, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | PMOS | 0.00 (M18, duty 0.000) | -55.61 (M22, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | NMOS | 0.00 (M2, duty 0.000) | 25.08 (M6, duty 0.810) |

CLK to QN at clock slew 20 ps and load 2.88 fF, fresh and aged:

| Cell | Corner | Rise (ps) | Change | Fall (ps) | Change |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | 66.69 | fresh | 66.91 | fresh |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | 76.17 | +14.22% | 66.97 | +0.10% |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | 75.84 | +13.73% | 67.19 | +0.43% |

The workloads come from `cards/workloads.toml`. With the idle reading off the cell is powered down while idle and every transistor relaxes. With clock_low the supply stays on, the clock is held low and the inputs and stored value are held, so a transistor stressed with the clock low is under DC stress while idle.

| Workload | Active share | Clock duty | Data probability | Idle |
| --- | --- | --- | --- | --- |
| best | 0.01 | 0.5 | 0.5 | off |
| mid | 0.25 | 0.5 | 0 | off |
| worst | 0.81 | 0.5 | 0 | off |
| gated | 0.01 | 0.5 | 0.5 | clock_low |

Greatest shift of DFFHQNx1_ASAP7_75t_R at tt for each model and preset, from the models alone and the stressed transistors of each state that `build/ageing/tt_rd_worst_1e8/DFFHQNx1_ASAP7_75t_R.json` records (the plot against lifetime is `build/plots/shift_lifetime_DFFHQNx1_ASAP7_75t_R_tt.png`):

| Model | Preset | PMOS at 1 s (mV) | PMOS at 1e8 s (mV) | NMOS at 1e8 s (mV) |
| --- | --- | --- | --- | --- |
| reaction-diffusion | best | 0.84 | 18.04 | 8.44 |
| reaction-diffusion | mid | 1.70 | 36.63 | 17.13 |
| reaction-diffusion | worst | 2.55 | 54.91 | 25.69 |
| trap-based | best | 0.10 | 12.13 | 6.65 |
| trap-based | mid | 1.11 | 46.35 | 20.79 |
| trap-based | worst | 2.62 | 55.61 | 25.08 |

| Model | Best over worst, PMOS at 1e8 s | 1 s over 1e8 s, worst PMOS |
| --- | --- | --- |
| reaction-diffusion | 0.329 | 0.046 |
| trap-based | 0.218 | 0.047 |

The best preset under both idle readings at 1e8 s, its greatest duty and shift of each type:

| Idle | Type | Greatest duty | Reaction-diffusion (mV) | Trap-based (mV) |
| --- | --- | --- | --- | --- |
| off | PMOS | 0.005 (M12) | 18.04 | 12.13 |
| off | NMOS | 0.005 (M0) | 8.44 | 6.65 |
| clock_low | PMOS | 0.995 (M12) | 70.81 | 53.12 |
| clock_low | NMOS | 0.995 (M1) | 33.12 | 26.12 |

## Stress library and planted faults

The `tt_stress` library comes from the product path (stress card, workload nbti_half, reaction-diffusion model, netlist under `build/stress/`). Until the regression exists, `make stress-lib` characterises that netlist directly, and the library holds the CLK to QN arc and the pin capacitances only, no setup or hold. signoff simulates a netlist written from the shifts worked out by hand in `tests/cases/stress_shifts.toml`, so a fault in the model moves the table and not that netlist.

Each planted fault's named item, from the fault-free table and from a direct run of the shifts that the fault gives (worked out by hand), must move by at least twice its bound:

| Fault | Item | Point | Table (ps) | With the fault (ps) | Move (ps) | Bound (ps) | Move over bound | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| chi_swapped | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 5 ps, 11.52 fF | 135.66 | 114.95 | 20.71 | 6.78 | 3.05 | yes |
| pmos_sign | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 5 ps, 11.52 fF | 135.66 | 80.28 | 55.39 | 6.78 | 8.17 | yes |
| no_relaxation | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 5 ps, 11.52 fF | 135.66 | 167.81 | 32.15 | 6.78 | 4.74 | yes |

## Not run

The regression, the held-out gate, the other presets, lifetimes and supplies, the other cells and corners, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
