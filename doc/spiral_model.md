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

Each turn is taken as a closed octagon at its centre line, and the turns are in series. L is the sum over every two turns of Neumann's integral between their centre lines, plus each turn's own term as the integral between its centre line and a copy lifted by the geometric mean distance of the track, 0.2235 (w + t). The integral is evaluated segment by segment, exactly along one segment and by the midpoint rule along the other (`filament_inductance`). We chose the segment sum over the current-sheet expression because the plan found the latter 8% high at the measured octagon, against a 5% limit.

A sum over segments can't be written as `.param` expressions. The library therefore takes each turn as a circle of the same perimeter and uses the loop formula μ0 r (ln(8r/g) - 2) for each turn and Maxwell's formula for two coaxial circles, with K and E from six steps of the arithmetic-geometric mean. Two factors scale the own and the mutual terms. They are fitted by least squares to the segment sum over 1 to 6 turns, w from 2 to 30 µm, s from 2 to 10 µm and d from 20 to 400 µm (kself = 0.9687, kmutual = 0.9823), and the closed form then lies within 1.2% of the sum over that whole range. The fit is to our own segment sum, not to any measurement, and tests/test_spiral_model.py holds it to the sum.

### Series resistance

The skin effect is modelled as a ladder for a flat track that carries its current on both faces. The half thickness is cut into seven layers, each 1.6 times thicker than the one above it. Layer k has R = Rdc·(t/2)/dk, and the flux between the centres of layers k and k + 1, a distance g apart, gives L = μ0·l·g/(2W). The ladder follows the exact slab impedance Rdc·k·coth(k), with k = (1 + j)·t/(2δ), within 3% in R up to 30 GHz for both top metals. Proximity effect, the crowding of current across the width by the field of the neighbouring turns, is not modelled.

### Capacitance and substrate

Cox is the parallel-plate capacitance of the track (3.23 aF/µm² at 11.23 µm) plus the Sakurai and Tamaru fringe term on the band's inner and outer edges. Neighbouring turns couple by Sakurai and Tamaru's coupling term. Both the sidewall coupling and the crossovers see about one turn's share of the voltage, so they enter Cturns weighted by (1/n)². The substrate below each half of the track is the EPI layer crossed vertically, in series with the spreading into the bulk. The geometric capacitance of the spreading is that of a thin ring electrode on a half space, 2π²·ε·b / ln(32b/W), capped by that of the disc of the same outer area. Its resistance follows from R·C = ε/σ of the bulk. The model does not include the ground ring around the measured spiral.

## Comparison with the measured octagon

The reference bench `benches/spiral_ref.sp` holds the model at the measured geometry (w = 12 µm, s = 3 µm, d = 200 µm, 2 turns) with its two 57 µm TopMetal1 leads as separate `spiral_lead` elements, in an ngspice `sp` run from 0.1 to 20 GHz. `make spiral-check` runs it, reads the two measured dies and prints each figure as the signed error against the worse die.

| figure | limit | model against the worse die | verdict |
|---|---|---|---|
| ref_l_1g_err_pct | 5% | +3.11% | pass |
| ref_rs_0g1_err_pct | 10% | +10.58% (die x5y8) | listed miss |
| ref_rs_10g_err_pct | 20% | +22.99% (die x5y8) | listed miss |
| ref_q11_2g_err_pct | 20% | +8.74% | pass |
| ref_q11_5g_err_pct | 20% | +14.38% | pass |
| ref_q11_10g_err_pct | 20% | +12.71% | pass |
| ref_csh_10g_err_pct | 25% | -22.46% | pass |

Both misses come from the DC resistance. With the kit's nominal sheet resistances the model has 1.64 Ω at 0.1 GHz against 1.51 Ω and 1.48 Ω measured. openEMS with the same nominal conductivities gives 1.61 Ω on the same layout, so the silicon of both dies lies about 8% below the kit's typical values. The resistance at 10 GHz is mostly that DC value times the skin ratio. Die x5y8 reads 2.10 Ω there against 2.52 Ω on die x2y7, so only a model between 2.02 and 2.52 Ω can pass. What was run:

