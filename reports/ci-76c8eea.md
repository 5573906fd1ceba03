# Run ci-76c8eea

Run ci-76c8eea characterised DFFHQNx1_ASAP7_75t_R fresh at tt with ngspice and the kit's BSIM-CMG cards, wrote the Liberty file and ran `signoff run signoff/wearsheet.toml` on it. Every figure below comes from run ci-76c8eea.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 28 ngspice jobs, 19.1 core-minutes from the runner's job times (budget 16), 0 failed entries |
| signoff | PASS |
| CI wall time | 12.3 minutes on 2 cores, from the start of `.ci/run` to this report |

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
| tt | 4.08% | 10% |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 1 |
| 2 to 5 | 138 |
| 5 to 10 | 52 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 58.37 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 58.35 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 19.86 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 19.91 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 76.44 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 77.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 23.1 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 23.31 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.59 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.37 ps |

## Setup and hold

| Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| D | setup_rising | rise | -12.0 | 41.7 |
| D | setup_rising | fall | -47.2 | 41.9 |
| D | hold_rising | rise | -27.7 | 15.8 |
| D | hold_rising | fall | -10.8 | 55.4 |

Setup and hold are compared only roughly by signoff. One entry of each is held to a 0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.

## Not run

Ageing, the other cells and corners, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
