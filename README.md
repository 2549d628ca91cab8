# towpath

towpath is a Python layout library and array compiler for da4, a four-stage distributed amplifier on IHP SG13G2. It draws every cell from its own klayout.db primitives (MOS fingers, guard rings, common-centroid pairs with dummies), writes the matching SPICE netlist from its own netlister, and hands both to sign-off.

RFIN sits at the gate bias and RFOUT at the drain line's DC level, so each needs an off-chip DC block. Every figure is taken with a 1 nF block at each port and VDD behind a 1 nH, 0.1 Ω lead.

## Set-up and use

Both commands set up a fresh machine by themselves. `make setup`, which both run first, makes a virtual environment in `.venv` with the `python3` on the PATH (Python 3.11.7 on this machine; `PYTHON=` names another), installs klayout and numpy from the package registry and the package into it, and puts the `towpath` command at `.venv/bin/towpath`. The tools and the kit are not installed by the project: `signoff`, ngspice, Magic, netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT` must be on the machine, and `.ci/run` stops with a line naming whichever is missing before it runs anything.

| command | what it does |
|---|---|
| `make signoff` | builds every cell's GDS and netlist and da4's schematic into `build/cells`, runs a fresh sizing of da4 (`make da4-sizing`) and the stitched extraction (`make stitch`), and runs `signoff run signoff/da4.toml` |
| `make test` | runs pytest, then `make cells` once, `make extract`, `make da4-sizing`, `make survey` into `build/survey`, `make review-cases`, `make views`, `make check-schematic`, `make check-passives`, `make check-decoupling`, `make spiral-check`, `make check-spirals`, `make spiral-lvs`, `make stitch`, `make check-terminations` and `make signoff` |

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

### What a new user gets today

da4 exists as a sized schematic of kit devices and our spiral model, held to every row of the specification at every corner through signoff's benches, with its line spiral, passives and end sections drawn, clean in DRC and LVS and extracted. Its 32-finger gain cells and its bias generator are not drawn yet, and the drawn gain_cell, of 40 fingers, is the one the survey reads. da4 itself is not drawn yet, so `make signoff` ends in `SIGNOFF OPEN` and exits 0: everything that fails is listed in `signoff/pending`, and that is not signed off. Every `da4:spec` row waits for the tiler, the layout of da4 and its extraction, and the rows of cells, checks, views and faults not yet built stand in the same list. `make da4-signoff` is the command that will build, extract and sign off da4; until the layout lands it builds what exists, says so, and runs the same sign-off.

### Wall time on this machine

Each target run alone, one after another, on a fresh clone at 3fbbc1e on this machine (8 cores), with the cells already built where the target reads them. `make sizing` and `make crossings` were timed again in the work tree at 9a8d008, with other runs sharing the cores:

| command | wall time |
|---|---|
| `.ci/run` (set-up, `make test` with its `signoff run`) | 6.9 min |
| `make setup` | 30 s |
| `make pytest` | 47 s |
| `make cells` | 1 s |
| `make extract` | 2 s |
| `make da4-sizing` | 95 s |
| `make signoff` (with a fresh sizing) | 2.6 min |
| `make da4-signoff` | 2.8 min |
| `make sizing` (300 mismatch samples) | 4.1 min |
| `make survey` | 14 s |
| `make review-cases` | 2.0 min |
| `make mc` (300 samples) | 60 s |
| `make crossings` | 33 s |
| `make startup` | 26 s |
| `make noise` | 2 s |
| `make views` | 2 s |
| `make check-schematic` | 1 s |
| `make spiral-check` | 2 s |
| `make check-passives` | reads the GDS of every passive cell (c1, c2, padding, cg, rg, rd, stabiliser, feed, decoupling) and holds each MIM plate's w and l, each resistor body's w, l and count and the decoupling's gate fingers to `views/da4_sizing.json`, failing on any difference, a missing part or an unreadable GDS |
| `make stitch` | the stitched extraction of the cells that hold spirals (tg and td, with `python -m towpath.stitch`): a twin of each cell without its spirals is extracted by `signoff extract`, and an inductor2 with the leads' and traces' inductance outside the IND outline (`lext`) is put back between each pair of terminals, into `build/stitch/CELL/CELL_stitched.spice`, which signoff's pex reads |
| `make sections` | after `make stitch`, each termination section at tt as a two-port from 0.1 to 20 GHz, schematic, stitched and the ideal m-derived half section of eq. 5, by the image impedance at its line side, into `doc/da4_sections.md` |
| `make check-terminations` | reads the GDS of the termination sections tg and td and holds each spiral's own geometry (w, s, d and turns) and model inductance, not the section's with its leads, and C1 (across the spiral, tap to tap) and C2 (shunt), to `views/da4_sizing.json`, failing on any difference, on C1 and C2 exchanged, on a C1 across the spiral's leads only and on an unreadable GDS or record |
| `make check-decoupling` | extracts the decoupling cell with wire resistance and simulates its VDD node through the 1 nH, 0.1 ohm lead from 0.1 to 10 GHz at every corner beside its schematic, failing where the extracted cell reaches 5 ohm |
| `make passives-note` | extracts the passive cells with `signoff extract` and writes `doc/da4_passives.md`: each cell's drawn size and area, its extracted value beside the kit model's and the schematic's, and the MIM total against its budget |
| `make check-spirals` | 1 s |
| `make spiral-lvs` | 20 s |
| `make models` | 15 s |
| `make paper` | under 1 s |
| `make paper-plots` | 1 s |
| `make device-survey` | under 1 s |

Before da4 was built from the committed record, `make cells` took 116 s (it ran the survey and the search each time), `make signoff` 378 s (the faults' rebuilds reran the search) and `.ci/run` 13.0 min; they now take about 1 s, 2.6 min and 6.9 min.

Other targets:
| command | what it does |
|---|---|
| `make setup` | the virtual environment and the `towpath` command |
| `make cells` | every drawn cell (gain_cell, pair_example, lg, the passives c1, c2, padding, cg, rg, rd, stabiliser, feed and decoupling, and the termination sections tg and td) into `build/cells`, and da4's schematic built from `views/da4_choice.json`, the committed record of the sizing's choice, with `towpath da --record`, which writes `build/cells/da4.spice` and `build/cells/da4_choice.json` together |
| `make extract` | draws gain_cell and extracts it with `signoff extract signoff/da4.toml gain_cell` into `build/extracted/gain_cell.spice`, which the survey and the sizing read |
| `make da4-sizing` | a fresh sizing of da4 with `towpath da` (survey and search) into `build/da4-sizing`, which `signoff run` holds equal to `views/da4_choice.json` |
| `make da4-signoff` | the user's command for da4: the cells, a fresh sizing and `signoff run`, with a line saying that da4 is a schematic only until the tiler lands |
| `make sizing` | sizes da4 and writes its sizing report, `doc/da4_sizing.md`, with S21 at 1 GHz over `MC_SAMPLES` mismatch samples (300 by default), the record that `make check-schematic` reads and the committed record of the choice, `views/da4_choice.json` |
| `make mc` | S21 at 1 GHz of da4's schematic over `MC_SAMPLES` mismatch samples at tt with `signoff sim`, into `doc/da4_mc.md` (outside CI, which holds 30) |
| `make noise` | da4's noise figure at 2 GHz at every corner through `benches/noise.sp` against the hand terms of Rg, the cells' channel noise, Rd and the drain feed's channel noise, and fails where they part |
| `make startup` | runs `benches/startup.sp` at every corner on `build/cells/da4.spice` beside its start-up budget |
| `make crossings` | da4's schematic at the crossings of `signoff/crossings.toml` (ss at -40 °C; tt, and ff, at 125 °C and 1.08 V with typical and with bcs parts; ss at 125 °C and 1.08 V with bcs parts; ff at 125 °C and 1.2 V with bcs parts; ff at -40 °C and 1.32 V with wcs parts) with `signoff sim`, into `doc/da4_crossings.md`. It fails on a missed row that signoff/pending does not list |
| `make review-cases` | the schematic cases of the design review on the chosen da4, each a patch on a copy of the project, into `build/review-cases/results.md`. It fails on a survivor that signoff/pending does not list |
| `make paper` | the ideal reproduction of the π-filtering paper's design example (doc/paper_reproduction.md) |
| `make paper-plots` | the paper reproduction's plots into `build/paper-plots` |
| `make models` | regenerates `models/inductor2.lib` from `towpath.spiral_model` |
| `make device-survey` | reruns `benches/device_survey.sp` on the kit's sg13_lv_nmos models and rewrites `benches/device_survey_tt.csv`, which `tests/test_gain_cell_ac.py` holds equal to a fresh run |
| `make survey` | extracts gain_cell with `signoff extract` and surveys it at every corner of the specification on da4's drain line, writing `doc/da4_survey.md` (`SURVEY_OUT` names another file) |
| `make check-schematic` | holds da4's schematic (its cells' finger counts and widths, every spiral's w, s, d and turns, every resistor group's bodies, the C1 and C2 of each bisected-T and the bias generator's devices) to `views/da4_sizing.json`, the record that `make sizing` writes |
| `make views` | netlists `views/da4_tb.sch`, a testbench of the xschem symbol `views/da4.sym`, with xschem in batch, holds the symbol's pins to da4's ports and its supply current at tt to `benches/dc.sp` |
| `make spiral-check` | the spiral model, with and without its leads, against the measured SG13G2 2 nH octagon and its openEMS two-port, with its plots and `build/spiral-check/comparison.md` (doc/spiral_model.md). It fails on a miss that signoff/pending does not list |
| `make check-spirals` | traces the drawn turns of every spiral in `build/cells` and holds their count, opening, width and pitch to nr_r, d, w and w + s in both of its netlists (doc/spiral_lvs.md) |
| `make spiral-lvs` | the kit's LVS deck on our spirals and on a spiral without whole turns (doc/spiral_lvs.md) |
| `make clean` | removes `build` |

The cells can also be drawn one at a time:

```
.venv/bin/towpath pair --dev sg13_lv_nmos --w 2u --l 0.13u --nf 8 --dummies 2 --ring p+ --out cells/pair.gds
.venv/bin/towpath spiral --L 0.8n --metal TopMetal2 --out cells/lg.gds
.venv/bin/towpath cells --folder build/cells gain_cell
signoff extract signoff/da4.toml gain_cell
.venv/bin/towpath da --stages 4 --line pi --term bisected-t --m 1.7 --z0 50 --fc 20G --name da4
.venv/bin/towpath da --record views/da4_choice.json --name da4
```

`towpath da` sizes a distributed amplifier at every corner of the specification and writes its schematic into `build/cells`, and `towpath.da(stages=4, line="pi", term="bisected-t", m=1.7, z0=50, fc="20G", name="da4")` returns it as a `Cell` that holds the netlist and the pins and, until the tiler is built, no layout (its `info["layout"]` says so). It surveys the extracted gain cell (`build/extracted/gain_cell.spice`, written by `signoff extract signoff/da4.toml gain_cell`), searches the stabiliser, the bias and the cell width through `benches/sparam.sp` and `benches/dc.sp` in ngspice, and refuses a bad stage count, impedance, cutoff, m, line, termination or kit before anything is run. It sizes four stages for now, because its op and kick benches read da4's cells and drain nodes by name. It checks every input, the name (at most 64 characters) and that `--folder` and `--runs` can be written before anything runs, prints a line for each step (the survey at each corner, each design of the search, the chosen design's benches) on stderr, and writes the netlist and the record of its choice, `da4_choice.json`, into `--folder` together or not at all. A cutoff takes its unit (`--fc 20G`), and a value that begins with '-' is joined to its option (`--fc=-20G`). `--record FILE` builds the schematic from a record of a choice in about a second, without the survey and the search. An error that a user can cause (a bad input, a missing extracted cell or ngspice, an interrupt) ends in one line and a non-zero exit.

`--out` is the GDS file of the one cell that a command draws. Its stem names the cell, and the netlists are written beside it, all of a cell's files or none. Without `--out` the cell is named from its parameters and written under `build/pair/` or `build/spiral/`. Every size is checked against the kit's range before anything is drawn, and `--help` lists the allowed devices, rings, metals and kits. From Python, `towpath.pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+", name="pair")` and `towpath.spiral(L="0.8n", metal="TopMetal2", name="lg")` return the same `Cell`s as the two commands above, and without `name` they take the same name as the command without `--out`. `towpath spiral` finds the whole number of turns and the inner diameter that reach the inductance in our model (`--w` and `--s` set the track, 8 µm and 2.5 µm by default), and writes the GDS with its netlist and the extracted netlist that sign-off simulates beside it.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | installed on the machine, not by the project. It is the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, extraction, the benches at every corner and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending` |
| ngspice, Magic, netgen, KLayout | run by `signoff` and by the benches |
| the IHP SG13G2 kit under `$PDK_ROOT` | layers, rules and device models, read at run time |

