# Spiral LVS recognition

towpath draws da4's spirals in the kit's inductor2 form: TopMetal2 turns, TopMetal1 crossovers through TopVia2, TopMetal2 leads LA and LB out of the bottom of the IND outline (27/0), IND pin shapes (27/2) with LA and LB texts on IND text (27/25), an `inductor2` text on TEXT (63/0) and a p+ guard ring on VSS. Sign-off extracts them with the kit's own KLayout LVS deck, `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs`, in flat mode. This note records whether that deck recognises our spirals as devices with the parameters we drew.

It does. Every spiral we draw comes back as one inductor with w, s, d and nr_r equal to the drawn values, and lg matches its own netlist. That holds for two gate-line spirals joined by their trace and for the drain line's single-turn spiral. The schematic has to be written in the deck's own form, though, and the deck reads a geometry that is not inductor2 at all without complaint. A trace that runs inside the IND outline along its edge from a pin makes the deck misread the spiral it touches.

Every figure below comes from `make spiral-lvs` (`tests/run_spiral_lvs.py`, which calls `towpath.studies.lvs_study` with the wrong geometries that test code draws), run with KLayout 0.30.8. It draws each case, runs the deck in a folder of its own under `build/spiral-lvs/` and prints both tables. Its last line is `spiral-lvs: recognised`, or `spiral-lvs: FAIL,` followed by each case of ours that was not recognised, each wrong geometry that must be misread but was read as drawn, and each comparison with a schematic whose verdict is wrong (`own` must match, `nr_r_3` and `d_plus_6pct` must not). A failed case exits 1, and a run that can't be made exits 2. A case is recognised when exactly one inductor is extracted per drawn spiral, w, s and d agree with the drawing within 0.5% and nr_r is equal.

## How the deck reads an inductor2

The layers are derived in `rule_decks/ind_derivations.lvs`:

- The core is TopMetal2 and TopMetal1 inside the IND outline, merged, less the layers that belong to other devices (GatPoly, Activ, nSD, SalBlock, MIM, RES and others).
- A port is an IND pin shape on the core that touches the IND outline, named by an LA or LB text on IND text. The core must touch both ports.
- The device marker is an IND outline that carries a text starting with `inductor2` on TEXT, touches the core and both ports, and has no LC port.
- The substrate terminal is the p-well inside the outline, which our ring ties to VSS. The ports reach their nets through the IND pin shape and TopMetal2.

The parameters are worked out by `calc_ind_params` in `rule_decks/custom_extractor.lvs`, from the TopMetal2 of the core only:

- w is the least TopMetal2 width found by a width check with projection.
- s is the least space between TopMetal2 edges.
- nr_r is the number of separate TopMetal2 polygons after merging. The deck counts polygons, not rings.
- d is the length of the top edge of the core's bounding box, less 2(nr_r - 1)s + 2 nr_r w. The bottom edge touches the ports and drops out, and so do the two side edges that meet it, so the top edge is the outer width flat to flat.

In our form every turn but the innermost is cut on both sides by crossovers, so the TopMetal2 of n turns falls into n pieces and the polygon count equals the turn count. The device class is named `inductor`, with its terminals in the order of the ports from left to right (LA, LB) and then the substrate.

The comparison is set up by `DeviceCustomInd` in `rule_decks/custom_devices.lvs`. It lists w, s and d with a relative tolerance of 5%, taken on the mean of the two values. nr_r is not in that list, but KLayout compares every other primary parameter of a device class at its default tolerance (1e-6 relative), and the deck declares nr_r as primary. A wrong turn count therefore fails the comparison, as the `nr_r_3` run below shows.

## Extraction

d = 120 µm is used for 1, 2 and 3 turns at w = 8 µm and s = 2.5 µm, above `least_d` of each. The spiral at the kit's least TopMetal2 width and spacing (TM2.a and TM2.b, 2 µm each) has 3 turns and d = 30 µm. `lg_pair` places two lg side by side under one top cell, as da4 will, so that each device has to be read on its own.

The cases of the line take their spirals from the sizing (`design_from_choice("views/da4_choice.json")`). `gate_pair` is two of the gate line's spirals (w = 8 µm, s = 2.5 µm, d = 101.1 µm, 2 turns) with 20 µm between their guard rings, joined by their trace as the tiler will draw it. The trace is 8 µm of TopMetal2 from the end of the east lead LB of the west spiral to the end of the west lead LA of the east one. It runs below both lead ends, so each lead leaves the IND edge square to it for 12 µm and the trace for another 8 µm before it turns, and no metal but the spiral's own lies inside either IND outline. `drain_term` is the single-turn spiral of the drain line's bisected-T (w = 8 µm, s = 2.5 µm, d = 103.9 µm), drawn by our spiral cell, whose leads stay 2.5 µm apart inside IND. The continuous spirals and the edge traces are the wrong geometries described further down.

