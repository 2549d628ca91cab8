# Spiral model

da4's ten spirals are modelled by our own lumped subcircuit, `inductor2 la lb sub`, in `models/inductor2.lib`. The kit ships no model for its inductor2, so every S-parameter of da4 rests on this one. It is written by `towpath.spiral_model` (`make models`) from the geometry in the kit's LVS convention (w, s, d as inner diameter flat to flat, and nr_r whole turns) and from the layer stack. It is a stated model: no field solver runs here, and it has been compared with a measurement at one geometry only, the kit vendor's 2 nH octagon ("IHP SG13G2 2 nH octagon inductor: measured and simulated S-parameters", kept in tests/fixtures/ with its provenance).

## Circuit

```
 la ──┬── skin ladder ── Lser ── Rx ──┬── lb
      ├────────── Cturns ─────────────┤
     Cox/2                           Cox/2
      │                               │
   Repi ∥ Cepi                     Repi ∥ Cepi
      │                               │
  Rbulk ∥ Cbulk                   Rbulk ∥ Cbulk
      └────────────── sub ────────────┘
```

| element | from |
|---|---|
| Lser | partial inductance of the turns, less the ladder's own internal inductance at DC |
| skin ladder | TopMetal2 DC resistance and its rise with frequency |
| Rx | each crossover's TopMetal1 in place of TopMetal2, and its two squares of TopVia2 cuts |
| Cturns | sidewall coupling of neighbouring turns and the TopMetal1 to TopMetal2 overlap of each crossover |
| Cox | TopMetal2 area and fringe capacitance over the oxide, half at each lead |
| Repi, Cepi | the EPI layer below each half of the track, crossed vertically |
| Rbulk, Cbulk | spreading from the spiral's footprint into the bulk |
| csub | 0 leaves out Cox and the substrate network, for a netlist that carries its own capacitance to substrate |

The sheet resistances (TopMetal2 11 mΩ/sq, TopMetal1 18 mΩ/sq), thicknesses (3 µm and 2 µm) and TopVia2 resistance (1.1 Ω a cut) are read from the kit's stack file under `$PDK_ROOT` when the library is generated. The heights of the metals over the EPI (11.23 µm and 6.43 µm), the dielectric constants (oxide 4.1, silicon 11.9), the EPI (3.75 µm, 5 S/m) and the bulk (2 S/m) come from the stack in the reference's section "The structure".

### Inductance

Each turn is taken as a closed octagon at its centre line, and the turns are in series. L is the sum over every two turns of Neumann's integral between their centre lines, plus each turn's own term as the integral between its centre line and a copy lifted by the geometric mean distance of the track, 0.2235 (w + t). The integral is evaluated segment by segment, exactly along one segment and by the midpoint rule along the other (`filament_inductance`). We chose the segment sum over the current-sheet expression because the latter gives 1.81 nH at the measured octagon against 1.66 nH measured, 8% high against a 5% limit.

A sum over segments can't be written as `.param` expressions. The library therefore takes each turn as a circle of the same perimeter and uses the loop formula μ0 r (ln(8r/g) - 2) for each turn and Maxwell's formula for two coaxial circles, with K and E from six steps of the arithmetic-geometric mean. Two factors scale the own and the mutual terms. They are fitted by least squares to the segment sum over a grid of 798 geometries, 1 to 6 turns, w from 2 to 30 µm, s from 2 to 10 µm and d from 20 to 400 µm (kself = 0.9687 and kmutual = 0.9823 in `models/inductor2.lib`). The fit is to our own segment sum, not to any measurement. tests/test_spiral_model.py holds the closed form within 1.5% of the sum on every ninth geometry of that grid, 89 in all, and no run compares the other geometries.

### Series resistance

The skin effect is modelled as a ladder for a flat track that carries its current on both faces. The half thickness is cut into seven layers, each 1.6 times thicker than the one above it. Layer k has R = Rdc·(t/2)/dk, and the flux between the centres of layers k and k + 1, a distance g apart, gives L = μ0·l·g/(2W). The ladder follows the exact slab impedance Rdc·k·coth(k), with k = (1 + j)·t/(2δ), within 3% in R up to 30 GHz for both top metals. Proximity effect, the crowding of current across the width by the field of the neighbouring turns, is not modelled.

