# zinlatch

zinlatch sizes, draws and characterises latch-type sense amplifiers on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). Its first block is `strongarm_sa`, a StrongARM bitline sense amplifier for a small SRAM column placed beside switching sky130_fd_sc_hd logic. The block is delivered as an xschem schematic and symbol, a Magic layout with its GDS and LEF, and a datasheet.

## 1 Use

Two commands cover the project. Both run from the repository root.

| Command | What it does |
|---|---|
| `make` | Writes every view from source: the schematic and symbol from `sizes/strongarm_sa.toml`, the LVS netlist, the testbench decks, the GDS and the LEF |
| `make check` | Builds the views, runs the unit tests and then `signoff run signoff/strongarm.toml` |

The device data that the sizing steps read is made by three more targets, outside CI.

| Command | What it does |
|---|---|
| `make tables` | Sweeps single nfet_01v8 and pfet_01v8 devices at every corner of the limits file into gm/ID tables, `build/tables/CORNER.npz` |
| `make tables-accuracy` | Compares each corner's table with ngspice at lengths and gate biases off its grid |
| `make mismatch` | Runs the pair Monte Carlo on the kit's `tt_mm` models and writes the fit, `data/mismatch_sky130.csv` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which CI prints after each run.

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
| `zinlatch/` | The Python package: spec file, device tables, mismatch fit, noise model, sizes, schematic writer, bench post-processing |
| `specs/` | The spec file of the block, which names the locked limits file and holds the operating conditions |
| `sizes/` | Device sizes of the block |
| `data/` | Small generated tables, each with a header naming its generator |
| `xschem/` | Schematic and symbol (written by `zinlatch.writer`), and the testbenches in `xschem/tb/` |
| `layout/` | The Magic script that draws the cell |
| `lef/` | The committed LEF view |
| `signoff/` | Sign-off configuration, the locked specification and the list of open items |
| `tests/` | Unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, sizing notes and the design review table |
