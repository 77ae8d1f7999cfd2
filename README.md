# fumsizer

fumsizer sizes a dual-input switched-capacitor harvester, with a solar port and a piezo port, from the slow-switching-limit equations of the pseudo-static model, writes its views, and proves its own numbers with ngspice on SKY130. Its proof block, `harvester`, is drawn in Magic, checked for DRC and LVS, extracted and simulated again at every corner and mismatch sample of the locked specification.

## 1 Set-up

A machine of the project's kind carries the EDA tools (xschem, Magic, Netgen, KLayout, ngspice) and the SKY130 PDK under `$PDK_ROOT`. Two commands set up a fresh clone and run it. The first runs the main job, the sizing of the proof block, which writes its report to `build/size/`. The second runs the tests, and is the command that `.ci/run` calls.

| Purpose | Command |
|---|---|
| Main job | `python3 -m pip install -e ".[test]" && make size` |
| Tests | `python3 -m pip install -e ".[test]" && make test` |

`make test` runs pytest, builds every view from source with `make views`, and runs `make signoff`, the sign-off of what is built. `make crossings` runs the shortest bench of each cell once at the crossing conditions of `signoff/crossings.toml`, outside CI. `make clock` writes the parameter files of ring_osc and phase_gen from the committed clock tables, and `make calibrate-clock` remakes those tables from ngspice.

## 2 Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. `make signoff` runs `signoff run signoff/harvester.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of rows, cells, views and faults that are not yet built or met.

The locked specification is `signoff/harvester.limits.toml`, an unchanged copy of the locked file of the project. It is copied with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares the copy with the lock.

## 3 The sizing tool

The tool reads a topology description, such as `topologies/solar_piezo.toml` for the proof block, whose format `doc/topology.rst` gives. The commands built so far are listed below.

| Command | Does |
|---|---|
| `fumsizer multipliers TOPOLOGY` | Charge multipliers of every configuration of each pump, with the sum of their squares against the ratio |
| `fumsizer model TOPOLOGY --cap 100p --freq 1meg` | Optimal pair of the published model, R_CP, R_IN, V_OUT, P_OUT and efficiencies at a pair, and the output power over every ratio pair, with pairs whose pump pulls its stack down marked |
| `fumsizer size TOPOLOGY -o DIR` | Capacitors, switches, frequency, optimal and design pairs, the quiescent budget and the predicted rows at each corner, written to DIR as sizing.json, report.md and two plots |
| `fumsizer transient TOPOLOGY --sizing DIR -o RUNS` | The sized converter at a pair in ngspice, from ideal switches, capacitors, plates, sources and load, with the full model's figures beside the transient's |
| `fumsizer calibrate --corners FILE -o TABLE` | Device tables of switch resistance, gate capacitance and leakage per micrometre, from ngspice at each corner |
| `fumsizer phases FILE --vdd 1.8` | Non-overlap of a two-phase clock from the waveforms that the phases testbench writes |
| `fumsizer phases-start FILE --vdd 1.95` | Non-overlap from EN rising, while the clock starts, from the waveforms that the phases_start testbench writes |
| `fumsizer calibrate-clock --corners FILE -o TABLE --phase-table TABLE` | Clock tables: every ring oscillator and phase generator candidate in ngspice at each corner |
| `fumsizer clock -o DIR` | Sizes of the ring oscillator and the phase generator from the clock tables, with both parameter files and a report of the predicted frequency of every code at every corner |
| `fumsizer osc sweep DIR --vdd 1.8` | Frequency of every code, range, step and switched capacitance from the records that the osc testbench writes; `osc start` judges the start from zero |

`fumsizer size` reads the specification that the topology names with its key `specification`, relative to the topology file, unless `--limits` gives another, so it runs from any folder. Its report names the specification and the device tables that it read. It writes DIR only if DIR is new, empty, or holds the unchanged results of an earlier sizing, which it replaces. Capacitances from 1 pF to 10 nF and frequencies from 1 kHz to 100 MHz are accepted, and as in SPICE `1M` is one millihertz, while `1meg` is one megahertz. `fumsizer transient` takes C, f, chain order and design pair from the sizing in DIR, or `--cap`, `--freq` and `--pair` for any other point, sizes the switches of that point and runs the converter and its held output at f and f/2, one thread and a fixed count of cycles each.

A description or option that can't be used stops the command with the file, the key and the reason, and nothing is written.

## 4 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `fumsizer/` | The Python package; `fumsizer/measure/` holds the measurements that benches call |
| `topologies/` | Topology descriptions |
| `cells/NAME/` | Each cell's xschem schematic, Magic layout script and device parameter file |
| `magic/` | Painting procedures shared by the layout scripts |
| `benches/` | ngspice testbench decks that signoff runs on the extracted netlists |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review table and measured cost |

Built files go to `build/` and are never committed.