## Layout of the repository

| path | holds |
|---|---|
| `towpath/tech.py`, `cell.py`, `netlist.py` | SG13G2 layers and rule values read from the kit, `Cell` with its pins and writers, our netlister |
| `towpath/spice/` | the one ngspice runner, the reader and writer of SPICE numbers, the wrdata and Touchstone readers |
| `towpath/primitives/` | `via` (the one cut filler), `mos`, `pair`, `ring`, `spiral`, `mim` (cap_rfcmim plates and arrays), `resistor` (rppd and rsil groups), `decap` (the damped MOS decoupling) and `termination` (a bisected-T section) |
| `towpath/spiral_model/` | the spiral's lumped model and the writer of `models/inductor2.lib` |
| `towpath/sizing/` | the corners of the specification, the survey of the extracted gain cell on da4's drain line, the sizing of da4's lines, terminations, bias generator and decoupling, its schematic, and the runner of its benches |
| `towpath/theory.py` | the paper's equations and the image impedances |
| `towpath/cells.py`, `cli.py` | da4's named cells and the `towpath` command |
| `towpath/checks/` | our own checks: spiral turns, da4's schematic against the sizing's record, and the drawn passives and termination sections against it |
| `towpath/stitch.py` | the stitched extraction of cells that hold spirals |
| `towpath/studies/` | the paper reproduction, the spiral model against the measured octagon, the spiral LVS study and the gain-cell figures |
| `benches/` | ngspice decks that print `name = value` figures |
| `models/` | `inductor2.lib`, our spiral model, generated by `make models` |
| `views/` | the xschem symbol of da4 and its testbench, and the sizing's two committed records: `da4_choice.json`, from which `make cells` builds da4, and `da4_sizing.json`, which `make check-schematic` reads |
| `signoff/` | `da4.toml`, the copied `da4.limits.toml` and `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with `tests/cases/` for inputs we write, `tests/fixtures/` for files taken from elsewhere, `tests/faults/` for the planted fault patches, `tests/cases/review/` for the patches of the design review's schematic cases, `tests/run_spiral_lvs.py`, which runs the spiral LVS study with the wrong geometries that test code draws, and `tests/run_review_cases.py`, which runs the review cases |
