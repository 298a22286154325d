# Chaqir

Chaqir sizes the source-injected differential injection-locked ring oscillator (ILRO) of "A Compact and Low Power 5-10 GHz Quadrature Local Oscillator for Cognitive Radio Applications" (IEEE JSSC, 2012) for IHP SG13G2, and builds every netlist and layout of the block from one sizing record, `designs/ilro.toml`. The layouts are drawn with gdstk from the kit's layout rules, and every sizing is judged after extraction over the corners of the specification.

## Set-up and use

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv`, builds every netlist and layout from the record into `build/`, and runs `signoff run signoff/ilro.toml` |
| `make test` | the same environment, the unit tests (pytest), then the same build and `signoff run` |

Both need `PDK_ROOT` to point at a folder holding `ihp-sg13g2`, and the tools below on the PATH. `.ci/run` installs the Debian packages it uses and calls `make test`, which also runs both draws of `chaqir prove`.

The engine's own commands run as `.venv/bin/python -m chaqir COMMAND` once `make` has made the environment:

| command | what it does |
|---|---|
| `build` | netlists and layouts from a sizing record (`--record`, `--out`), and the band code that the tran bench's calibration (`benches/band_code.sp`) chooses for the netlist at each corner of the limits file at the Monte Carlo row's point, which that corner's samples run on (`build/spice/monte_carlo.inc`) |
| `size` | the sizing search, which writes the record (`make size`) and prints a line a generation, or with `--evaluate RECORD` the record again with the figures that the model gives for its sizes. `make` evaluates the committed record into `build/designs/` and signoff holds the two equal. `make sized` runs the search outside CI and fails unless it gives the committed record |
| `tables` | the gm/ID and fT tables of sg13_lv_nmos under `data/gmid/`, one ngspice run a corner and length, at most 6 at once |
| `appendix` | the paper's Appendix A harmonics at 40% and 49% duty, compared with the paper's 25 dB |
| `prove` | 10 ring sizings drawn with a fixed seed over the search's space (`--space wide`: ideal tails, wiring, no band capacitors, stage gains from the threshold to hard limiting), the model's free-running frequency against ngspice at tt; at least 8 must lie within 15%, and a figure that is missing or not finite counts as a miss |

The band code is chosen at the temperature and supply at which the ILRO runs, and chosen again when the temperature moves. A code chosen at one end of the temperature range fails to lock at the other end at some injection frequencies.

The specification's benches are `benches/tran.sp` and `benches/lock.sp`, ngspice decks that signoff runs at every corner and point of the rows (the benches document). Three more benches run on the drawn cells behind stretch rows: `benches/coupling.sp` measures the coupling time constant of `inj_or`, and `chaqir.wiring`, a command bench, prints the extracted wiring capacitance of named nets of `inj_or` and `bias` (the cells document). `signoff sim signoff/ilro.toml tran --schematic --corner tt` prints everything one bench measures while designing, and `--at every=1` makes the lock bench count every point instead of stopping at the first unlocked one. `make checks` runs the ngspice tests that CI leaves out (the model's lock edges and points, KLU against the sparse solver, the reduced extraction), and `make sized` the fresh sizing search.

The reduced R and C extraction of `cml_pair` by Magic, which signoff judges through `extracted = "path"`, runs as `.venv/bin/python -m chaqir.extraction` after `make build` and writes `build/extract_try/reduced/cml_pair.spice`; `--cell ilro` does the same for the block.

## Studies

The scripts under `studies/` explore or compare the design outside CI, and none of them judges it. Each runs from the repository root as `.venv/bin/python studies/NAME.py` after `make build`. Four write the tables of the documents as CSV files under `doc/tables/`, and the page that reads each table names the run that wrote it.

| script | what it does |
|---|---|
| `schematic_check.py` | the ILRO free at every band code, the locked supply and the tail balance at each corner, against the model (schematic check tables) |
| `step_check.py` | every figure of both benches at tt at a 10 ps print step against 1 ps |
| `bench_table.py` | the schematic figures of a signoff run's `spec/values.csv` by corner (benches table) |
| `results_table.py` | each row's worst figure at each corner from a schematic run's and an extracted run's `spec/values.csv`, beside its bounds (results table) |
| `ring_ac.py` | the model's small-signal frequency, loop gain and free-running frequency against ngspice on wide ring draws |
| `wired_lock.py` | the top band code at ss_hot with the search's wiring allowance, calibrated and locked at 5.0 GHz |
| `ring_timing.py` | wall time and figures of a four-stage ring, schematic against both extractions, with KLU and the sparse solver, once signoff's pex and `chaqir.extraction` have run |
| `settling_check.py` | every point of the tran bench's rows at every corner after 6 ns of settling against 26 ns |
| `symmetry.py` | the tran bench at the quadrature row's points before and after the mend of the injection, as drawn and in variants (symmetry tables) |
| `solver_check.py` | both benches and one Monte Carlo sample at tt with KLU against the sparse solver, into `solver_check.txt`, which a test holds to the netlists of the record |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's KLayout DRC decks, LVS with Magic and netgen, Magic's R and C extraction, and the specification's benches on the extracted netlist |
| ngspice 45 | simulation with the kit's PSP and r3_cmc models (OSDI) |
| Magic, netgen, KLayout | called by `signoff` |
| Python 3.11 with numpy, scipy, jinja2, gdstk, pytest | the engine, the templates and the layout generators |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints, and nothing there is signed off.

The plan names optuna for the search; none is used yet, and the search of a later release may use scipy in its place.

## Layout of the repository

| path | contents |
|---|---|
| `chaqir/` | the package: record reader, kit values, netlists, reduced extraction, the per-net wiring reader, `chaqir/layout/` generators |
| `templates/` | jinja2 SPICE templates |
| `designs/` | sizing records |
| `data/gmid/` | gm/ID and fT tables by corner, written by `chaqir tables` |
| `signoff/` | sign-off configuration, the specification's limits (copied unchanged from the locked set) and the pending list |
| `benches/` | the specification's bench decks, their control-script parts (`.inc`) and the post script `fft.py`, which signoff runs |
| `studies/` | the scripts above and their inputs |
| `doc/` | stage cell, injection and bias cells, benches, ring model, model validation, schematic checks, symmetry of I and Q, Appendix A comparison, design review table, CI budget, and under `doc/tables/` the tables that the studies write |
| `tests/` | pytest, own inputs in `tests/cases/`, inputs that a tool wrote in `tests/fixtures/`, fault patches in `tests/faults/` |