- the ladder of four layers growing by 2.2, which overshot the exact slab impedance by up to 8% in R and was replaced by seven layers growing by 1.6 (3%),
- the exact slab impedance in place of the ladder in the Python model, which lowers R at 10 GHz by about 2% and still misses,
- the kit's nominal resistances as they are, which is what the library holds.

No parameter has been fitted to the measurement, and both figures stay on signoff/pending as `towpath:miss:spiral_model_ref_rs_0g1_err_pct` and `towpath:miss:spiral_model_ref_rs_10g_err_pct`.

The tables are from `make spiral-check`'s reference run (`comparison_table` in `towpath.spiral_check`). The differential figures take Z11 - Z12 - Z21 + Z22 of each two-port and the one-port of the openEMS run. Measured Csh at 0.1 GHz is noise, because Y11 + Y12 is tiny there.

| frequency (GHz) | source | differential L (nH) | differential R (Ω) | differential Q |
|---|---|---|---|---|
| 0.1 | model | 1.720 | 1.64 | 0.7 |
|  | die x2y7 | 1.663 | 1.51 | 0.7 |
|  | die x5y8 | 1.657 | 1.48 | 0.7 |
|  | openEMS | 1.678 | 1.61 | 0.7 |
| 1 | model | 1.723 | 1.66 | 6.5 |
|  | die x2y7 | 1.674 | 1.61 | 6.5 |
|  | die x5y8 | 1.672 | 1.59 | 6.6 |
|  | openEMS | 1.679 | 1.69 | 6.2 |
| 2 | model | 1.730 | 1.75 | 12.4 |
|  | die x2y7 | 1.670 | 1.85 | 11.3 |
|  | die x5y8 | 1.667 | 1.83 | 11.4 |
|  | openEMS | 1.683 | 1.91 | 11.0 |
| 5 | model | 1.774 | 2.39 | 23.3 |
|  | die x2y7 | 1.706 | 2.68 | 20.0 |
|  | die x5y8 | 1.704 | 2.67 | 20.0 |
|  | openEMS | 1.728 | 3.01 | 18.0 |
| 10 | model | 1.952 | 5.18 | 23.7 |
|  | die x2y7 | 1.916 | 5.22 | 23.1 |
|  | die x5y8 | 1.918 | 5.33 | 22.6 |
|  | openEMS | 2.000 | 5.98 | 21.0 |
| 15 | model | 2.349 | 12.62 | 17.5 |
|  | die x2y7 | 2.449 | 12.89 | 17.9 |
|  | die x5y8 | 2.461 | 13.54 | 17.1 |
|  | openEMS | 2.791 | 16.29 | 16.1 |

| frequency (GHz) | source | L, -1/Y12 (nH) | Rs, -1/Y12 (Ω) | Q11, port 2 grounded | Csh at port 1 (fF) |
|---|---|---|---|---|---|
| 0.1 | model | 1.721 | 1.64 | 0.7 | 65.5 |
|  | die x2y7 | 1.663 | 1.51 | 0.7 | -60.7 |
|  | die x5y8 | 1.657 | 1.48 | 0.7 | -57.5 |
| 1 | model | 1.721 | 1.65 | 6.5 | 41.4 |
|  | die x2y7 | 1.672 | 1.60 | 6.5 | 42.5 |
|  | die x5y8 | 1.670 | 1.58 | 6.6 | 46.9 |
| 2 | model | 1.724 | 1.68 | 12.0 | 28.4 |
|  | die x2y7 | 1.664 | 1.80 | 11.1 | 31.7 |
|  | die x5y8 | 1.660 | 1.78 | 11.1 | 34.8 |
| 5 | model | 1.743 | 1.90 | 19.4 | 21.5 |
|  | die x2y7 | 1.668 | 2.24 | 17.5 | 27.3 |
|  | die x5y8 | 1.665 | 2.15 | 17.0 | 28.7 |
| 10 | model | 1.814 | 2.58 | 15.4 | 20.1 |
|  | die x2y7 | 1.748 | 2.52 | 14.9 | 25.5 |
|  | die x5y8 | 1.747 | 2.10 | 13.6 | 25.9 |
| 15 | model | 1.952 | 3.66 | 8.8 | 19.8 |
|  | die x2y7 | 1.914 | 1.64 | 7.5 | 25.6 |
|  | die x5y8 | 1.920 | 0.44 | 6.6 | 25.8 |