### Temperature

The metals' resistance follows the linear temperature coefficients of the SG13G2 Process Specification (Rev. 1.2, section 2.13): 3800 ppm/K for TopMetal2 (TC1RSTM2) and 3700 ppm/K for TopMetal1 (TC1RSTM1), from the 27 °C at which the specification's parameters are measured (section 1.2). The kit's stack file holds no coefficient. The specification gives none for TopVia2, so the crossover's vias take TopMetal1's. In the library each resistor of the skin ladder, the crossover resistor and the lead's resistor carry `tc1`, so ngspice applies the corner's temperature. At 125 °C the metal is 37% more resistive than at 27 °C, and at -40 °C 25% less. Because the skin depth grows with the resistivity, R at 10 GHz rises less than at DC. tests/test_spiral_model.py holds the DC resistance at -40, 27 and 125 °C to a hand calculation and the library to the Python model at 125 °C and -40 °C. The measured octagon is compared at 27 °C, where the coefficient changes nothing, and its data states no temperature.

### Capacitance and substrate

Cox is the parallel-plate capacitance of the track (3.23 aF/µm² at 11.23 µm) plus the Sakurai and Tamaru fringe term on the band's inner and outer edges. Neighbouring turns couple by Sakurai and Tamaru's coupling term. Both the sidewall coupling and the crossovers see about one turn's share of the voltage, so they enter Cturns weighted by (1/n)². The substrate below each half of the track is the EPI layer crossed vertically, in series with the spreading into the bulk. The geometric capacitance of the spreading is that of a thin ring electrode on a half space, 2π²·ε·b / ln(32b/W), capped by that of the disc of the same outer area. Its resistance follows from R·C = ε/σ of the bulk. The model does not include the ground ring around the measured spiral.

## Comparison with the measured octagon

The reference benches hold the model at the measured geometry (w = 12 µm, s = 3 µm, d = 200 µm, 2 turns) in an ngspice `sp` run from 0.1 to 20 GHz. The measurement is THRU de-embedded, and its fixture does not say whether the reference plane sits at the pads or at the spiral, so the model is read two ways:

- ref (`benches/spiral_ref.sp`) puts the two 57 µm TopMetal1 leads in front of the spiral as `spiral_lead` elements. Their centre spacing of 56.4 µm is taken from the vendor's openEMS two-port set-up of the same structure, which draws them at x = ±22.2 to ±34.2 µm ("IHP SG13G2 2 nH octagon inductor: measured and simulated S-parameters", its table of files, the openEMS two-port set-up).
- bare (`benches/spiral_ref_bare.sp`) leaves the leads out.

`make spiral-check` runs both benches, reads both dies and judges each figure at both ports, L and Rs from -1/Y12 and Q and Csh at the driven port with the other grounded. Each row is the signed error against the worst of the two dies and two ports. The same figures of the ref model against the openEMS two-port (0 to 30 GHz, one lumped port at the end of each lead) are printed with no limit, because the limits are set against the measurement. Note that this set-up has 17.73 µm of oxide where the structure of the measured test case has 15.73 µm, and it returns both ports to a Metal1 plate beside the leads. The command writes every table below to `build/spiral-check/comparison.md`, and it fails unless each miss is listed in signoff/pending and each listed row still misses. The tables here are copied from that file of one `make spiral-check` run on this tree.

| figure | limit | ref | bare | model with leads against openEMS |
|---|---|---|---|---|
| l_1g_err_pct | 5% | +4.20% (x5y8 port 2), pass | +1.23% (x5y8 port 2), pass | +4.28% |
| rs_0g1_err_pct | 10% | +10.62% (x5y8 port 2), listed miss | -2.89% (x2y7 port 1), pass | +4.75% |
| rs_10g_err_pct | 20% | +21.31% (x5y8 port 1), listed miss | +18.65% (x5y8 port 1), pass | -24.97% |
| q_2g_err_pct | 20% | +10.07% (x2y7 port 2), pass | +19.59% (x2y7 port 2), pass | +19.83% |
| q_5g_err_pct | 20% | +16.89% (x5y8 port 2), pass | +29.19% (x5y8 port 2), listed miss | +32.14% |
| q_10g_err_pct | 20% | +17.48% (x5y8 port 2), pass | +35.94% (x5y8 port 2), listed miss | +20.05% |
| csh_10g_err_pct | 25% | -24.26% (x5y8 port 2), pass | -36.44% (x5y8 port 2), listed miss | -29.18% |

