# wearsheet

wearsheet characterises the ASAP7 sequential cells (R flavour) in ngspice with the kit's BSIM-CMG cards and writes their timing as Liberty. It is built to give you fresh and end-of-life timing, because the kit ships no ageing data. Today it measures fresh tables of DFFHQNx1_ASAP7_75t_R at the typical corner. Ageing, the other cells and corners, and the SDF and Verilog formats are not built yet, and each stands in `signoff/pending` with its reason.

On a fresh machine you need two commands.

| Command | What it does |
| --- | --- |
| `make datasheet` | installs the Python package into `.venv`, characterises the built-in default (DFFHQNx1_ASAP7_75t_R fresh at tt), writes `build/lib/asap7_seq_R_tt.lib`, runs signoff on it and writes a report and a histogram under `build/` |
| `make test` | runs the unit tests, the CI flow, the transient budget and the comparison with the committed sample, the second simulations of `tests/flow`, prints the pending list, runs `signoff run signoff/wearsheet.toml` and writes `reports/RUN.md` |

CI calls `.ci/run`, which checks the tools, installs and runs `make test`.

## Tools you need

| Tool | Use |
| --- | --- |
| Python 3.11 with venv | the `wearsheet` package and its tests |
| ngspice 45 with OSDI | every simulation |
| OpenSTA (`sta`) and Yosys | read the written Liberty in tests and in signoff |
| `signoff` | the project's sign-off |
| `$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7` | the kit's netlists, cards, Liberty header and LEF |

`signoff run signoff/wearsheet.toml` is the project's sign-off. It simulates the written Liberty again in ngspice, compares it with the kit's tables and checks the committed sample in `models/`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands on the pending list, and the work is not signed off.

## How it works

For each cell and corner, `wearsheet characterise` takes the cell's `.subckt` from the kit's `.sp`, rewrites it for ngspice with one gate voltage source a transistor (0 V when fresh), and renders one ngspice deck a job from the templates in `decks/`.

| Deck | Job | Measures |
| --- | --- | --- |
| `delay.sp.j2` | one arc and clock slew | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` at every load and side state |
| `constraint.sp.j2` | one pin, kind and data edge | setup or hold at every clock slew and data slew, by bisection in the control loop |
| `capacitance.sp.j2` | one cell | pin capacitance as charge over swing, the worst of the states tried |

A constraint deck runs the clock slews in order, and each entry's bracket starts from what the deck already knows. The first entry of the first clock slew starts from -200 to +300 ps and the second from its neighbour plus and minus 16 ps. Every later entry starts from a prediction plus and minus 1.9 ps. Along the first clock slew the prediction is the line through the two entries before it. At a later clock slew it is the same entry of the clock slew before, plus the change that the entry before it showed between the two clock slews. The bracket is widened where the prediction misses, and an entry is always the passing end of a bracket of 0.5 ps or less. A job first solves the operating point of its first trial in a separate ngspice run, and every trial starts its own operating point from that solution as `.nodeset`, which spares gmin stepping at each trial.

Delays are measured on the kit's grid and on the midpoint of every interval. A midpoint stays in the table where linear interpolation misses it by more than 2.5% or 1 ps, half of signoff's bound between grid points. The runner runs the jobs in a process pool, one worker a core (`--jobs N` to change it), each in its own folder under `build/runs/RUN/`. `wearsheet liberty` writes the library, and `wearsheet report` writes the report from the run's counts, job times and signoff's figures.

The cell descriptions in `cells/` give the pins, the Liberty function and storage group, the side states and the arcs. The flows in `flows/` list the cells and corners of a run.

## Figures

| Figure | Bound | Judged by |
| --- | --- | --- |
| Median error of delays and slews against the kit at tt | 10% | signoff `reference` and `goals` |
| Delays and slews at and between grid points | 5% or 2 ps | signoff `arcs` |
| One setup and one hold entry against a 0.1 ps sweep | 0.5 ps | `tests/flow` |
| Capacitance of D against small-signal capacitance over the swing | 5% | `tests/flow` |
| Setup and hold entries against the committed sample `models/asap7_seq_R_tt.lib` | 0.5 ps at every entry | `wearsheet check sample` |
| Transients a setup or hold entry of DFFHQNx1 at tt, the mean over the four tables | 6 | `wearsheet check budget`, from the decks' own counters |

The budget is a count of transients and not a time, because the same work took from 12.1 core-minutes in run ci-bb2327a to 19.1 in run ci-76c8eea on this shared machine. Every deck counts its transients, and every job times one fixed yardstick transient at its start. The report gives the count, the core-minutes and the yardstick of each table kind, so that the time of a transient over the yardstick compares between runs.

The report of each CI run under `reports/` gives the figures of that run.
