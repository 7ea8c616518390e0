# idelcalc

idelcalc characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell in ngspice and writes
NLDM Liberty for them. Each cell's function and arcs are derived from its transistor netlist, each
arc is swept over the kit's own index grid in one ngspice process, the grid is refined where
bilinear interpolation misses a midpoint, and one Liberty file is written per cell, kit and corner.
The cell files are committed under `lib/` and merged into one library per kit and corner under
`build/lib/`.

## Commands

| Command | What it does |
|---|---|
| `make build` | configures and builds `build/cmake/idelcalc` and the unit tests with CMake |
| `make lib` | builds, characterises the cells of both kits and the extracted sky130 cells, refreshes `lib/` and merges the libraries |
| `make test` | builds and runs the unit tests, including short ngspice runs |

`make lib JOBS=2` sets the number of ngspice runs at once (default: every core this process may
run on, which is also the default of `-j` in `idelcalc characterise` and `idelcalc chains`). Other targets:
`make sample` characterises the CI sample into `build/cells/` without touching `lib/`,
`make merge` merges the committed cell files, `make pending` prints the open items,
`make liberty-read` reads each committed Liberty file alone in OpenSTA and counts its warnings and errors,
`make bench-lib` times every cell of both kits from an empty cache, `make bench-sensitivity` counts
ngspice's timepoints, iterations and seconds over a fixed set of sensitivity decks, `make reports` writes the
per-cell figures from the last signoff runs, `make bench-liberty` times the Liberty read of
the calculator against OpenSTA's, and `make shift-check` compares a threshold shift through each
kit's `delvto` with a gate source (`doc/release2.rst`). It fails when a `delvto` shift lies more than
0.5 % of the shift from its device kind's measured ratio, and when a shift misses the gate source by
more than 2 % on a device that `signoff/pending` does not list; the sky130 pfet_hvt stands there,
7.4 % short.
`make sensitivity` runs every arc of both kits with each transistor's threshold at plus and minus its
sigma, writes each cell's variation tables (`lib/<kit>/<corner>/<cell>.variation.toml`, the independent
sigma of delay and slew, where the slew sigma does not interpolate in the two slowest input-slew
intervals; no mean shift tables, see `signoff/pending`) and the reports `reports/release2_sky130.md` and
`reports/release2_sg13g2.md`, and merges the libraries (Threshold sensitivity checks, section
Sensitivity). `make sensitivity-ci` runs the same decks at the five named points of a fixed arc list
and reads every sigma back from the merged libraries. The variation files are TOML and not Liberty:
`make merge` writes their tables into the timing groups of the merged libraries, which are the ones
that OpenSTA and Yosys read (section Variation files). `make pocv-check` compares OpenSTA's POCV
sigma with the calculator's on one chain per kit (section OpenSTA POCV check).

`make mapping` maps a 4-bit adder and a 4-to-1 mux (`synth/`) onto each merged library with Yosys
`abc -liberty`, checks with `stat -liberty` that only library cells remain, and links the result in
OpenSTA. ABC's default `&nf` mapper crashes on the sky130 library, which has no buffer, so the
script takes ABC's classic `map`. All three libraries map both designs.

`make device-sigma` evaluates each kit's own threshold-mismatch expression at every device size of
the characterised cells, fits one area-law coefficient per kit and device kind, compares the sigma
used at each size with a 300-device ngspice sample of the kit's mismatch models and writes
`reports/device_sigma.md` (Threshold sensitivity checks, section Device sigma). It also reports,
without judging them, 1,200-device samples of each size at the check's seed and at a second seed.
`make device-sigma-ci` runs the same check on the devices of the CI sample cells and exits 1 when a
size lies more than 15 % from its sampled spread.

The variation tables carry the threshold variation alone. sky130's mismatch model draws only the
threshold of each device, while sg13g2's also draws its width, length and mobility factor (`factuo`).
`make full-mismatch` runs a 100-sample Monte Carlo of sg13g2's full mismatch model on three arcs and
writes it beside the written sigma into `reports/full_mismatch_sg13g2.md`, which the sg13g2 report
includes: on buf_8 A rise at the middle of the grid the full model gives 1.99 times the written sigma
(Threshold sensitivity checks, section Scope of the tables).

`idelcalc delay LIB CHAIN` times a chain case (`tests/cases/chains/`) through a merged library and
prints every stage's arc, sense, input slew, load, delay and output slew with the path delay, for
both input edges (`doc/calculator.rst`). The slew leaving a stage is the chosen group's own;
`--slews opensta` carries OpenSTA 3.1's largest slew over every arc into the pin instead. `make
chains` runs every chain case at transistor level in ngspice and writes `reports/chains.md`
(`doc/chains.rst`): 49 of 50 case edges lie within 10 % of the ngspice path delay, and
`sky130_mux_data_slow` with a rising input misses by 14.23 %, a limit of a single slew and a single
pin capacitance that the report explains.

## Examples

Each command below was run after `make build` in the checkout, and its expected line follows it.
The characterisation took all 11 decks from the simulation cache (1.9 s); from an empty cache the
same command took 21 s of wall time at `-j 2` (3,910 transients, 34 s of ngspice time). Progress lines go to standard error, one per
finished deck with the cell, the round, the decks and transients done and left, and the time left
in the round.

```
$ build/cmake/idelcalc characterise --kit kits/sky130.toml --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_1 --out build/example -j 2
sky130_fd_sc_hd__inv_1: 1 arcs, 21 index values added, written to build/example/sky130_fd_sc_hd__inv_1.lib