![L from -1/Y12](figures/spiral_l.png)

![Series R from -1/Y12](figures/spiral_rs.png)

![Single-ended Q](figures/spiral_q11.png)

All three plots are drawn by `make spiral-check`. The model's Q peaks about 10% above the dies near 5 GHz, where the missing proximity effect shows. Above 12 GHz the measured Rs falls and goes negative, which a lumped π section can't follow.

## Capacitance to substrate against Magic

The signed-off spiral `lg` is simulated from its own extracted netlist (`build/cells/lg_extracted.spice`, written by `towpath cells`). That netlist holds the model with `csub=0` and the same oxide and substrate network written out as explicit elements at each lead, so the simulation is unchanged and sign-off can count its capacitance. Magic can't extract the inductor2, but signoff still runs Magic on lg's metal and holds our netlist to at least half of Magic's capacitance. At the one geometry of lg (w = 8 µm, s = 2.5 µm, d = 101.56 µm, 2 turns) the two calculations and Magic's own coefficients compare as follows.

| calculation | capacitance to substrate |
|---|---|
| model, Cox of both leads (area 20.6 fF, fringe on the band's inner and outer edges 30.2 fF) | 50.7 fF |
| Magic's extraction of lg's metal (`signoff run signoff/da4.toml`, pex item lg, Magic's flat.spice) | 23.5 fF |
| Magic's TopMetal2 coefficients applied by hand to the drawn metal, 3.233 aF/µm² over 6606 µm² and 31.175 aF/µm over 1683 µm of edge | 73.8 fF |
| the same for the TopMetal1 crossover, 5.649 aF/µm² and 37.383 aF/µm | 5.0 fF |

Magic's extraction is close to the area term alone (21.4 fF of TopMetal2 and 1.6 fF of TopMetal1), so it leaves out nearly all of the fringe, which its own coefficients would add for every edge. The hand sum with those coefficients counts the fringe on every edge, including the edges that face a neighbouring turn 2.5 µm away, where the field ends on the neighbour rather than on the substrate. The model counts the fringe only on the band's inner and outer edges, and lies between the two. signoff's figure `lg.wiring_fF` reads 257.6 fF because it adds up every capacitor of our netlist, including the EPI and bulk capacitances that sit in series behind Cox. The capacitance to substrate is Cox, 50.7 fF.

## The design spiral

`synthesise` finds, for a wanted L, metal, w and s, the whole number of turns and the d that reach it in the closed form, with d on a 10 nm step. Of the turn counts that reach it, it keeps the one with the highest single-ended Q at 10 GHz in the model. We keep the plan's w = 8 µm and s = 2.5 µm. Wider tracks give more Q in this model, but the model leaves out the proximity effect that grows with width, so the gain is not shown by it. For 0.80 nH it picks 2 turns with d = 101.56 µm (138.6 µm outer). Three turns reach it at 106.7 µm outer with Q11 = 22.0 at 10 GHz against 22.2.

| figure | value (`make spiral-check`) |
|---|---|
| design_l_nh | 0.8001 |
| design_rs_1g_ohm | 1.268 |
| design_rs_10g_ohm | 1.915 |
| design_q11_10g | 22.22 |
| design_csh_ff | 8.51 |
| Cox, both leads | 50.7 fF |

The design spiral has no leads in its bench, because its routing belongs to the tiler. Its Q11 at 10 GHz should be read with the 12.7% by which the model overstates the measured octagon there.
