# suksize

suksize turns a continuous-time delta-sigma loop description into a sized, drawn and checked circuit on SKY130. It sweeps gm/ID tables in ngspice, sizes the transistors from them, writes xschem schematics and ngspice testbenches, draws the layout in Magic with the PDK's device generators, and hands the result to `signoff`.

The first block is a third-order CIFF modulator at 64 MHz for a low-IF GNSS receiver. Today the flow synthesises its loop (NTF, impulse-invariant loop filter and excess-loop-delay compensation), runs it in an exact time-domain model for the clock-jitter check, the state scaling and the trim study, and builds its cells from tables to signed-off layouts: the fully differential class-AB op-amps, the clocked comparator and the three active-RC integrators with their trim banks, each drawn around its own op-amp. The rest of the modulator and its bandgap reference are open, and `signoff/pending` lists every part and row that is not built or not met yet.

## Set-up on a fresh machine

```
make          # tables, op-amp sizing, schematic, benches, layout and sign-off of designs/ctdsm.tcl
make test     # builds the same views and runs every test
```

Both need ngspice 45, xschem, Magic 8.3, tcllib and `$PDK_ROOT` with `sky130A`. The reference tests need Python 3 with numpy, scipy and pytest. `.ci/run` installs tcllib where it is missing, installs numpy, scipy and pytest into a virtual environment in `build/venv`, which `make test` then finds first on the path, runs `make test`, signs off `ctdsm` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the PDK's DRC and LVS, extracts parasitics and re-simulates the testbenches on the extracted netlists at every corner of `signoff/ctdsm.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is not a sign-off.

The specification's limits are copies of the locked files (`signoff/*.limits.toml`) and are never edited. The project's own cells, benches and rows are in `signoff/ctdsm.parts.toml`, and their rows are derived in `doc/ota.md`, `doc/comparator.md` and `doc/integrator.md`.

## Flow

| Stage | Command | Writes |
|---|---|---|
| Loop | `bin/suksize loop designs/ctdsm.tcl` | `build/ctdsm/loop.txt` (NTF, H(s), delay-compensated and CIFF coefficients) |
| Jitter check | `bin/suksize jitter designs/ctdsm.tcl` | `build/ctdsm/jitter.txt` (model against the time-domain loop) |
| Scaling | `bin/suksize scale designs/ctdsm.tcl` | `build/ctdsm/scale.txt` (scaled coefficients) |
| Trim study | `bin/suksize trim designs/ctdsm.tcl` | `build/ctdsm/trim_study.md` |
| Tables | `bin/suksize tables` | `build/tables/<device>_<corner>_<temp>.csv` |
| Size | `bin/suksize size designs/ctdsm.tcl [CELL]` | `build/ctdsm/CELL/sizes.tcl`, `sizing.md` |
| Schematic | `bin/suksize schematic designs/ctdsm.tcl [CELL]` | `build/ctdsm/CELL/CELL.sch`, `CELL.spice` |
| Benches | `bin/suksize benches designs/ctdsm.tcl` | `build/ctdsm/benches/*.sp` |
| Layout | `bin/suksize layout designs/ctdsm.tcl [CELL]` | `build/ctdsm/CELL/CELL.mag`, `CELL.gds` |
| Extraction | `bin/suksize extract designs/ctdsm.tcl [CELL]` | `build/ctdsm/CELL/CELL_merged.spice` |
| Guard rings | `bin/suksize guard designs/ctdsm.tcl [CELL]` | `build/ctdsm/CELL/guard_rings.txt` (the rule in `rules/guard_rings.tcl` on each cell) |
| Cost benchmark | `make cost` (not part of `make test`) | `build/ctdsm/cost/cost.md`, the transient cost of three integrators on each netlist of the op-amp (`doc/cost_benchmark.md`) |
| Sign-off | `signoff run signoff/ctdsm.toml` | `build/signoff/ctdsm/report.json`, `spec/table.md` |

Every stage reads what the one before wrote, so any stage can be rerun alone. The stages that work on cells take every cell that the design names (`ota`, `ota2`, `ota3`, `comparator`, `int1`, `int2`, `int3`), or the one given as CELL. An integrator is netlisted and drawn around its op-amp, so its op-amp's netlist and layout must exist first. `make views` copies the generated schematics to `schematics/`, the generated check of the Persian paper to `doc/persian_check.md`, the op-amp candidates from the tables to `doc/ota_candidates.md` and the trim study to `doc/trim_study.md`. All of them are committed and compared with a fresh build by `signoff`.

Each cell type is one file under `lib/suksize/cells/`, named after its sections in the design file (`ota`, `comparator`, `integrator`), and a design may name several cells of one type. The integrator file sets each instance's ports and devices from its section, because only the first integrator has the DAC and test pairs and only the second the resonator. A file holds the cell's ports, devices, matched pairs, sizing rules, floorplan with its guard rings and wiring hints, and benches. The stages (tables, sizing, schematic writer, layout engine, bench writer, extraction, guard-ring rule) serve every cell, and a cell file that lacks a section, or whose floorplan names a device the cell lacks or leaves one out, is refused when the package loads it.

Each cell is signed off on its merged extraction, which Magic writes from the flattened layout with every wiring capacitance and with the parallel fingers of a device merged into one line (`ext2spice merge conservative`, which merges only fingers of equal width). Each merged device carries `mult` equal to its `m`, because the PDK's models divide the mismatch by `mult`. `signoff` checks that this netlist matches the schematic and holds at least half of the capacitance of its own extraction.

The guard-ring rule checks that the p-tap ring tied to VSS closes around every device of a cell and that an n-tap ring tied to VDD closes around the devices of each n-well, with contacts all along (`doc/guard_rings.md`). `make test` runs it on every cell.

`bin/suksize sim` runs the time-domain loop on its own and writes a bitstream, `bin/suksize spectrum` gives its SNDR, SFDR and offset, and `bin/suksize msa` runs the behavioural amplitude ladder. `doc/time_domain.md` describes the model and its figures.

The loop stage also reads a loop given as NTF zeros and poles, as NTF factors or as an integrator chain's H(s). `doc/loop.md` describes the method and the design's loop.

## Repository

| Path | Contents |
|---|---|
| `bin/suksize` | command-line entry |
| `lib/suksize/` | Tcl package, one file per stage |
| `lib/suksize/cells/` | one file per cell type: `ota.tcl`, `comparator.tcl`, `integrator.tcl` |
| `designs/` | loop and block descriptions |
| `signoff/` | sign-off configurations, locked limits, `pending` |
| `rules/` | guard-ring rule, Magic Tcl |
| `schematics/` | generated schematics, committed |
| `tests/` | tcltest files, `reference/` (pytest), `cases/`, `fixtures/`, `faults/`, `misses.txt` (test cases that failed when written; `tests/all.tcl` runs and reports them without failing) |
| `doc/` | design notes and `design_review.rst` |