$ build/cmake/idelcalc merge --out build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib lib/sky130/tt_025C_1v80/*.lib lib/sky130/tt_025C_1v80/*.variation.toml
merged 8 cells into build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib, with the variation tables of 7

$ build/cmake/idelcalc delay build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib tests/cases/chains/sky130_gates.chain
path delay 1338.5498 ps
```

The delay command prints the path delay for the rising input first and 1678.1163 ps for the falling
input after it. Because every cell of the chain carries variation tables, each stage also shows its
mean and independent sigma, and the path gets a line of its own (`path mean 1338.5498 ps (the delay;
no mean shift tables), sigma 22.4507 ps` for the rising input). That path sigma is the root-sum-square of
the stage sigmas. It leaves out the variation that reaches a stage through its input edge, so it is
lower than the sigma of a Monte Carlo of the whole path. Its stage table marks every lookup off a table's grid and every negative stage
delay, and a line after the table counts them. `idelcalc characterise` exits 1 when a cell fails and names every failed cell in
its last lines. A failed cell leaves its Liberty file and summary of an earlier run in place and
writes the reason to `CELL.failed` beside them.

## Results

All three libraries carry every listed cell and end `SIGNOFF PASS`. The per-cell kit median,
worst table error against fresh ngspice and refined index values are in
`reports/release1_sky130.md` and `reports/release1_sg13g2.md`. The distribution of the error against
the kit's tables is in `reports/histograms_sky130.md` (plain and extracted) and
`reports/histograms_sg13g2.md`, each with an SVG plot of the same counts beside it and each naming
the run that made it.

| Configuration | Cells | Kit median error | Bound |
|---|---|---|---|
| `sky130_hd` | 8 | 15.27 % | 25 % |
| `sg13g2` | 8 | 4.08 % | 25 % |
| `sky130_hd_extracted` | 8 | 6.95 % | 10 % |

The figures are from signoff 1.6c runs of 2026-12-20 on the committed libraries of commit f54376c,
written at the 50 ps step (`doc/characterisation.rst`), each ending `SIGNOFF PASS`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 with the kit's `sky130A.magicrc` | C-only extraction of sky130 cells (`extract/`) |
| `signoff` | the project's sign-off: `signoff run signoff/NAME.toml` for `sky130_hd`, `sky130_hd_extracted` and `sg13g2` |
| OpenSTA and Yosys | read the written libraries (through `signoff`) |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that what
failed stands on `signoff/pending`, which lists every part not built yet.

The build uses CMake, a C++17 compiler, flex, bison, GoogleTest, Eigen, OpenSSL (SHA-256), zlib
(gzipped Liberty files) and, from Debian, toml++, nlohmann-json and CLI11. `.ci/run` installs them
with apt-get. Every named package is served by Debian 13.

## Layout

| Folder | Contents |
|---|---|
| `src/liberty/` | flex lexer, bison grammar, the library model with its tables and lookup, writer |
| `src/units/` | the one parser of times, capacitances and voltages |
| `src/kits/` | kit descriptions with their corners, supplies and index grids, the model files' parameters and expressions, mismatch subckts and their draws |
| `src/spice/` | kit netlist import, pin classes, deck text and templates, ngspice runner and cache, measure reader |
| `src/timing/` | arc choice, chain propagation, OpenSTA scripts, runs, report reader and comparison |
| `src/chains/` | transistor-level chain decks and their comparison with the calculator |
| `src/characterise/` | truth table and arcs, sweep and refinement, pin capacitance, Liberty cells, pending list |
| `src/variation/` | threshold shift, gate sources, device sigma, sensitivity decks and their combination, variation files |
| `src/cli/` | the `idelcalc` command |
| `decks/` | ngspice deck templates |
| `kits/` | kit descriptions |
| `extract/` | Magic extraction of sky130 cells |
| `sta/` | OpenSTA Tcl |
| `synth/` | mapping designs, Yosys script and mapping check |
| `lib/` | committed cell files per kit and corner: the NLDM Liberty file and the TOML variation file of each cell |
| `signoff/` | signoff configurations, their locked limits and the pending list |
| `tests/` | unit tests, `cases/`, `faults/` |
| `doc/` | reference manual: characterisation, library model, calculator, chains, release 2 checks, design review |

The simulation cache (`build/cache/`) is keyed by the SHA-256 of the whole deck text, which holds
digests of every model file, osdi binary and ngspice's `spinit`. Entries are written to a temporary
name and renamed into place.
