# zinlatch

zinlatch sizes, draws and characterises latch-type sense amplifiers on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). Its first block is `strongarm_sa`, a StrongARM bitline sense amplifier for a small SRAM column placed beside switching sky130_fd_sc_hd logic. The block is delivered as an xschem schematic and symbol, a Magic layout with its GDS and LEF, and a datasheet.

## 1 Use

Two commands cover the project. Both run from the repository root.

| Command | What it does |
|---|---|
| `make` | Writes every view from source: the schematic and symbol from `sizes/strongarm_sa.toml`, the LVS netlist, the testbench decks with their conditions from the spec file `specs/strongarm.toml` (another with `SPEC=FILE`), the GDS and the LEF, and rebuilds the sizer's point into `build/sizes/` |
| `make check` | Builds the views, runs the unit tests and the layout rules (`make check-layout`), and then `signoff run signoff/strongarm.toml` |
| `make check-layout` | Judges the guard ring, the output shields and the symmetry of `p`/`q` and `lp`/`ln` on the built GDS and the netlist of `signoff extract`, one line a rule |

The device and wiring data that the sizer reads, the sizer itself and the schematic study of a sizes file are made by the targets below, outside CI.

| Command | What it does |
|---|---|
| `make tables` | Sweeps single nfet_01v8 and pfet_01v8 devices at every corner of the limits file into gm/ID tables, `build/tables/CORNER.npz` |
| `make tables-accuracy` | Compares each corner's table with ngspice at lengths and gate biases off its grid |
| `make mismatch` | Runs the pair Monte Carlo on the kit's `tt_mm` models and writes the fit, `data/mismatch_sky130.csv` |
| `make wiring` | Sums the wiring capacitance of each net of the cell extracted by the last `signoff run` into `data/wiring_strongarm_sa.csv` |
| `make devices` | Takes the device figures of the sizer's hand equations from the tables into `data/devices_strongarm_sa.csv` |
| `make referral` | Simulates the referral factors, delay, energy and history on the sizer's grid (`specs/strongarm_grid.toml`) into `data/referral_strongarm_sa.csv`, and decomposes the first cut into `data/decomposition_strongarm_sa.csv` |
| `make referral-two-step` | The same on the grid of the two-step tail (`specs/strongarm_grid_two_step.toml`), into `data/referral_two_step_strongarm_sa.csv` |
| `make size` | Runs the sizer (`specs/strongarm_sizer.toml`) with every delay round simulated, and writes its point to `sizes/strongarm_sa.sized.toml` and the rounds before the last to `data/sizer_rounds_strongarm_sa.toml`, from which CI rebuilds the point with only the last round simulated. Its area is the drawn outline, and its delay goal and sigma prediction carry the gap and ratio between the extracted block and its schematic that the sizer file's `[extraction]` records |
| `make size-two-step` | Sizes the two-step tail (`specs/strongarm_sizer_two_step.toml`) into `sizes/strongarm_sa.attempt2_two_step.toml` |
| `make size-area` | Sizes the single tail with the area goal at 110 um2 into `sizes/strongarm_sa.area_110.toml`, to show what the offset goal costs in area |
| `make feasibility SIZES=FILE [GRID=FILE] [WIRING=FILE]` | Runs the schematic of a sizes file with the wiring table (and a grid's stand-ins for undrawn nets) at the five corners, 40 samples on signoff's seeds and 40 on seeds 101 to 140, the referral factors at tt, ss_cold and ff_hot, and the energy split at ff_hot, into `build/feasibility/` |
| `make gds SIZES=FILE` | Draws the GDS and LEF of another sizes file into `build/`; the script refuses a width off the 5 nm grid, a finger under the kit's 0.42 x 0.15 um, a finger count other than two in the input pair and one elsewhere, and the two-step tail and input isolation, which it does not draw yet |
| `make split SIZES=FILE [GRID=FILE]` | Splits the decision bench's energy at ff_hot and 5 mV by where the charge goes, from one run with probes on the device groups |
| `make symmetry-sensitivity` | Simulates the trip point of the extracted cell at tt with 100 aF added to each of `p`, `q`, `lp` and `ln`, into `data/symmetry_sensitivity_strongarm_sa.csv`, which the symmetry rule reads |
| `make symmetry-predict` | Compares the systematic offset that the capacitance differences predict with the offset row's mean at tt from the last `signoff run` |
| `make offset-trace [EXTRACTED=FILE] [JOBS=N]` | Runs the offset bench at ff_hot on signoff's 40 seeds and nominal devices, with the pair factors, on the extraction as it is, in the schematic's device order, with its resistors shorted (1 mOhm), with its coupling capacitors split to vss and with both, and on the schematic with the wiring table, into `build/offset_trace/`. It first checks three seeds and the nominal run at tt against the run folders of `signoff sim signoff/strongarm.toml offset --corner tt` |
| `python3 -m zinlatch.outline SIZES` | Prints the outline that `layout/strongarm_sa.tcl` draws for a sizes file, from the same arithmetic as the script; the sizer's area is this outline before its round-up to the 10 nm grid |
| `python3 -m zinlatch.offset_study compare\|conditioning` | Compares the trip points and transients of two offset bench forms on the run folders of two `signoff sim` runs, or reruns such folders with one and with two conditioning periods at 0.01 mV |

The testbenches hold no operating condition of their own. `make benches` writes the load, common mode, enable timing and decision levels of the spec file into `build/benches/conditions.spice`, which every bench includes, checks that each bench drives its enable through the spec file's driver, and refuses a spec file whose timing the benches cannot honour (`doc/benches.rst`).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which CI prints after each run.

Every figure of `signoff run` is simulated on Magic's extraction with nominal wiring resistance and capacitance, and the wiring table of the schematic runs holds capacitance from such an extraction. The res and cap settings of the corners select only the kit's models of resistors and capacitors (and of a few bipolar and high-voltage devices), which the block does not contain, so no figure covers a wiring RC corner.

## 2 Tools

The project needs the following tools on the PATH, and the SKY130A process kit under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, and the planted faults |
| xschem | Schematic, symbol and testbench netlists |
| Magic | Layout generation, GDS and LEF |
| ngspice | Every simulation |
| Python 3.11 with numpy, scipy and pytest | The tool, the bench post-processing and the unit tests |

xschem needs the folder `$HOME/.xschem` to exist. `.ci/run` installs the Python packages, makes that folder and calls `make check`.

## 3 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `zinlatch/` | The Python package: spec file, device tables, mismatch fit, noise model, sizes and topology, schematic writer, wiring table, sizer and its grid runs, schematic runs, bench post-processing, energy split |
| `specs/` | The spec file of the block, which names the locked limits file and holds the operating conditions, the sizer's goals and grids, and the two-step study's wiring stand-ins |
| `sizes/` | Device sizes of the block: the drawn point (`strongarm_sa.toml`, the sizer's point, which `sizes/strongarm_sa.sized.toml` holds with its predictions), the first cut, the attempts of the feasibility page and the bases of the sizer's grids |
| `data/` | Small generated tables, each with a header naming its generator |
| `xschem/` | Schematic and symbol (written by `zinlatch.writer`), and the testbenches in `xschem/tb/` |
| `layout/` | The Magic script that draws the cell from a sizes file, from the kit's device generators |
| `lef/` | The committed LEF view |
| `signoff/` | Sign-off configuration, the locked specification and the list of open items |
| `tests/` | Unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, sizing notes, the bench conditions and the design review table |

## 4 CI

`.ci/run` must end within 60 minutes on two cores. The CPU minutes of each step are listed below, each step run on its own from a fresh clone of commit 14f2430 with an empty HOME, on six cores while the two-core run below held the other two, and timed with `/usr/bin/time` (user and system). The plan's budget is given beside them.

| Step | Command | CPU minutes | Plan |
|---|---|---|---|
| installs, views, GDS | `pip install`, `make views benches` | 0.02 | 6 |
| unit tests | `make test` | 5.7 | 4 |
| DRC, LVS, extraction, LEF, rebuilt views | `signoff run signoff/strongarm.toml --only drc,lvs,pex,lef,rebuilt` | 0.1 | 4 |
| decision at five corners | `signoff sim signoff/strongarm.toml decision` | 0.3 | 3 |
| sizer rebuild, last round simulated | `make sized` | 2.3 | 2 |
| offset, 120 samples and five nominal runs | `signoff sim signoff/strongarm.toml offset` | 11.1 | 24 |
| output_short and half_width_input | `signoff run signoff/strongarm.toml --only faults` (23.9), less the clean offset run that it repeats | 12.8 | 5 and 16 |
| layout rules | `make check-layout`, after the extraction of the signoff run | 0.005 | - |
| cut_guard_ring | `signoff run signoff/strongarm.toml --only faults` on a copy holding output_short and cut_guard_ring alone (0.13 for both with the clean build) | under 0.1 | - |
| all built steps | | 32.5 | 114 for every step |

The layout generator's tests (`tests/test_layout.py`) take 0.4 of the unit tests' 5.7 CPU minutes; the unit tests took 4.3 CPU minutes on an idle machine at commit 146924e. The whole `.ci/run` of commit 14f2430 took 10 min 1 s wall and 28.4 CPU minutes on eight cores, and pinned to two cores with `taskset -c 0,1` 27 min 13 s wall and 31.2 CPU minutes. The layout rules and cut_guard_ring were timed at commit 2882839, the layout rules on the extraction of `signoff extract`. The whole `.ci/run` of commit 2882839, pinned to two cores with `taskset -c 0,1` from a fresh clone with an empty HOME, took 20 min 23 s wall and 25.5 CPU minutes (706 unit tests passed and 6 expected failures, in 4 min 3 s; SIGNOFF OPEN with spec and faults open, exit status 0). The whole `.ci/run` of commit 60a1084, from a fresh clone with an empty HOME and timed with `/usr/bin/time`, took 16 min 35 s wall and 36.2 CPU minutes on eight cores, and pinned to two cores with `taskset -c 0,1` 29 min 5 s wall and 36.1 CPU minutes (754 unit tests passed and 7 expected failures, in 6 min 42 s on two cores; SIGNOFF OPEN with spec and faults open, exit status 0). The tests of the bench conditions (`tests/test_conditions.py` and `tests/test_bench_conditions.py`) add 0.6 CPU minutes: run side by side on two cores each, the unit tests of commit 6b4b138, before them, took 6.4 CPU minutes and those of commit 60a1084 7.0. The benches themselves cost the same with the include: run the same way, `signoff sim signoff/strongarm.toml offset` took 681.6 CPU seconds at 6b4b138 and 686.3 at 60a1084, and `make all` 118.1 and 115.0. The unit tests of 6b4b138 are those of 2882839, so most of the unit tests' rise from the 4 min 3 s of the 2882839 run is the machine's: the same tests took 2 min 15 s longer beside the runs of 60a1084. The noise, aggressor, kickback and latch_imbalance steps of the plan are not built yet.
