# Release run release-DFFHQNx3_ASAP7_75t_R-a0bb12a

Run release-DFFHQNx3_ASAP7_75t_R-a0bb12a characterised DFFHQNx3_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DFFHQNx3_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DFFHQNx3_ASAP7_75t_R` on them. Every figure below comes from run release-DFFHQNx3_ASAP7_75t_R-a0bb12a.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at tt | 18 ngspice jobs, 5.4 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at ss | 18 ngspice jobs, 4.4 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at ff | 18 ngspice jobs, 5.5 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at tt_0p63 | 18 ngspice jobs, 5.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at tt_0p77 | 18 ngspice jobs, 5.7 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 90 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx3_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.2 | 86 | 4.60 |
| DFFHQNx3_ASAP7_75t_R | tt | setup | 2 | 98 | 533 | 5.44 | 12 | 1.8 | 88 | 2.31 |
| DFFHQNx3_ASAP7_75t_R | tt | hold | 2 | 98 | 527 | 5.38 | 12 | 2.3 | 121 | 2.21 |
| DFFHQNx3_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 82 | 2.46 |
| DFFHQNx3_ASAP7_75t_R | ss | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.1 | 72 | 4.86 |
| DFFHQNx3_ASAP7_75t_R | ss | setup | 2 | 98 | 540 | 5.51 | 12 | 1.5 | 105 | 1.57 |
| DFFHQNx3_ASAP7_75t_R | ss | hold | 2 | 98 | 531 | 5.42 | 12 | 1.8 | 87 | 2.33 |
| DFFHQNx3_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 75 | 2.34 |
| DFFHQNx3_ASAP7_75t_R | ff | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.4 | 95 | 4.79 |
| DFFHQNx3_ASAP7_75t_R | ff | setup | 2 | 98 | 529 | 5.40 | 12 | 2.0 | 147 | 1.52 |
| DFFHQNx3_ASAP7_75t_R | ff | hold | 2 | 98 | 528 | 5.39 | 12 | 2.2 | 104 | 2.35 |
| DFFHQNx3_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 169 | 2.34 |
| DFFHQNx3_ASAP7_75t_R | tt_0p63 | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.2 | 81 | 4.96 |
| DFFHQNx3_ASAP7_75t_R | tt_0p63 | setup | 2 | 98 | 539 | 5.50 | 12 | 1.8 | 120 | 1.69 |
| DFFHQNx3_ASAP7_75t_R | tt_0p63 | hold | 2 | 98 | 534 | 5.45 | 12 | 2.1 | 90 | 2.62 |
| DFFHQNx3_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 149 | 2.02 |
| DFFHQNx3_ASAP7_75t_R | tt_0p77 | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.3 | 89 | 4.76 |
| DFFHQNx3_ASAP7_75t_R | tt_0p77 | setup | 2 | 98 | 532 | 5.43 | 12 | 1.9 | 100 | 2.18 |
| DFFHQNx3_ASAP7_75t_R | tt_0p77 | hold | 2 | 98 | 527 | 5.38 | 12 | 2.5 | 135 | 2.10 |
| DFFHQNx3_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 146 | 2.33 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 10 of 10 |
| liberty | pass | 36 of 36 |
| arcs | pass | 70 of 70 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.29% | 10% |
| ss | 6.47% | 10% |
| ff | 2.87% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 127 |
| 5 to 10 | 67 |
| 10 to 20 | 2 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 29 |
| 5 to 10 | 166 |
| 10 to 20 | 1 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 25 |
| 2 to 5 | 140 |
| 5 to 10 | 30 |
| 10 to 20 | 1 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 75.26 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 75.25 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 33.73 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 33.93 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 170.5 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 171.8 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 107 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 107.2 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 81.45 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 81.47 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 24.49 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 24.4 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 126.5 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 126.9 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 122.7 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 122.9 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 172.7 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 172.4 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 69.91 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 69.75 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 117.7 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 117.7 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 52.12 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 52.65 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 136.4 ps at slew 20 ps (a straight ramp), load 11.52 fF; ngspice 136.3 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 91.44 ps at slew 20 ps (a straight ramp), load 11.52 fF; ngspice 92.01 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 98.91 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 99.12 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 42.94 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 43 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 51.61 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 51.61 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 22.96 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 22.87 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 117.7 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 118.7 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 76.39 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 76.45 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 62.77 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 62.75 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 21.01 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 21 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 71.42 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 71.77 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 50.89 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 51.15 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall | pass | the table gives 250 ps at slew 40 ps (a straight ramp), load 92.16 fF; ngspice 250.2 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall | pass | the table gives 269.2 ps at slew 40 ps (a straight ramp), load 92.16 fF; ngspice 269.9 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall/between | pass | the table gives 224.1 ps at slew 60 ps (a straight ramp), load 69.12 fF; ngspice 225.2 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall/between | pass | the table gives 210.7 ps at slew 60 ps (a straight ramp), load 69.12 fF; ngspice 211 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise | pass | the table gives 169.6 ps at slew 10 ps (a straight ramp), load 46.08 fF; ngspice 169.6 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise | pass | the table gives 181.8 ps at slew 10 ps (a straight ramp), load 46.08 fF; ngspice 183.2 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise/between | pass | the table gives 208.8 ps at slew 15 ps (a straight ramp), load 69.12 fF; ngspice 209.1 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise/between | pass | the table gives 260.4 ps at slew 15 ps (a straight ramp), load 69.12 fF; ngspice 260.6 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall | pass | the table gives 72.06 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 72.02 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall | pass | the table gives 37.14 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 37.12 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall/between | pass | the table gives 163 ps at slew 60 ps (a straight ramp), load 69.12 fF; ngspice 163.9 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall/between | pass | the table gives 167.4 ps at slew 60 ps (a straight ramp), load 69.12 fF; ngspice 167.5 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise | pass | the table gives 66.6 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 66.61 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise | pass | the table gives 35.35 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 35.43 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise/between | pass | the table gives 120.1 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 120.8 ps |
| DFFHQNx3_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise/between | pass | the table gives 109.5 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 109.2 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to QN | cell_rise | 62.6 | 252.5 |
| tt | CLK to QN | rise_transition | 24.3 | 289.7 |
| tt | CLK to QN | cell_fall | 70.0 | 249.3 |
| tt | CLK to QN | fall_transition | 28.5 | 235.5 |
| ss | CLK to QN | cell_rise | 91.8 | 386.5 |
| ss | CLK to QN | rise_transition | 38.2 | 472.3 |
| ss | CLK to QN | cell_fall | 110.3 | 378.8 |
| ss | CLK to QN | fall_transition | 47.9 | 360.7 |
| ff | CLK to QN | cell_rise | 45.3 | 172.4 |
| ff | CLK to QN | rise_transition | 17.0 | 197.4 |
| ff | CLK to QN | cell_fall | 48.2 | 172.3 |
| ff | CLK to QN | fall_transition | 19.2 | 170.0 |
| tt_0p63 | CLK to QN | cell_rise | 75.8 | 308.2 |
| tt_0p63 | CLK to QN | rise_transition | 29.0 | 338.9 |
| tt_0p63 | CLK to QN | cell_fall | 87.2 | 304.3 |
| tt_0p63 | CLK to QN | fall_transition | 34.5 | 269.2 |
| tt_0p77 | CLK to QN | cell_rise | 54.4 | 216.8 |
| tt_0p77 | CLK to QN | rise_transition | 21.3 | 259.2 |
| tt_0p77 | CLK to QN | cell_fall | 59.2 | 213.5 |
| tt_0p77 | CLK to QN | fall_transition | 24.8 | 215.2 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | -10.9 | 41.1 |
| tt | D | any | setup_rising | fall | -46.8 | 42.3 |
| tt | D | any | hold_rising | rise | -26.8 | 16.2 |
| tt | D | any | hold_rising | fall | -9.4 | 56.1 |
| ss | D | any | setup_rising | rise | -15.5 | 60.9 |
| ss | D | any | setup_rising | fall | -62.1 | 47.5 |
| ss | D | any | hold_rising | rise | -40.3 | 24.7 |
| ss | D | any | hold_rising | fall | 3.6 | 78.6 |
| ff | D | any | setup_rising | rise | -4.4 | 25.4 |
| ff | D | any | setup_rising | fall | -31.1 | 33.7 |
| ff | D | any | hold_rising | rise | -15.7 | 7.2 |
| ff | D | any | hold_rising | fall | -8.9 | 37.0 |
| tt_0p63 | D | any | setup_rising | rise | -18.5 | 58.4 |
| tt_0p63 | D | any | setup_rising | fall | -63.0 | 55.3 |
| tt_0p63 | D | any | hold_rising | rise | -40.1 | 25.7 |
| tt_0p63 | D | any | hold_rising | fall | -16.5 | 74.7 |
| tt_0p77 | D | any | setup_rising | rise | -6.2 | 30.6 |
| tt_0p77 | D | any | setup_rising | fall | -35.9 | 34.7 |
| tt_0p77 | D | any | hold_rising | rise | -19.0 | 10.1 |
| tt_0p77 | D | any | hold_rising | fall | -3.2 | 43.7 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check specify` held its specify values and the include of every library of the run to their libraries' entries at the stated point before signoff's `logic` and `liberty` checks read it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