The two readings disagree, and nothing in the fixture decides between them. The ref reading misses on series R, and the bare reading misses on Q and Csh. The openEMS two-port, which holds the leads by construction, reads 1.672 nH and 1.56 Ω at 0.1 GHz against 1.739 nH and 1.64 Ω for ref and 1.689 nH and 1.47 Ω for bare, and a lower Q than either die, so it does not decide between them either.

A designer must allow for the worse reading of each figure. For Q that is bare, where the model overstates the measured Q by up to 35.9% (10 GHz, die x5y8, port 2). The plan's sizing reruns the worst corner with the spiral's series resistance raised by 30%, which covers the ref reading (+17.5%) but not this one. Lowering the model's Q by 36% needs the series resistance raised by about 36% at 10 GHz, less where the substrate's loss takes part of it.

The library has two parameters for such a raise. `rser` scales the metals' resistivity, that is the skin ladder's resistors and the crossovers. A higher resistivity also deepens the skin depth, so on the line spiral `rser = 1.36` raises R by 36% at DC but by only about 19% at 10 GHz, and covers about half of the Q error. `rscale` scales the ladder's resistors and inductors and the crossovers together, which raises the series impedance of the metal by the same factor at every frequency. The partial inductance less the ladder's DC internal inductance is kept, so L at DC is unchanged, and at 10 GHz it moves by 0.15% on the measured octagon's geometry. tests/test_spiral_model.py holds both against the Python model. The sizing (doc/da4_sizing.md, `make sizing`) runs the worst corner with `rscale` at 1.3 and 1.36, on top of the temperature coefficient below.

Both ref misses come from the DC resistance. With the kit's nominal sheet resistances the ref model has 1.64 Ω at 0.1 GHz against 1.51 Ω and 1.48 Ω measured, and the openEMS two-port with the same nominal conductivities has 1.56 Ω. About half of the offset is therefore the model's own, 5% above openEMS, and the rest is the silicon of both dies, 3 to 5% below the kit's typical values. The resistance at 10 GHz is mostly that DC value times the skin ratio. Die x5y8 reads 2.10 Ω there against 2.52 Ω on die x2y7, so no single value lies within 20% of both unless it is between 2.02 and 2.52 Ω. The library holds the kit's nominal resistances, and no parameter has been fitted to the measurement. The bare misses have no cause shown by a run here. The model leaves out both the proximity effect and the ground ring around the measured spiral. Every miss is listed in signoff/pending as `towpath:miss:spiral_model_<row>`.

The differential figures take Z11 - Z12 - Z21 + Z22 of each two-port and the one-port of the openEMS differential run. Measured Csh at 0.1 GHz is noise, because Y11 + Y12 is tiny there.