From `make spiral-lvs`:

| case | w (µm) | s (µm) | d (µm) | nr_r | least_d (µm) | extracted | w (µm) | s (µm) | d (µm) | nr_r | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lg | 8 | 2.5 | 101.56 | 2 | 77.02 | 1 | 8 | 2.5 | 101.56 | 2 | recognised |
| turns1 | 8 | 2.5 | 120 | 1 | 16 | 1 | 8 | 2.5 | 120 | 1 | recognised |
| turns2 | 8 | 2.5 | 120 | 2 | 77.02 | 1 | 8 | 2.5 | 120 | 2 | recognised |
| turns3 | 8 | 2.5 | 120 | 3 | 77.02 | 1 | 8 | 2.5 | 120 | 3 | recognised |
| minimum | 2 | 2 | 30 | 3 | 25.33 | 1 | 2 | 2 | 30 | 3 | recognised |
| drain_term | 8 | 2.5 | 103.9 | 1 | 16 | 1 | 8 | 2.5 | 103.9 | 1 | recognised |
| lg_pair | 2 × 8 | 2 × 2.5 | 2 × 101.56 | 2 × 2 | 77.02 | 2 | 8 / 8 | 2.5 / 2.5 | 101.56 / 101.56 | 2 / 2 | recognised |
| gate_pair | 2 × 8 | 2 × 2.5 | 2 × 101.1 | 2 × 2 | 77.02 | 2 | 8 / 8 | 2.5 / 2.5 | 101.1 / 101.1 | 2 / 2 | recognised |
| continuous_topmetal1 | 8 | 2.5 | 100 | 2.5 | - | 1 | 7.999 | 2.5 | 131.502 | 1 | not recognised (d +31.50%, nr_r 1 against 2.5) |
| continuous_topmetal2 | 8 | 2.5 | 100 | 2.5 | - | 1 | 7.999 | 2.5 | 110.504 | 2 | not recognised (d +10.50%, nr_r 2 against 2.5) |
| edge_trace_bottom | 8 | 2.5 | 101.1 | 2 | - | 1 | 4 | 2.5 | 117.1 | 2 | not recognised (w -50.00%, d +15.83%) |
| edge_trace_side | 8 | 2.5 | 101.1 | 2 | - | 1 | 8 | 2.5 | 101.1 | 2 | recognised |

Every spiral of ours reads back exactly as drawn, well inside the 0.5% we ask for. In `gate_pair` the trace is the node between the two devices (`1$1 LA LA|LB VSS inductor ...` and `2$2 LA|LB LB VSS inductor ...`), and neither device takes any of it. The single turn of `drain_term` reads s = 2.5 µm only because its leads are drawn s apart inside IND. A turn has no space of its own, so the least space between TopMetal2 edges that the deck takes as s is the gap between the leads.

## Comparison with a schematic

Our netlists write the spiral as a subcircuit call, `XL1 LA LB VSS inductor2 w=8u s=2.5u d=101.56u nr_r=2`, which is what ngspice needs for `models/inductor2.lib`. The deck's reader does not take that form. It reads the X line as a call of an undefined subcircuit, makes an empty circuit of that name, and the deck's align step flattens the empty circuit away. The schematic then holds no device, and nothing in the log says why.

The L form alone is not enough either. The reader names the device class after the model field, so `LL1 LA LB VSS inductor2 ...` becomes the class INDUCTOR2, which never pairs with the extracted class `inductor`. Only `L... inductor` matches. That is the form the kit's xschem symbol writes for LVS, whose `lvs_format` is `L@name @pinlist @device ...` with `device=inductor`.

