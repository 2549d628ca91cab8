Design review table
===================

da4 is a four-stage CMOS distributed amplifier on IHP SG13G2 with π-section gate and drain lines, bisected-T m-derived terminations and ten octagonal spirals, placed beside noisy digital logic. Its plan went through three reviews before any design work (R1 to R18), a later review added R19 to R23, a fifth review of the floorplan added R24 to R28, a review of the sized end nodes added R29 to R33, and a review of the drain feed added R34. For every failing case we keep its severity, the fix that the plan took, and the test or run in this project that covers it. Where that part is not built yet, the row says so and the item stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its state here
   * - R1
     - On-chip series DC blocks of about 70 pF hang 0.33 to 0.42 pF of bottom plate on each port, so S11 and S22 reach -8.4 dB at 8 GHz and the bandwidth falls to 11.5 GHz. Extraction of a cap_cmim does not see it.
     - blocks S11, S22
     - RF ports DC coupled, ideal 1 nF DC blocks only in the benches, cap_rfcmim on every RF node.
     - The sparam bench after extraction and a schematic case with a cap_rfcmim on a port. Not built yet (da4 and its benches).
   * - R2
     - Terminations and blocks sized only for loss leave 50 - j42.6 Ω at 0.1 GHz (S11 -8.2 dB at tt, -6.2 dB at fast_cold), and 300 pF of MIM breaks MIM.gR.
     - blocks S11, S22, breaks DRC
     - Cg sized for S11 at 0.1 GHz at the lowest Rg and capacitance, drain termination DC coupled to VDD, all MIM under 150,000 µm².
     - doc/da4_sizing.md (``make sizing``) sizes Cg at 108 pF (13 cap_rfcmim plates) for S11 of -15 dB at 0.1 GHz with bcs parts and gives the MIM total, 72,323 µm². ``signoff run`` holds da4's schematic to s11_worst and s22_worst at every corner through benches/sparam.sp (worst S11 -14.74 dB at fast_cold, worst S22 -11.17 dB at slow_hot). signoff drc waits for the drawn da4.
   * - R3
     - A PMOS drain feed at 0.3 V acts as about 65 Ω with 0.26 pF, so S21 and S22 fall and the opened-Rd fault can't fail.
     - blocks S21, S22, breaks the faults check
     - Resistive feed through Rd to VDD, common-source cells unless 0.75 V is left for a cascode at every corner.
     - The schematic feeds the drain line through Rd in rppd, and since R34 a PMOS beside Rd sources about a quarter of the cells' current with 0.51 to 0.63 V across it at tt, slow_hot and fast_cold (doc/da4_sizing.md). ``signoff run`` holds it to s21_1g and s22_worst at slow_hot (8.16 dB, -11.17 dB). The drain_term_open fault waits for the tiler; with Rd opened and the feed in place, worst S22 was -3.1 to -5.3 dB in the review of R34.
   * - R4
     - rsil terminations with a fixed gm move S21 at 1 GHz from 5.3 to 10.4 dB over corners, and slow_hot was wrongly taken as the worst.
     - blocks S21
     - Constant-gm bias on the same resistor material, and the worst corner is found by the sizing.
     - The bias generator is a beta multiplier on rppd (towpath/sizing/bias.py). doc/da4_sizing.md gives the delivered gm·Rd at every corner (1.73 to 1.74) and reads the worst corner of each row from the simulation (slow_hot for every row but S11, whose worst is fast_cold).
   * - R5
     - The kit's LVS deck counts TopMetal2 rings as turns, so a continuous 2.5-turn spiral reads as one turn with d 43% off.
     - breaks LVS
     - Spirals in the kit's inductor2 form with whole turns, w, s, d and nr_r in the deck's convention.
     - The spiral LVS recognition runs (doc/spiral_lvs.md, ``make spiral-lvs``): every drawn spiral of 1 to 3 turns reads back with its drawn w, s, d and nr_r, and a continuous 2.5-turn spiral reads as 1 or 2 turns with d 31.5% or 10.5% off. ``make check-spirals`` traces the drawn TopMetal2 of every spiral as concentric rings that cross once per pair and holds their count, opening, width and pitch to nr_r, d, w and w + s in both netlists of the cell (doc/spiral_lvs.md). The continuous spiral fails it as nr_r 1 and as nr_r 2 (tests/test_check_spirals.py), and lg passes it. lg is clean in signoff's drc and lvs.
   * - R6
     - The spiral's capacitance to substrate was budgeted at 15 fF, while Magic's area and fringe coefficients give 40 to 66 fF.
     - degrades margin
     - The lumped model includes the fringe.
     - The model against Magic's extraction of lg (doc/spiral_model.md): model Cox 50.7 fF, Magic's extraction 23.5 fF (nearly the area term alone), Magic's area and fringe coefficients by hand 73.8 fF. signoff's pex holds lg's own extracted netlist to at least half of Magic's capacitance.
   * - R7
     - ``build/pex/da4.spice`` is made after Magic extracts da4_core, but sign-off ran without it, so a clean run or a fault copy reads a missing or stale file.
     - breaks the flow and the faults check
     - ``make da4-pex`` runs before ``signoff run`` and every da4 fault rebuilds with it.
     - CI on a clean clone and the faults check. Not built yet (da4_core).
   * - R8
     - Swapping C1 and C2 of the bisected-T at m = 0.59 leaves the worst S11 to 8 GHz at -14.2 dB (tt) and -11.4 dB (slow_hot), so the fault survives s11_worst.
     - breaks the faults check
     - The swap is simulated on the schematic once the terminations exist, and a second entry aims at our termination check.
     - The bisected_t_caps_swapped fault on da4's schematic (``signoff run``) and the review case of the same patch (``make review-cases``). Since the end nodes were sized against their targets (R29) the gate line's bisected-T holds no C1 or C2, the swap changes only the drain line, and every row holds (worst S11 -14.75 dB), so the fault survives and is listed. The bisected_t_caps_swapped_check entry now swaps them in the termination generator and is caught by ``make check-terminations`` on the drawn td. The bisected_t_caps_swapped_schematic_check entry catches the schematic swap in ``make check-schematic``, which holds C1 and C2 to the sizing's record.
   * - R9
     - A start-up time read against the transient's own final value passes a bias that never starts.
     - breaks a check
     - The row "started" holds the current at the end of the transient to at least 5 mA, and a fault removes the start-up device.
     - ``signoff run`` holds da4's schematic to ``started`` through benches/startup.sp (13.5 to 14.1 mA at the end). The startup_device_removed fault survives, because the bias generator starts without its start-up group in the kit's models (9.2 to 10.4 µs on a patched copy), and it is listed as ``da4:faults:startup_device_removed``. The entry startup_device_removed_check catches it in ``make check-schematic``.
   * - R10
     - VDD-to-output rejection is about 6 dB with Rd returning the drain line to VDD, against the 20 dB stretch row.
     - stretch row out of reach
     - Stays printed as unmet.
     - benches/supply.sp, which ``signoff run`` runs on da4's schematic at every corner: 7.36 to 9.10 dB at 100 MHz against the stretch row's 20 dB. The row stays printed as unmet and is listed as ``towpath:stretch:vdd_rejection``.
   * - R11
     - An ideal VDD source lets every row pass with the decoupling deleted. A 1 nH lead against 100 pF peaks S21 by 2.8 dB near 503 MHz.
     - blocks flatness, hidden by the benches
     - Every bench feeds VDD through 1 nH and 0.1 Ω, and the decoupling is damped MOS capacitance.
     - benches/sparam.sp and benches/dc.sp feed VDD through 1 nH and 0.1 Ω. ``make review-cases`` runs the decoupling deleted (S22 -5.56 dB and mu 0.72, caught) and the damping resistor shorted (flatness 1.75 dB, caught). benches/supply.sp feeds VDD through the same lead and reads the rejection from VDD to RFOUT.
   * - R12
     - A spiral model with sheet resistance alone gives Q = 46 at 10 GHz. Skin, proximity and substrate loss cost about 0.5 dB of S21 on a lumped da4.
     - blocks bandwidth and flatness, hidden by the model
     - R-L ladder for skin and proximity effect and an oxide-substrate network at each lead, held to the measured 2 nH octagon.
     - ``make spiral-check`` against both dies at both ports, with and without the leads (doc/spiral_model.md). With the leads L, Q and Csh are within their limits and series R at 0.1 and 10 GHz is a listed miss. Without them Q at 5 and 10 GHz (up to +35.9%) and Csh are listed misses. The skin ladder is built, the proximity effect is not modelled, and sizing with the full model is not built yet.
   * - R13
     - The start-up bench accepted 2% on the gate and 20 mV on the drain line, so a gate with τ = 3.5 µs reports 17.5 µs and passes, yet needs about 22 µs to 1%.
     - hides a spec failure
     - startup_us is the last instant at which either node is outside 1% of its own final value.
     - benches/startup.sp reads the last instant outside 1% of each node's own final value (towpath/sizing/startup.py, tests/test_startup.py). ``make review-cases`` runs slow_bias (Cg raised twentyfold): 30.3 µs at worst, caught, where the old 2% and 20 mV windows would pass tt and fast_cold.
   * - R14
     - The user's 1 nF input DC block charges through the bias rppd. With 10 kΩ the drain line needs about 70 µs.
     - blocks start-up
     - The startup bench holds the 1 nF block with a 50 Ω source, and the rppd is sized for it (about 1 kΩ).
     - The gate-bias rppd is 1 kΩ in doc/da4_sizing.md, and benches/startup.sp drives RFIN from 50 Ω through the 1 nF block. ``make review-cases`` runs feed_10k: 85.6 µs at worst, caught.
   * - R15
     - rsil terminations (34 to 73 Ω) with a constant-gm bias on rsil give 2.3 and 1.8 dB of flatness on an ideal ladder, against 1.5 dB.
     - blocks flatness and bw3db
     - rppd terminations and bias resistor (44.5 to 55.9 Ω), flatness and bw3db searched at both extreme corners.
     - ``signoff run`` holds the rppd terminations at every corner (flatness 0.72 to 1.02 dB). ``make review-cases`` runs rsil terminations on the chosen design: bw3db 8.40 GHz, S22 -9.82 dB and flatness 1.63 dB miss.
   * - R16
     - The gate-drain capacitance of the common-source cell, multiplied by the drain swing, loads the gate line with up to about 490 fF against 318 fF.
     - blocks S11, uses the bandwidth margin
     - The sizing surveys the cell as a loaded two-port and picks common-source or cascode from schematic S11 and bw3db.
     - doc/da4_survey.md (``make survey``) reads the extracted cell as a two-port on the drain line at every corner, and doc/da4_sizing.md sizes both lines from it. The cell stays common source, and ``signoff run`` holds the schematic to s11_worst and bw3db at every corner (-14.74 dB at fast_cold and 12.13 GHz at slow_hot at worst).
   * - R17
     - The bias output can only source its own current, so slewing 1.1 nF by 0.6 V at 28 µA takes 24 µs before any settling.
     - blocks the startup row
     - The start-up budget includes the slew term, and the sizing report gives the least bias output current at slow_hot.
     - doc/da4_sizing.md gives the start-up budget beside benches/startup.sp at every corner, with the bias output's current with OUT held at 0 V (least 409 µA, at fast_cold). ``signoff run`` holds the schematic to ``startup`` (10.4 µs at slow_hot).
   * - R18
     - One gain cell at half width costs only 0.6 to 0.8 dB of S21, inside the 1 dB spare, so the fault passes s21_1g.
     - breaks the faults check
     - The spare is kept, a survivor is listed, and a second entry aims at our gain-cell width check.
     - The half_width_cell fault (``signoff run``) and the review case of the same patch (``make review-cases``). The half-width cell holds s21_1g (7.21 dB at worst) and every other row, and survives, listed as a miss. It failed s11_worst before the end nodes were sized against their targets, and no longer does (-12.38 dB). The entry half_width_cell_check catches it in ``make check-schematic``, which holds each cell's finger count and width. The check of drawn widths waits for the tiler.
   * - R19
     - The common-source da4 oscillates while every row passes. A 0.1 mA, 20 ps kick into a drain node grows to 0.7 to 1.5 V peak to peak at 16.6 to 16.8 GHz at all three corners, while \|S22\| reaches 1.2 to 1.67 above 8 GHz, where no row looks, and μ falls to -0.08.
     - hides a failure
     - A binding row ``stability``, the least μ from 0.05 to 60 GHz, at least 1, at every corner. The sizing runs a kicked transient and chooses the stabilising network with its bandwidth cost counted.
     - ``signoff run`` holds da4's schematic to the row ``stability`` at every corner through benches/sparam.sp (least mu 1.12 at slow_hot). doc/da4_sizing.md gives the kicked transient at every corner (benches/kick.sp, the ringing falls by more than 10,000 in 8 ns) and the stabiliser's cost, and ``make review-cases`` removes the stabiliser (mu -1.17, caught). The row stays on ``signoff/pending`` for the drawn da4.
   * - R20
     - The drop across Rd is n·gm·Rd/(gm/ID). A constant-gm bias holds gm·Rd, but gm/ID falls from tt to slow_hot, so the drain line sits at 0.34 to 0.38 V at slow_hot, not 0.45 to 0.65 V. The cascode needs 0.75 V and can't be used.
     - blocks the S21 spare at slow_hot
     - The drop is budgeted from gm/ID at ss and 125 °C, the sizing reports the drain line's level at every corner, and the cascode branch is deleted.
     - ``make survey`` (doc/da4_survey.md) budgets the drop from gm/ID at each corner on the extracted gain cell and gives the drain line's level there, with the drain feed carrying one cell's current: 0.516 V at slow_hot, 0.313 V over the cell's vdsat. tests/test_survey.py holds the drop to a hand calculation and reports a line below vdsat. doc/da4_sizing.md searches stabiliser, bias and width for the most S21 at slow_hot (8.16 dB) and gives the schematic's drain line at every corner (0.442 V at slow_hot).
   * - R21
     - The two-port survey as first worded reads the gate load with the drain on Z0/2, where the drain swings only 0.73 times the gate (271 fF at tt, 1 GHz). With all four cells on one drain node the swing is 2.91 times and the same cell loads the gate with 433 fF.
     - hides a failure
     - The survey drives the drain at the line's own swing, all n cells on one drain node, and compares the loaded gate capacitance, with the spiral's and the wiring's, against the section's C.
     - ``make survey`` (doc/da4_survey.md) reads the three gate loads on the extracted cell at every corner, 238, 303 and 499 fF at tt and 1 GHz, and compares the node, with half of each spiral and an estimated tap, against the section's C (540 fF against 318 fF at tt). The all-driving load is held to Cgs + (1 + swing)·Cgd within 10%, and tests/test_survey.py fails a load read without the swing. doc/da4_sizing.md sizes the lines with the load at 10 GHz, and the schematic meets s11_worst and bw3db at every corner.
   * - R22
     - ``towpath.da(...)`` and ``towpath.spiral(...)`` are calls, so a module towpath/da.py or a subpackage towpath/spiral/ would make ``import towpath.spiral.model`` or ``towpath.da.tile`` fail once the calls are exported. The sizing must also build da4's schematic, which the tiler was to hold.
     - breaks the call API
     - The model's subpackage is towpath/spiral_model/, the tiler is towpath/tiler.py, and the schematic of da4 is built inside towpath/sizing/, which the tiler imports.
     - tests/test_package.py: ``towpath.pair`` and ``towpath.spiral`` are callables, no module towpath.pair, towpath.spiral or towpath.da exists, ``towpath.spiral_model`` imports as a package, and nothing under towpath/ reaches into tests/. The sizing builds da4's schematic in towpath/sizing/, and ``towpath.da`` is a callable. The tiler is not built yet.
   * - R23
     - With the decoupling deleted, flatness stays at 0.96 to 1.07 dB and passes, because the on-chip capacitance is what resonates with the lead. That case fails S22 and bw3db instead, and 100 pF left undamped gives 2.2 to 2.5 dB of flatness, which no case covered.
     - hides a failure
     - Two schematic cases: the decoupling deleted must fail S22 and bw3db, and the damping resistor shorted must fail flatness.
     - Both cases on the schematic of da4 (``make review-cases``). The damping resistor shorted fails flatness (1.75 dB). The decoupling deleted fails S22 (-5.56 dB) and mu (0.72) but holds bw3db (11.81 GHz), so it is listed as ``towpath:miss:review_decoupling_deleted``.
   * - R24
     - With Rg, Cg and the gate feed placed after the east gate termination, the east drain termination ends 0.41 to 0.62 mm short of RFOUT. That TopMetal2 strip is 0.40 to 0.62 nH that no netlist holds, and in a lumped da4 it moves worst S22 from -13.0 to -9.0 dB and bw3db down by 1.3 to 2.2 GHz, while extraction makes the signed-off figures look slightly better.
     - hides a failure
     - Each RF pin within 30 µm of its termination section. Every RF trace outside the spiral chain (RFIN to Tg, Td to RFOUT, Tg to Rg, Rd to Td) gets a 0.05 nH budget, computed from the GDS with the filament sum, printed and put in the stitched netlist. The area is taken from the drawn block.
     - Not built yet. It comes with the tiler and the whole da4 layout, whose floorplan study prints the trace table, and with the stitched extraction of da4.
   * - R25
     - A stabiliser or a bisected-T C1 drawn across the spiral's own leads leaves 0.12 to 0.14 nH of trace outside it, while the stitched netlist puts it across the whole section. At 16.6 GHz the netlist then shows 27 Ω of series loss against 19 to 20 Ω in silicon, and with fast-corner cells the least μ falls from 2.25 to 0.84.
     - hides a failure (R19)
     - Each stabiliser and each C1 drawn from tap to tap, across the spiral and both half traces, as the netlist has it, and a schematic case in the sizing report with the trace outside the stabiliser.
     - Not built yet. It comes with the termination sections (tg and td, held by the termination check) and with the tiler and the whole da4 layout.
   * - R26
     - The kit's LVS deck reads all TopMetal1 and TopMetal2 inside the IND outline as the inductor. A trace along the IND edge reads as w = 4 µm or as a third turn, and a single-turn spiral's s is read from the gap between its leads, so leads drawn wider apart read as s = 7 µm on all four termination spirals. The LVS study ran lone spirals only.
     - breaks LVS of da4, found late
     - Nothing but the spiral's own metal inside IND, traces leaving each pin at right angles to the IND edge for at least their own width, and leads kept s apart inside IND. The LVS study adds two joined spirals and the sizing's single-turn spiral.
     - Not built yet. It comes with the tiler and the whole da4 layout, and with the termination sections, whose single-turn spirals the spiral check holds.
   * - R27
     - Every transistor of da4 already sits in a closed p+ VSS ring of its own (each ``pair`` and each cap_rfcmim draws one), so a guard check that looks for any closed ring passes with the tiler's guard ring removed or cut.
     - breaks the faults check
     - The guard ring is the one closed p+ VSS ring whose single hole holds every gain-cell and bias transistor, and the check names it. Cases: the outer ring removed with the cell rings kept and a gap of one contact pitch must fail, the cell rings removed with the outer ring kept must pass.
     - Not built yet. It comes with the guard ring check (``make check-guard``) and the guard_ring_removed fault, listed as ``towpath:check:guard_ring`` and ``towpath:fault:guard_ring_removed``.
   * - R28
     - The coupling study's test, S21 at 1 GHz within 0.1 dB, can't see coupling. Row neighbours couple with k = -0.014 to -0.030, and k = -0.03 moves S21 at 1 GHz by 0.016 dB but worst S22 by 0.5 dB and bw3db by 0.2 GHz.
     - minor
     - The coupled case is held to every row at every corner against its limit, and its shift from the uncoupled figures is reported.
     - Not built yet. It comes with the coupling case of da4's extraction.
   * - R29
     - The end nodes of the gate line held a whole cell (307.7 fF) beside C2 (93.6 fF) where the bisected-T needs C/2 + mC/2 = 252.8 fF, and the sizing dropped the excess. Its repair raises the gate line's m to 0.933, so its bisected-T has 22 fF of C1 and no C2, and the C1 and C2 swap of the planted fault then moves worst S11 by only 0.02 dB in a lumped da4.
     - hides a failure
     - The sizing computes every node against its target, refuses an inner node above C, lets an end node's load take the place of C2 and raises m where it takes all of it (doc/da4_sizing.md, "Line nodes"). The swap fault is aimed at the drain line, whose C1 and C2 remain, and at ``make check-schematic``.
     - tests/test_sizing.py holds the node rule. ``make check-schematic`` catches the swap (bisected_t_caps_swapped_check). Whether the swap still fails s11_worst is given by ``signoff run``, and a survivor is listed in ``signoff/pending``.
   * - R30
     - The gate bisected-T's C1 of 22 fF is below the smallest cap_rfcmim (7 µm square, about 75 fF), so a check against the sized value would fail every legal layout.
     - minor
     - Every MIM is rounded to drawable cap_rfcmim plates or left out below half the smallest plate, and the report gives the sized and the drawn value. The schematic and the sizing's record hold the drawn one.
     - doc/da4_sizing.md ("Chosen sizes and values") and ``views/da4_sizing.json``, which ``make check-schematic`` holds.
   * - R31
     - The node rule reads one load at tt for every node and corner, while the cell's gate load moves by about -5% at slow_hot and +7% at fast_cold, more than the 10.7 fF left under C at the inner gate nodes.
     - hides a failure
     - The report gives every node's load at each corner's own operating point against C and against the end target. A refusal at every corner and an end section set per end are not built.
     - doc/da4_sizing.md ("Line nodes"). The refusal at every corner is not done, and the extracted da4 at every corner will judge the rows.
   * - R32
     - With m = 0.933 the gate line's end presents 46.8 Ω at 8 GHz and 34 to 37 Ω at 14.5 to 15.5 GHz, where m = 0.59 stays within 50 to 52.5 Ω. Worst S22 rises by 0.5 to 0.8 dB, and coupling between the spirals may take a further 0.8 dB at slow_hot.
     - degrades margin
     - S22 is held on the schematic at every corner, and on the extracted da4 with coupling once it exists.
     - ``signoff run`` on the schematic (worst S22 -11.17 dB at slow_hot). The coupled case comes with da4's extraction.
   * - R33
     - The plan still gives m = 1.7 for both lines and single-turn spirals for all four termination sections, while the gate line's sections now have m = 0.933 and a two-turn 0.371 nH spiral.
     - minor
     - The plan's circuit, floorplan and planted-fault text must follow the sized values, and the coupling study must include the new spiral.
     - Not done here. The plan is not part of this project's tree.
   * - R34
     - Hot at 1.08 V, Rd's drop sinks the drain line to 0.25 to 0.30 V, and S21 falls to 5.60 to 6.94 dB.
     - blocks S21
     - A PMOS beside Rd sources one cell's current.
     - ``make crossings``; drain_feed_opened_check; review cases drain_feed_opened, drain_feed_trace.