| frequency (GHz) | source | differential L (nH) | differential R (Ω) | differential Q |
|---|---|---|---|---|
| 0.1 | model with its leads (benches/spiral_ref.sp) | 1.739 | 1.64 | 0.7 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.689 | 1.47 | 0.7 |
|  | die x2y7 | 1.663 | 1.51 | 0.7 |
|  | die x5y8 | 1.657 | 1.48 | 0.7 |
|  | openEMS two-port | 1.672 | 1.56 | 0.7 |
|  | openEMS one-port | 1.678 | 1.61 | 0.7 |
| 1 | model with its leads (benches/spiral_ref.sp) | 1.742 | 1.66 | 6.6 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.692 | 1.49 | 7.1 |
|  | die x2y7 | 1.674 | 1.61 | 6.5 |
|  | die x5y8 | 1.672 | 1.59 | 6.6 |
|  | openEMS two-port | 1.670 | 1.69 | 6.2 |
|  | openEMS one-port | 1.679 | 1.69 | 6.2 |
| 2 | model with its leads (benches/spiral_ref.sp) | 1.748 | 1.75 | 12.6 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.698 | 1.57 | 13.6 |
|  | die x2y7 | 1.670 | 1.85 | 11.3 |
|  | die x5y8 | 1.667 | 1.83 | 11.4 |
|  | openEMS two-port | 1.669 | 2.02 | 10.4 |
|  | openEMS one-port | 1.683 | 1.91 | 11.0 |
| 5 | model with its leads (benches/spiral_ref.sp) | 1.793 | 2.39 | 23.5 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.738 | 2.14 | 25.5 |
|  | die x2y7 | 1.706 | 2.68 | 20.0 |
|  | die x5y8 | 1.704 | 2.67 | 20.0 |
|  | openEMS two-port | 1.710 | 3.15 | 17.0 |
|  | openEMS one-port | 1.728 | 3.01 | 18.0 |
| 10 | model with its leads (benches/spiral_ref.sp) | 1.971 | 5.19 | 23.9 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.898 | 4.54 | 26.2 |
|  | die x2y7 | 1.916 | 5.22 | 23.1 |
|  | die x5y8 | 1.918 | 5.33 | 22.6 |
|  | openEMS two-port | 2.010 | 6.42 | 19.7 |
|  | openEMS one-port | 2.000 | 5.98 | 21.0 |
| 15 | model with its leads (benches/spiral_ref.sp) | 2.368 | 12.65 | 17.6 |
|  | model without leads (benches/spiral_ref_bare.sp) | 2.245 | 10.56 | 20.0 |
|  | die x2y7 | 2.449 | 12.89 | 17.9 |
|  | die x5y8 | 2.461 | 13.54 | 17.1 |
|  | openEMS two-port | 2.946 | 18.92 | 14.7 |
|  | openEMS one-port | 2.791 | 16.29 | 16.1 |

| frequency (GHz) | source | L, -1/Y12 (nH) | Rs, -1/Y12 (Ω) | Q11, port 2 grounded | Csh at port 1 (fF) |
|---|---|---|---|---|---|
| 0.1 | model with its leads (benches/spiral_ref.sp) | 1.739 | 1.64 | 0.7 | 65.5 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.689 | 1.47 | 0.7 | 57.2 |
|  | die x2y7 | 1.663 | 1.51 | 0.7 | -60.7 |
|  | die x5y8 | 1.657 | 1.48 | 0.7 | -57.5 |
|  | openEMS two-port | 1.672 | 1.56 | 0.7 | 32.9 |
| 1 | model with its leads (benches/spiral_ref.sp) | 1.740 | 1.65 | 6.5 | 41.4 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.690 | 1.48 | 7.1 | 35.1 |
|  | die x2y7 | 1.672 | 1.60 | 6.5 | 42.5 |
|  | die x5y8 | 1.670 | 1.58 | 6.6 | 46.9 |
|  | openEMS two-port | 1.668 | 1.68 | 6.2 | 40.4 |
| 2 | model with its leads (benches/spiral_ref.sp) | 1.742 | 1.68 | 12.2 | 28.4 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.693 | 1.51 | 13.2 | 23.7 |
|  | die x2y7 | 1.664 | 1.80 | 11.1 | 31.7 |
|  | die x5y8 | 1.660 | 1.78 | 11.1 | 34.8 |
|  | openEMS two-port | 1.661 | 1.96 | 10.2 | 36.6 |
| 5 | model with its leads (benches/spiral_ref.sp) | 1.760 | 1.89 | 19.6 | 21.5 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.712 | 1.74 | 21.6 | 18.0 |
|  | die x2y7 | 1.668 | 2.24 | 17.5 | 27.3 |
|  | die x5y8 | 1.665 | 2.15 | 17.0 | 28.7 |
|  | openEMS two-port | 1.671 | 2.66 | 14.9 | 28.9 |
| 10 | model with its leads (benches/spiral_ref.sp) | 1.830 | 2.55 | 15.4 | 20.1 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.786 | 2.49 | 17.8 | 16.9 |
|  | die x2y7 | 1.748 | 2.52 | 14.9 | 25.5 |
|  | die x5y8 | 1.747 | 2.10 | 13.6 | 25.9 |
|  | openEMS two-port | 1.811 | 3.40 | 13.1 | 27.9 |
| 15 | model with its leads (benches/spiral_ref.sp) | 1.965 | 3.57 | 8.8 | 19.8 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.929 | 3.69 | 11.0 | 16.6 |
|  | die x2y7 | 1.914 | 1.64 | 7.5 | 25.6 |
|  | die x5y8 | 1.920 | 0.44 | 6.6 | 25.8 |
|  | openEMS two-port | 2.158 | 3.93 | 5.9 | 28.0 |

