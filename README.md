# jerboa-cells

jerboa-cells is a library of SKY130 analog layout primitives drawn with klayout.db, each with a matching Hdl21 netlist generator, and the blocks built from them. The primitives are MOS rows, a common-centroid differential pair, cascoded current mirrors, guard rings, a unit-cap array of `cap_mim_m3_1` and a `res_xhigh_po` array, both with a common-centroid pattern that the generator computes. The first block is a grounded synthetic inductor (an OTA-C gyrator, L = C/(gm1·gm2)). Its transconductor `ota`, its bias cell `bias` and its passive cells (`cap_c`, `res_rd`, `res_rz`, `res_divider`) are laid out; the whole block `gyrator` exists as a schematic and is signed off on it.

## Commands

| command | what it does |
|---|---|
| `make` | builds every netlist and layout and runs the gyrator sign-off |
| `make test` | runs the tests, the own layout checks and the primitives and gyrator sign-offs |
| `make check-layout` | runs the own layout checks on every laid-out cell (pair and array centroids, guard rings) |

`make` creates two virtual environments on first use: `.venv` (klayout, numpy, pytest) for the layouts, sizing and tests, and `.venv-hdl21` (hdl21 7.0.0, sky130-hdl21 7.0.0) for the netlist generators. Both are built with the first of `python3`, `python3.12` and `python3.11` on PATH whose version both hdl21 7.0.0 and numpy 2.4.6 accept, 3.11 or 3.12 (`tools/python.sh`). Other targets: `make netlists`, `make layouts`, `make primitives`, `make sizing`, `make check-layout`, `make decks`, which writes the gyrator decks from `benches/gyrator_decks.py`, and `make commit-netlists`, which copies the built netlists of the block cells and the gyrator's passive cells into `netlists/` for a commit. `make sizing` also writes `doc/sizing_report.txt`. The wall and CPU time of each stage of `.ci/run`, on 8 cores and on 2, are recorded in `doc/runtime.rst`.

## Required tools

The project needs ngspice, Magic, Netgen and KLayout on the PATH, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a sign-off whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `jerboa/` | design rules (`tech.py`), the array specifications and their centroid patterns (`arrays.py`), klayout.db primitives (`layout/`), Hdl21 generators (`hdl/`), own layout checks (`checks/`) |
| `blocks/gyrator/` | device tables, sizing, netlist and layout generators of the gyrator cells (`passive_layout.py` draws the passive cells) |
| `netlists/` | committed copies of the generated block netlists, compared with fresh ones by the sign-off |
| `benches/` | ngspice decks of the specification; `zin.sp`, `zin_tc.sp`, `dcpoint.sp` and the decks of `load` (`load_*.sp`) and `modes` (`modes_*.sp`) are written by `gyrator_decks.py`, and `zin_source.sp` by `crossing_decks.py`; `load_bench.py` and `modes_bench.py` are the commands of those two benches, which run one block per ngspice run through `subruns.py`; `openpin_bench.py` runs the open pin on the sign-off's extracted `ota` and `bias`, and `openpin_grid.py` writes `signoff/openpin_grid.toml` and tables the bench over its grid |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings.toml` adds the crossing corners and `openpin_grid.toml` every process at each passive level; both are run only through `signoff sim`, never by `make` |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | interpreter choice for the virtual environments, the row-by-row comparison of two sign-offs and the CPU time by stage from process accounting |
| `doc/` | the gyrator note and datasheet, the arrays note, sizing report, the design review table, the crossings note and the runtime record |

All netlists are written by Hdl21. No plain SPICE template is used for a cell.