`compare_with_schematic` therefore writes a copy of the schematic into its run folder, `schematic.cir`, with every `X<name> ... inductor2` line rewritten as `L<name> ... inductor`. Nothing else is changed, and our own netlists stay in the X form. It runs `sg13g2.lvs` with `-rd schematic=...`, the same deck and switches that `run_lvs.py` passes, in flat mode. The verdict is read twice, from the deck's log line (`Congratulations! Netlists match.` or `ERROR : Netlists don't match`) and from the cross-reference in `deck.lvsdb`, and the run fails when either is missing or the two disagree.

From `make spiral-lvs`, lg against each schematic:

| lg against | schematic line in the run folder | deck | devices |
|---|---|---|---|
| as_written | `XL1 LA LB VSS inductor2 w=8u s=2.5u d=101.56u nr_r=2` | no match | layout inductor unpaired, schematic holds no device |
| l_inductor2 | `LL1 LA LB VSS inductor2 w=8u s=2.5u d=101.56u nr_r=2` | no match | schematic INDUCTOR2 and layout inductor both unpaired |
| own | `LL1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=2` | match | paired |
| nr_r_3 | `LL1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=3` | no match | both unpaired |
| d_plus_4pct | `LL1 LA LB VSS inductor w=8u s=2.5u d=105.622u nr_r=2` | match | paired |
| d_plus_6pct | `LL1 LA LB VSS inductor w=8u s=2.5u d=107.654u nr_r=2` | no match | both unpaired |

lg matches its own netlist once it is in the deck's form. The comparison catches the wrong turn count, and d behaves as the 5% tolerance says, passing at 4% and failing at 6%.

## The deliberately wrong geometries

`tests/helpers/continuous_spiral.py` is test code and never part of towpath. It draws a continuous octagonal spiral of 2.5 turns, one unbroken TopMetal2 track whose sides step in by a pitch per turn, with the IND outline, IND pins, texts and ring of our cells. The inner end, on the top flat, is taken down under the turns on TopMetal1 through TopVia2. The track is 8 µm wide with 2.5 µm spaces, the opening between the innermost left and right flats is 100 µm, and the outer width across those flats is 147.5 µm. The two variants differ only in where LB changes metal. `continuous_topmetal1` keeps LB on TopMetal1 out of the IND outline, and `continuous_topmetal2` rises to a TopMetal2 lead just outside the turns.

The deck extracts an inductor from both, with no message:

- continuous_topmetal1 is a single TopMetal2 polygon, so it reads as 1 turn, and d = 147.5 - 16 = 131.5 µm, 31.5% above the opening drawn.
- continuous_topmetal2 has the LB lead as a second TopMetal2 polygon, so it reads as 2 turns, and d = 147.5 - 5 - 32 = 110.5 µm, 10.5% above.

w reads 7.999 µm because the 45° edges are rounded to the 1 nm database unit. The plan expected one turn and d about 43% off. The TopMetal1 variant does read as one turn, while the error in d depends on which opening of a spiral without whole turns is taken as its d (across the top and bottom flats it is 94.75 µm, and 131.5 µm is then 39% above). Either way the deck turns a spiral that is not inductor2 into an inductor2 with plausible w and s, a turn count set by where a lead changes metal and a d that is wrong. A schematic written with those numbers would match. The deck alone can't tell that our spirals have the turns we meant, so our own check has to.

`tests/helpers/edge_trace.py`, also test code, draws the gate line's spiral with an 8 µm TopMetal2 trace from LB whose centre line runs on the IND outline, so that 4 µm of it lies inside. On the bottom route (`edge_trace_bottom`) the trace leaves the lead at the outline and runs east along the bottom flat before it turns out. The strip inside joins the lead, and the deck reads w = 4 µm. d then reads 117.1 µm, 16 µm high, because the deck subtracts 2 nr_r w from the core's width with the misread w. The study requires this case to be misread, and a run in which it is read as drawn fails.

On the side route (`edge_trace_side`) the trace leaves the lead end below the outline, turns east and runs north up the east flat, half inside. The deck reads this spiral exactly as drawn. Its core is only the merged TopMetal1 and TopMetal2 that touches both ports, so a strip inside the outline that is joined to the lead outside it is left out, counted neither as a polygon nor in w, s or d. The third polygon (nr_r 3, d 80 µm) that such a strip was expected to add does not occur in this form. The strip is still metal inside IND that no netlist holds. Our own check allows TopMetal2 inside IND only on the rings, across the crossovers and on the leads, so the strip is left to it, though no case of that check holds this geometry yet. The study reports this case without judging it.

## Our own ring check

`make check-spirals` (`python -m towpath.checks.spirals build/cells`) holds every spiral drawn in a cell to its inductor2 instance in both `<cell>.spice` and `<cell>_extracted.spice`. It does not count polygons. It traces the TopMetal2 inside each IND outline as rings in the inductor2 form:

- The leads are the TopMetal2 that reaches the IND outline, which it must do on one side only. The centre of the turns follows from the outer ring's flats on the other three sides.
- The rings are read on the four flats that neither crossovers nor leads touch, the two straight flats across the axis of the leads and the two 45° flats away from them. Each is read on 17 lines square to it, and every line of a flat must see the same tracks. The two straight flats must agree within 0.01 µm, the two 45° flats likewise, and the 45° flats must lie within 0.1 µm of the straight ones.
- Every ring must be closed but for gaps that cross the axis of the leads. Each pair of neighbouring rings must cross exactly once, where both have a gap on the same flat and both TopMetal2 and TopMetal1 run across the space between them. The outer ring has one more gap, on the side of the leads.
- TopMetal2 may lie only on the rings, across the crossovers and outside the outer ring on the side of the leads, where every piece must run out of the IND outline. TopMetal2, TopVia2 and TopMetal1 must form a single conductor.
- The number of rings must equal nr_r, the opening between the innermost straight flats d, the width of every ring w and the pitch w + s, each within 0.01 µm.

Differences from the ideal rings thinner than 0.02 µm are taken as rounding. The 45° flats get 0.1 µm because towpath rounds every corner offset up to the 5 nm grid and the rounding adds up ring by ring. The inner edges of the demo spiral's 45° flats (w = 8 µm, s = 2.5 µm, 3 turns) lie 1.5, 5.6 and 9.7 nm further out than its straight flats.

Two spirals in one cell are paired with the instances whose values they match, whatever the order in the layout or the netlist. The check fails a cell that holds a spiral but has no `<cell>_extracted.spice`, a missing or unreadable GDS or netlist, a GDS with more than one top cell, a count of IND outlines unequal to the count of inductor2 instances, and an inductor2 whose nr_r is not a whole number from 1 up or whose w, s or d is missing or not a length.

From `tests/test_check_spirals.py`:

| case | result |
|---|---|
| towpath spirals of 1 to 6 turns at w = 8 µm, s = 2.5 µm and d = 120 µm, at the kit's least w and s, at w = 30 µm and s = 10 µm, with the leads of one turn running past the corners of its flat, and lg | pass against both netlists |
| the demo spiral placed at 90°, mirrored at 180° and at 270° | pass |
| continuous_topmetal1 and continuous_topmetal2, each netlisted as nr_r = 1 and as nr_r = 2 | fail, the flats are not concentric rings |
| an extra closed ring inside the turns, and one turn short | fail on the ring count |
| a 0.03 µm slit across a ring, a cut off the axis, a crossover without its TopMetal2 jog, without its TopMetal1 underpass or without TopVia2, stray TopMetal2 in the opening, TopMetal2 outside the outer ring that does not leave the outline, a second cut at a crossover, a one-turn ring open on both flats | fail |
| d or w in the netlist 0.009 µm off | pass |
| d, w or s in the netlist 0.011 µm off, nr_r one more | fail |
| 45° flats 0.09 µm further out than the straight flats | pass |
| 45° flats 0.11 µm further out than the straight flats | fail |

For both continuous spirals under either nr_r the check reports `the flats are not concentric rings (tracks out from the centre: right 2 from 55.25 um, left 3 from 44.75 um, top right 2 from 55.7936 um, top left 3 from 44.2062 um)`. Their sides step in by an eighth of the pitch each, so no two flats agree. `make check-spirals` passes lg against both its netlists, with 2 rings of 8 µm at a pitch of 10.5 µm around an opening of 101.56 µm.

## Outcome

The question went the good way. The kit's deck recognises every spiral that towpath draws, from 1 to 3 turns, at our track and at the kit's least width and spacing, alone and two to a cell, with w, s, d and nr_r equal to the drawing. Two gate-line spirals joined by their trace read as drawn, and so does the drain line's single-turn spiral with its leads s apart. A trace along the IND edge that joins a lead inside the outline makes the deck misread w and d, so the tiler must keep every trace outside the IND outline. Its comparison matches lg against its own netlist and fails a schematic whose nr_r says 3.

Two faults of the deck itself came out of the runs:

- The extracted class is named `inductor`, while the kit's device, its PCell, the TEXT marker that the deck itself requires and the deck's own prefix map all say `inductor2`. A schematic that names the kit's model, in either form, never matches.
- The prefix map is keyed by `inductor2`, so the extracted line is written without an element letter (`1$1 LA LB VSS inductor ...`), which is not a valid SPICE element line.

Both are worked around inside the study's run folders. Neither leaves anything open for the project: signoff's own lvs check runs this deck on lg, takes our netlist in its X form and matches it (`signoff run signoff/da4.toml`, lvs item lg), so no `tool:` row is needed. The first would bite anyone who feeds our netlists to the kit's `run_lvs.py` directly.