| frequency (GHz) | source | L, -1/Y21 (nH) | Rs, -1/Y21 (Ω) | Q22, port 1 grounded | Csh at port 2 (fF) |
|---|---|---|---|---|---|
| 0.1 | model with its leads (benches/spiral_ref.sp) | 1.739 | 1.64 | 0.7 | 65.5 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.689 | 1.47 | 0.7 | 57.2 |
|  | die x2y7 | 1.664 | 1.51 | 0.7 | 184.6 |
|  | die x5y8 | 1.656 | 1.48 | 0.7 | 173.9 |
|  | openEMS two-port | 1.672 | 1.56 | 0.7 | 52.7 |
| 1 | model with its leads (benches/spiral_ref.sp) | 1.740 | 1.65 | 6.5 | 41.4 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.690 | 1.48 | 7.1 | 35.1 |
|  | die x2y7 | 1.672 | 1.60 | 6.5 | 44.1 |
|  | die x5y8 | 1.670 | 1.58 | 6.6 | 48.7 |
|  | openEMS two-port | 1.668 | 1.68 | 6.2 | 41.7 |
| 2 | model with its leads (benches/spiral_ref.sp) | 1.742 | 1.68 | 12.2 | 28.4 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.693 | 1.51 | 13.2 | 23.7 |
|  | die x2y7 | 1.664 | 1.80 | 11.0 | 33.6 |
|  | die x5y8 | 1.660 | 1.78 | 11.1 | 37.0 |
|  | openEMS two-port | 1.661 | 1.96 | 10.1 | 37.4 |
| 5 | model with its leads (benches/spiral_ref.sp) | 1.760 | 1.89 | 19.6 | 21.5 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.712 | 1.74 | 21.6 | 18.0 |
|  | die x2y7 | 1.668 | 2.24 | 17.3 | 28.0 |
|  | die x5y8 | 1.665 | 2.15 | 16.7 | 29.4 |
|  | openEMS two-port | 1.671 | 2.66 | 14.8 | 29.4 |
| 10 | model with its leads (benches/spiral_ref.sp) | 1.830 | 2.55 | 15.4 | 20.1 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.786 | 2.49 | 17.8 | 16.9 |
|  | die x2y7 | 1.748 | 2.53 | 14.5 | 26.1 |
|  | die x5y8 | 1.747 | 2.11 | 13.1 | 26.5 |
|  | openEMS two-port | 1.811 | 3.40 | 12.8 | 28.4 |
| 15 | model with its leads (benches/spiral_ref.sp) | 1.965 | 3.57 | 8.8 | 19.8 |
|  | model without leads (benches/spiral_ref_bare.sp) | 1.929 | 3.69 | 11.0 | 16.6 |
|  | die x2y7 | 1.915 | 1.66 | 6.9 | 26.3 |
|  | die x5y8 | 1.920 | 0.44 | 6.0 | 26.4 |
|  | openEMS two-port | 2.158 | 3.93 | 5.6 | 28.5 |


![L from -1/Y12](figures/spiral_l.png)

![Series R from -1/Y12](figures/spiral_rs.png)

![Single-ended Q](figures/spiral_q.png)

