# Run ci-c579897

Run ci-c579897 characterised DFFHQNx1_ASAP7_75t_R fresh at tt with ngspice and the kit's BSIM-CMG cards, wrote the Liberty file and ran `signoff run signoff/wearsheet.toml` on it. Every figure below comes from run ci-c579897.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 5.7 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 18 |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt | 5.41 on the mean over the four tables (budget 6), greatest 12, met |
| Setup and hold against the committed sample | greatest move 0.441 ps, at hold_rising fall_constraint of D at (40, 80) ps, against `models/asap7_seq_R_tt.lib` (bound 0.5 ps), pass |
| signoff | PASS |
| CI wall time | 4.6 minutes on 2 cores, from the start of `.ci/run` to this report |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, and a delay point or capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.2 | 108 | 3.74 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 2.0 | 136 | 1.68 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 2.5 | 123 | 2.27 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 108 | 2.57 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 1 of 1 |
| liberty | pass | 7 of 7 |
| arcs | pass | 14 of 14 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | pass | 1 of 1 |
| goals | pass | 1 of 1 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.13% | 10% |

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
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 260.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.62 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.39 ps |

## Setup and hold

| Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| D | setup_rising | rise | -11.9 | 41.3 |
| D | setup_rising | fall | -47.3 | 41.9 |
| D | hold_rising | rise | -27.9 | 15.8 |
| D | hold_rising | fall | -10.9 | 55.6 |

Setup and hold are compared only roughly by signoff. One entry of each is held to a 0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.

## Not run

Ageing, the other cells and corners, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
