# Pleqo

Pleqo generates PWM-driven analog multiply-accumulate columns for the IHP SG13G2 process at 1.2 V. It is a Python library on klayout.db. Each row of a column is a differential pair in sub-threshold with voltage-controlled degeneration, whose drain currents are steered onto the column by a pulse-width-coded input while its tail conducts all the time. The row currents are summed on two nets, subtracted by a folded cascode mirror and integrated on a MIM capacitor, which is then discharged at a constant rate while a counter reads out the result. Every device is an instance of the kit's SG13_dev PCells, and every cell is written together with its SPICE and CDL netlists, so the row count is a parameter of the generator. The first block is column8, a column of eight rows, of which the transconductor cell gm_cell is built so far. The row built first, a doublet of diode-degenerated pairs, is kept as gm_doublet for comparison and is not used by the column.

## Requirements

| Tool | Use |
| --- | --- |
| IHP SG13G2 PDK (ihp-sg13g2 under `$PDK_ROOT`) | PCells, layers, design rules, device models, DRC and LVS decks |
| Python 3.11 with the packages in requirements.txt | KLayout Python module (klayout), numpy, pytest |
| ngspice | testbenches and the linearization study |
| Magic and netgen | extraction and LVS within sign-off |
| signoff | sign-off of every built view against the locked limits |

The Python packages are installed with `python3 -m pip install -r requirements.txt`. The kit's ngspice setup finds its models through `$PDK_ROOT/$PDK`, so the Makefile sets `PDK=ihp-sg13g2`. Commands that run ngspice outside make need the same setting.

signoff is a required tool. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` exits with status 0 but means that something failed, and everything that failed is listed in signoff/pending.

## Use

`make` builds every view of what exists into build/ from source. `make test` builds, runs the unit tests and then runs `signoff run signoff/column8.toml` on the fresh build. `make clean` removes build/.

The library is also run directly:

| Command | Result |
| --- | --- |
| `python3 -m pleqo build --out build` | build/gds/CELL.gds, build/spice/CELL.spice and build/cdl/CELL.cdl for gm_cell and gm_doublet |
| `python3 -m pleqo.study` | The study of the voltage-controlled degeneration: both arrangements, sweeps of L over length pairs at the five process corners, Monte Carlo of offset and gain, the chosen sizes, vc tolerance and the split of gate area, printed as RST tables |
| `python3 -m pleqo.study doublet` | The doublet's study of linearization forms |
| `python3 -m pleqo.sizing` | The row's sizing figures: G_m target, n and effective L from the kit's devices, the G_m equation against simulation, time constants, offset and gain sigma against Monte Carlo |
| `python3 -m pleqo.doublet` | The same figures for gm_doublet |

The SPICE netlist is the one simulated and compared by signoff's LVS, with ptap1 and ntap1 written as wires. The CDL netlist is for the kit's KLayout LVS deck, which extracts every ptap1 and ntap1 as a device.

## Repository

| Path | Contents |
| --- | --- |
| pleqo/ | The library: kit access, circuits and netlists, row schematics and G_m testbenches, sizing, the doublet, drawing helpers, the linearization study |
| pleqo/primitives/ | Common-centroid quad, device stacks, guard rings |
| pleqo/cells/ | gm_cell, gm_doublet, the steering island they share and, later, the other cells of the column |
| benches/ | Testbenches run by signoff |
| tests/ | Unit tests, with hand-written expected netlists in tests/cases and fault patches in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design documents and the design review table |
| .ci/run | CI entry point, which installs requirements.txt, runs `make test` and prints signoff/pending |

## CI

CI runs `bash .ci/run` with an empty HOME. The script installs the Python packages into build/ci-venv, runs `make test` with a limit of 60 minutes and prints signoff/pending. Its exit status is that of `make test`, or 1 when signoff/pending is missing.

A whole run of `bash .ci/run` on a clean clone of e433a34, with an empty HOME and limited to 2 cores by `taskset -c 0,1`, took 1.5 minutes (87 s) and ended in SIGNOFF OPEN with every open item on signoff/pending. The lock check was not applicable there, because the lock folder was not beside the clone.