All three plots are drawn by `make spiral-check`. At 5 GHz, near its peak, the model's Q lies 12 to 15% above the dies at port 1 with the leads and 23 to 27% without. Above 12 GHz the measured Rs falls and goes negative, which a lumped π section can't follow.

## Capacitance to substrate against Magic

The signed-off spiral `lg` is simulated from its own extracted netlist (`build/cells/lg_extracted.spice`, written by `towpath cells`). That netlist holds the model with `csub=0` and the same oxide and substrate network written out as explicit elements at each lead, so the simulation is unchanged and sign-off can count its capacitance. Magic can't extract the inductor2, but signoff still runs Magic on lg's metal and holds our netlist to at least half of Magic's capacitance. At the one geometry of lg (w = 8 µm, s = 2.5 µm, d = 101.56 µm, 2 turns) the two calculations and Magic's own coefficients compare as follows.

| calculation | capacitance to substrate |
|---|---|
| model, Cox of both leads (`make spiral-check`, design table: area 20.6 fF, fringe on the band's inner and outer edges 30.2 fF) | 50.7 fF |
| Magic's extraction of lg's metal (`signoff run signoff/da4.toml`, pex item lg, Magic's flat.spice) | 23.5 fF |
| Magic's TopMetal2 coefficients applied by hand to the drawn metal, 3.233 aF/µm² over 6606 µm² and 31.175 aF/µm over 1683 µm of edge | 73.8 fF |
| the same for the TopMetal1 crossover, 5.649 aF/µm² and 37.383 aF/µm | 5.0 fF |

Magic's extraction is close to the area term alone (21.4 fF of TopMetal2 and 1.6 fF of TopMetal1), so it leaves out nearly all of the fringe, which its own coefficients would add for every edge. The hand sum with those coefficients counts the fringe on every edge, including the edges that face a neighbouring turn 2.5 µm away, where the field ends on the neighbour rather than on the substrate. The model counts the fringe only on the band's inner and outer edges, and lies between the two. signoff's figure `lg.wiring_fF` (`signoff run signoff/da4.toml`) reads 257.6 fF because it adds up every capacitor of our netlist, including the EPI and bulk capacitances that sit in series behind Cox. The capacitance to substrate is Cox, 50.7 fF.

## The design spiral

`synthesise` finds, for a wanted L, metal, w and s, the whole number of turns and the d that reach it in the closed form, with d on a 10 nm step. Of the turn counts that reach it (`candidates`), it keeps the one with the highest single-ended Q at 10 GHz in the model. da4's spirals keep w = 8 µm and s = 2.5 µm. Wider tracks give more Q in this model, but the model leaves out the proximity effect that grows with width, so the gain is not shown by it. The tables are copied from the design section of `build/spiral-check/comparison.md` of the same `make spiral-check` run. design_q_10g is Q at port 1 with port 2 grounded, and design_cox_ff is the sum of the area and fringe parts.

| figure | value |
|---|---|
| design_l_nh | 0.8001 |
| design_rs_1g_ohm | 1.268 |
| design_rs_10g_ohm | 1.915 |
| design_q_10g | 22.22 |
| design_csh_ff | 8.508 |
| design_cox_ff | 50.74 |
| geometry | w 8 µm, s 2.5 µm, d 101.56 µm, 2 turns, 138.56 µm outer |
| DC resistance (Ω) | 1.26 |
| Cox, area part (fF) | 20.6 |
| Cox, fringe on the band's inner and outer edges (fF) | 30.2 |

| turns | d (µm) | outer (µm) | single-ended Q at 10 GHz | picked |
|---|---|---|---|---|
| 1 | 286.82 | 302.82 | 17.92 |  |
| 2 | 101.56 | 138.56 | 22.22 | yes |
| 3 | 48.67 | 106.67 | 22.01 |  |
| 4 | 20.19 | 99.19 | 20.45 |  |

For 0.80 nH it picks 2 turns with d = 101.56 µm, and three turns come within 1% of its Q in a smaller outline. The design spiral has no leads in its bench, because its routing belongs to the tiler. Its Q at 10 GHz must be read with the model's error against the measured octagon, +17.5% with the leads and +35.9% without.
