# Pleqo

Pleqo generates PWM-driven analog multiply-accumulate columns for the IHP SG13G2 process at 1.2 V. It is a Python library on klayout.db. Each row of a column is a differential pair in sub-threshold with voltage-controlled degeneration, whose drain currents are steered onto the column by a pulse-width-coded input while its tail conducts all the time. The row currents are summed on two nets, subtracted by a folded cascode mirror and integrated on a MIM capacitor, which is then discharged at a constant rate while a counter reads out the result. Every device is an instance of the kit's SG13_dev PCells, and every cell is written together with its SPICE and CDL netlists, so the row count is a parameter of the generator. The first block is column8, a column of eight rows, of which the transconductor cell gm_cell, the bias cell, the dump holder, the subtractor and the reset switch are built so far. The row built first, a doublet of diode-degenerated pairs, is kept as gm_doublet for comparison and is not used by the column.

Every figure in this README and in doc/ is at 27 °C and a supply of 1.2 V: the corners of signoff/column8.limits.toml vary the process and the capacitances only. The count's gain G_m / i_dis follows 1/U_T, because a row's G_m in weak inversion is proportional to its tail current over n U_T while i_dis is mirrored from ibias like the tails, so the gain holds at no other temperature.

## Requirements

| Tool | Version run | Use |
| --- | --- | --- |
| IHP SG13G2 PDK (ihp-sg13g2 under `$PDK_ROOT`) | 0.3.0 (its CHANGELOG's latest entry is dated 2024-10-14) | PCells, layers, design rules, device models, DRC and LVS decks |
| Python with the packages in requirements.txt | 3.11.7, klayout 0.30.12, numpy 2.4.6, pytest 8.4.2, setuptools 80.9.0 | KLayout Python module, numerics, unit tests, packaging |
| ngspice | 45, with KLU | testbenches and the linearization study |
| KLayout | 0.30.8 | the kit's DRC and LVS decks run by the unit tests, which start the `klayout` program |
| Magic and netgen | 8.3.629 and 1.5.321 | extraction and LVS within sign-off |
| signoff | 1.6c | sign-off of every built view against the locked limits |

`PDK_ROOT` names the folder that holds ihp-sg13g2 (for example `export PDK_ROOT=$HOME/pdk` for a kit in ~/pdk/ihp-sg13g2). A relative `PDK_ROOT` is taken from the folder in which the command starts. The kit's ngspice setup finds its models through `$PDK_ROOT/$PDK`. The library's commands set `PDK=ihp-sg13g2` for the ngspice runs they start, except `python3 -m pleqo.bench`, which passes on the environment that signoff gives it. That command and a deck run by hand with ngspice need `PDK=ihp-sg13g2`, which the Makefile sets.

The Python packages are installed with `python3 -m pip install -r requirements.txt`. `python3 -m pip install -e .` installs Pleqo itself from the repository root, after which `python3 -m pleqo` and the other commands run from any folder. Without it they run only from the repository root. setuptools, which requirements.txt pins, builds the package.

signoff is a required tool. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` exits with status 0 but means that something failed, and everything that failed is listed in signoff/pending. The project's copies of the locked limits are compared with the lock folder only when that folder sits beside the project, as it does in CI (`signoff help project`, section lock). In a clone elsewhere the lock check reports N/A.

## Use

`make` builds every view of what exists into build/ from source. `make reduced` also extracts every cell with `signoff extract` and merges its wire resistors into its nodes (build/reduced, doc/simulation.rst), which are the netlists that signoff simulates. `make check-layout` builds and runs the layout check (doc/layout_check.rst) on every built cell. `make test` builds, extracts, runs the layout check and the unit tests and then runs `signoff run signoff/column8.toml` on the fresh build. `make charge-settings` runs the charge testbench at tt at its own simulator settings and at the tight ones it is held against (doc/simulation.rst). `make proxy` runs two conversions of a proxy of the column with the subtractor's schematic and with its reduced extraction (doc/subtractor.rst). `make reduction` runs the same proxy on every cell's full and reduced extraction at tt, ss_wcs and ff_bcs and fails if a count moves by more than 0.25 (doc/simulation.rst). `make clean` removes build/.

The library is also run directly:

| Command | Result |
| --- | --- |
| `python3 -m pleqo build --out DIR` | DIR/gds/CELL.gds, DIR/spice/CELL.spice and DIR/cdl/CELL.cdl for gm_cell, gm_doublet, bias, dump_holder, subtractor and reset, and the size of each cell |
| `python3 -m pleqo.checks.layout GDS...` | The layout check: each quad's and mirror's centroids and dummies, each device group's guard ring and the space beside wide metal lines, read from the GDS |
| `python3 -m pleqo.study` | The study of the voltage-controlled degeneration: both arrangements, sweeps of L over length pairs at the five process corners, Monte Carlo of offset and gain, the chosen sizes, vc tolerance and the split of gate area, printed as RST tables (4.9 minutes on 2 cores for revision c815324) |
| `python3 -m pleqo.study doublet` | The doublet's study of linearization forms |
| `python3 -m pleqo.sizing` | The row's sizing figures: G_m target, n and effective L from the kit's devices, the G_m equation against simulation, time constants, offset and gain sigma against Monte Carlo, and the bias reference's sigma and a tail's sigma against its set value with their own Monte Carlo |
| `python3 -m pleqo.doublet` | The same figures for gm_doublet |
| `python3 -m pleqo.switching` | The subtractor's switched capacitance and its count error at zero input and ±FS, for the first layout and for this one, and the ±FS span on out at each corner with C_int and the capacitance on out |
| `python3 -m pleqo.proxy [--folder F]` | The proxy conversions that `make proxy` runs, counted and compared |
| `python3 -m pleqo.proxy --reduction [--jobs N] [--folder F]` | The comparison that `make reduction` runs, N ngspice runs at once (6) |
| `python3 -m pleqo.levels [--write]` | The bias levels of the column at rest at each corner from the schematics, against pleqo/levels.toml, from which the testbenches take their nodesets; `--write` rewrites that table |
| `python3 -m pleqo.reduce NETLIST... --out DIR` | Extracted netlists with every wire resistor merged into its nodes (`--threshold OHMS` merges only those below it) |
| `python3 -m pleqo.bench NAME` | One run of a testbench that holds the bias cell, as signoff starts it: benches/NAME.sp with the nodesets of its corner, then its post step |
| `python3 -m pleqo.measure NAME FILE` | The post step of a testbench on the data it wrote |
| `python3 -m pleqo.settings FOLDER` | The charge testbench of a signoff run folder rerun at gear, chgtol = 1e-18 and a 100 ns step, every window's charge within 0.05 count |

--out is required. The views are drawn and written into a hidden folder inside DIR, on DIR's own file system, and moved into place only when every one of them is written, so DIR holds either all new views or the old ones. Other files in DIR are left alone, and builds into different folders can run at the same time, also where they share a parent folder that does not exist yet. Every command checks its arguments, and the kit and ngspice where it needs them, before it draws or simulates anything, and a failure ends with one line that names the cause and a non-zero exit status.

The printed size is the bounding box of everything drawn, as signoff measures it, and is also the cell's outline, and the count is that of the transistors, dummies included and tap rings left out. The outline starts at the origin and spans whole steps of the 0.1 um placement grid, where a prBoundary box over the outline rounds it up, and tests/test_primitives.py holds every built cell to it. In a row cell the outline lies 0.15 um outside the ptap ring, and pSD fills that halo, so rows placed edge to edge keep their rings 0.3 um apart (Act.b) and share the pSD. tests/test_gm_cell.py runs the kit's KLayout DRC (tables activ, cont, metal1, metaln, psd, nwell and nbulay) on four gm_cells placed edge to edge, and on the same four with their halos overlapped, which must break M1.b. The same test holds the four placed edge to edge to the layout check's space beside wide lines (doc/layout_check.rst).

The SPICE netlist is the one simulated and compared by signoff's LVS, with ptap1 and ntap1 written as wires. The CDL netlist is for the kit's KLayout LVS deck, which extracts every ptap1 and ntap1 as a device.

## Repository

| Path | Contents |
| --- | --- |
| pleqo/ | The library: kit access, circuits and netlists, row schematics and G_m testbenches, sizing, bias levels and nodesets, the testbench command, the netlist reduction, the settings comparison, the subtractor's switched-node estimate, the column proxy, the doublet, drawing helpers, the routing channel, the linearization study |
| pleqo/measure/ | The post step of each testbench, one module per testbench |
| pleqo/primitives/ | Common-centroid quad, cascode mirror, device stacks, device islands in a guard ring, switch rows, guard rings |
| pleqo/checks/ | The layout check |
| pleqo/cells/ | gm_cell, gm_doublet, the steering island they share, the bias cell, the dump holder, the subtractor, the reset switch and, later, the other cells of the column |
| benches/ | Testbenches run by signoff, and the standalone decks of the long-gate comparison (doc/simulation.rst) |
| tests/ | Unit tests, with hand-written expected netlists and stored results in tests/cases and fault patches in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design documents (transconductor, bias and mirror, dump holder, subtractor, reset switch, layout check), kit access, simulation and the design review table |
| pyproject.toml | Package metadata for `pip install -e .` |
| .ci/run | CI entry point, which installs requirements.txt, runs `make test` and prints signoff/pending |

## CI

CI runs `bash .ci/run` with an empty HOME. The script installs the Python packages into build/ci-venv, runs `make test` with a limit of 60 minutes and prints signoff/pending. Its exit status is that of `make test`, or 1 when signoff/pending is missing.

`make test` first builds every cell and writes its reduced extraction (`make reduced`), so signoff's pex takes the project's netlists and its drc, lvs and pex checks take seconds. The own-row testbenches that hold the bias cell run as commands of the project, `python3 -m pleqo.bench NAME`, which start each operating point from the nodesets of its corner (doc/simulation.rst).

A whole run of `bash .ci/run` on a clean clone of b9231d9, with an empty HOME and limited to 2 cores by `taskset -c 0,1`, took 944 s (15.7 minutes) and ended in SIGNOFF OPEN with every open item on signoff/pending. pytest took 211 s (650 passed, 1 expected failure) and `signoff run` the rest. A run of 3795b8c on every core of an 8-core machine took 7.1 minutes. The checks of the 2-core run:

| Check | Time | Result |
| --- | --- | --- |
| lock | 0 s | not applicable, as the clone has no locked files beside it |
| drc | 33 s | pass, 6 cells |
| lvs | 19 s | pass, 6 cells |
| pex | 19 s | pass, 6 cells |
| spec | 291 s | open, 16 of 22 rows met, the 6 others on signoff/pending |
| faults | 387 s | pass, 5 of 5 caught |

The core-seconds of each testbench, from the first and last file written in each run folder of the same run:

| Testbench | Runs | Core-seconds | Per run | abcc40a, core-seconds |
| --- | --- | --- | --- | --- |
| bias | 45 | 186 | 4.1 s | 265 |
| residue | 5 | 145 | 29.0 s | 140 |
| charge | 5 | 60 | 11.9 s | 78 |
| dump | 5 | 47 | 9.5 s | 84 |
| gm | 5 | 37 | 7.4 s | 41 |
| subtractor | 5 | 25 | 5.0 s | 24 |
| idle | 5 | 19 | 3.9 s | 20 |
| reset | 5 | 5 | 1.1 s | 5 |
| gm_doublet | 5 | 5 | 0.9 s | 8 |
| gm under degeneration_one | 5 | 37 | 7.3 s | 46 |
| dump under hold_double | 5 | 167 | 33.5 s | 375 |
| subtractor under swapped_mirror | 5 | 50 | 9.9 s | 38 |
| residue under residue_wire | 5 | 265 | 53.1 s | (none) |

The own-row testbenches and the own faults took 1048 core-seconds, and the spec and faults checks 678 s (11.3 minutes) on 2 cores, within the 15 minutes that the plan gives them. The simulated netlists leave out the dummies tied off on their source nets (doc/simulation.rst), which took the spec check of a run on every core from 177 s (d67332f) to 68 s (3795b8c). The residue testbench runs five conversions of 848 T_u on the reduced extraction of the bias cell and the subtractor. No run log of the spec check shows a failed stepping. Under the hold_double fault the dump testbench at tt went through failed gmin stepping, which source stepping completed. Alone on one core of an idle machine, the gm testbench took 2.4 s a run and the dump testbench 5.1 s at tt (revision 3795b8c). A run of revision 9f27e97 on 2 cores took 790 s, with 778 core-seconds in the own rows and faults.
