# Paper reproduction: π-filtering distributed amplifier

We rebuild the design example of "Design A Distributed Amplifier System Using Π-Filtering Structure" (section "Design Example") with ideal elements in ngspice and hold the results to the paper's equations 1 to 5. Both forms have four stages, L = 1.6 nH and C = 0.636 pF per line section, gm = 0.05 S per stage as a VCCS, and 50 Ω ports and terminations. The gate and drain lines are identical, so S11 and S22 come out equal in every run.

- The π form has three line inductors between the four stage nodes and a bisected-T m-derived half section at each of the four corners (m = 1.7 in the paper's convention). The series arm (L parallel C1) faces the port or the termination resistor, and C2 sits on the end stage node.
- The T form has the same three line inductors, the end half inductor L/2 at each corner, and a bisected-π m-derived half section (m = 0.6) beyond it. L/2 and L1 are in series and are drawn as one inductor of L/2 + L1. The shunt arm (L2 in series with C) sits on the port or termination node.

Each end stage node of the π lines holds C/2 of line capacitance beside C2. This is the image-parameter reading, in which the line consists of three π sections and the terminations attach at their mid-shunt ends. The paper's text does not say how the end stage capacitance is split, and a stage with its whole C at the end node gives a very different result (see "Variants").

## Results

Both forms with the paper's termination values, 10 MHz to 20 GHz in 10 MHz steps (`towpath paper`, also `make paper`). Flatness is half the peak-to-peak dB(S21) from 0.1 GHz to the band edge, and the worst S11 and S22 are taken from 0.1 GHz to 8 GHz. The 0.9 fc edge is 8.98 GHz, from the line cutoff of eq. 2.

| figure | π form | T form | paper's equation |
|---|---|---|---|
| low-frequency S21 (10 MHz) | 13.98 dB | 13.98 dB | 13.98 dB (eq. 1) |
| S21 at 1 GHz | 14.03 dB | 14.02 dB | |
| -3 dB cutoff | 10.33 GHz | 10.25 GHz | 9.98 GHz (eq. 2) |
| flatness to 8 GHz | 2.20 dB | 2.29 dB | |
| flatness to 0.9 fc | 3.60 dB | 3.41 dB | |
| worst S11 to 8 GHz | -24.24 dB | -19.54 dB | |
| worst S22 to 8 GHz | -24.24 dB | -19.54 dB | |
| inductors, both lines | 10 | 14 | |
| inductance, both lines | 11.48 nH | 16.84 nH | |

Eq. 3 gives Z0 = 50.16 Ω for the line, so the lines sit 0.3% above the 50 Ω ports.

## Checks

Every check runs in `towpath paper`, which exits non-zero if any of them fails or if any ngspice run crashes, times out or leaves a figure out. All eight pass with the paper's values (`towpath paper`).

| check | limit | result |
|---|---|---|
| low-frequency S21 of each form against eq. 1 | 0.2 dB | within 0.001 dB for both forms |
| -3 dB cutoff of each form (3 dB below the 10 MHz S21) against eq. 2 | 10% | +3.5% (π), +2.7% (T) |
| image impedances from the ABCD matrices against eqs. 4 and 5, ω/ωc from 0.001 to 0.95 | 0.5% | within 2e-15 |
| ngspice input impedance of three π sections closed in Z_iπ, and of three π sections with a bisected-T closed in Z_iT, at ω/ωc = 0.8 | 0.5% | 83.595 Ω against 83.595 Ω from eq. 4, within 2e-6 |
| paper's m with the least worst deviation of Z_iT from Z0 on 0 ≤ ω/ωc ≤ 0.9, swept from 1.0 to 2.5 in steps of 0.05 | within 0.1 of 1.7 | least at m = 1.75 (6.62%), 7.31% at m = 1.7 |

The ABCD grid starts at ω/ωc = 0.001 because the quotient AB/CD is 0/0 at DC. The image impedances are sqrt(AB/CD) at port 1 and sqrt(DB/CA) at port 2. The ngspice point uses bisected-T values derived from L, C and m, because the paper's rounded values do not close the line in its image impedance (next section).

The cutoff lands above eq. 2 in both forms because S21 rises towards the line cutoff. With lossless lines and ideal transconductors, the gain grows as 1/(1 - (ω/ωc)²), and S21 peaks near 27 dB just below 10 GHz before it falls through the -3 dB level (Figs. 7 and 8 below). The same peaking sets the flatness figures of both forms, which differ by only 0.1 to 0.2 dB.

## Element values

Eq. 5 carries 1 - 1/m² where the usual shunt-derived section carries 1 - m², so the paper's m for the bisected-T is the reciprocal of the usual m. The paper's m = 1.7 is m = 0.588 in the usual form. For the bisected-π the paper's m = 0.6 is the usual m, as its L1 = mL/2 shows. The two terminations therefore use almost the same usual m.

| section | element | from L, C and m | paper | paper against ours |
|---|---|---|---|---|
| bisected-T | L = mL/2 | 0.4706 nH | 0.47 nH | -0.1% |
| bisected-T | C1 = (1 - m²)C/(2m) | 0.3535 pF | 0.35 pF | -1.0% |
| bisected-T | C2 = mC/2 | 0.1871 pF | 0.18 pF | -3.8% |
| bisected-π | L1 = mL/2 | 0.48 nH | 0.48 nH | 0 |
| bisected-π | L2 = (1 - m²)L/(2m) | 0.8533 nH | 0.53 nH | -37.9% |
| bisected-π | C = mC/2 | 0.1908 pF | 0.2 pF | +4.8% |
| line for 50 Ω and 10 GHz | L = Z0²C | 1.592 nH | 1.6 nH | +0.5% |
| line for 50 Ω and 10 GHz | C = 1/(π fc Z0) | 0.6366 pF | 0.636 pF | -0.1% |

The usual m is used in the formulas above (`towpath paper` prints this table). The bisected-π L2 is the one large difference. The paper's 0.53 matches the factor (1 - m²)/(2m) = 0.533 before it is multiplied by L, and we simulate the paper's value as stated.

With the paper's rounded values, the ABCD image impedances of the sections miss the equations (`towpath paper`):

| section end | compared with | largest difference to 0.95 ωc |
|---|---|---|
| bisected-T, line end | eq. 4 | 6.7% |
| bisected-T, load end | eq. 5 | 9.5% |
| bisected-π, line end | constant-k T image impedance | 66.5% |
| bisected-π, load end | series-derived π image impedance | 15.4% |

## Figures

The figures are generated by `python -m towpath.studies.paper_plots` (also `make paper-plots`), which runs its own ngspice decks under `build/paper-plots` and writes the PNG files in `doc/figures/`.

![Z_iT against ω/ωc](figures/paper_fig6_z_image_t.png)

Z_iT at the load end of the bisected-T from eq. 5 for several values of the paper's m, in the manner of the paper's Fig. 6. The dots are the ABCD image impedance at m = 1.7, and the dotted lines mark Z0 and ω/ωc = 0.9.

![S-parameters of the T form](figures/paper_fig7_t_form.png)

S-parameters of the T form with the paper's values, in the manner of Fig. 7.

![S-parameters of the π form](figures/paper_fig8_pi_form.png)

S-parameters of the π form with the paper's values, in the manner of Fig. 8.

![Both forms compared](figures/paper_forms_compared.png)

S21 of both forms with the paper's values (top), and S11 with the paper's values and with values derived from L, C and m (bottom).

## Our reading of the claims

| claim | our result | holds |
|---|---|---|
| m = 1.7 gives the flattest Z_iT (Fig. 6) | least worst-case deviation at m = 1.75 on our grid, 7.31% at 1.7 against 6.62% at 1.75 | yes, within our 0.1 window |
| flatter S21 near cutoff with the π form | flatness to 0.9 fc 3.60 dB (π) against 3.41 dB (T) | no |
| flatter S21 to 8 GHz with the π form | 2.20 dB against 2.29 dB | yes, by 0.09 dB |
| better S11 and S22 with the π form | -24.24 dB against -19.54 dB with the paper's values | yes with the paper's values |
| the same with values derived from L, C and m | -26.14 dB (π) against -29.61 dB (T) | no |
| fewer and smaller inductors with the π form | 10 against 14 inductors, 11.48 nH against 16.84 nH | yes |

The claims verdicts are printed by `towpath paper` and `towpath paper --sections derived`.

- The π form's better return loss with the paper's values comes from the paper's bisected-π values, whose L2 is 38% below the m-derived value. With both terminations derived from L, C and m, the T form matches better to 8 GHz.
- Neither form is flat near cutoff. Both rise by 4.4 to 4.6 dB from 0.1 GHz to 8 GHz (twice the flatness to 8 GHz), as 1/(1 - (ω/ωc)²) predicts, because the peaking belongs to the constant-k line and not to its terminations. The terminations move the flatness by less than 0.2 dB.
- The inductor saving holds as the paper states, and it is the π form's clearest advantage.

## Variants

`towpath paper --sections derived` runs both forms with termination values derived from L, C and m. All eight checks pass.

| figure | π form | T form |
|---|---|---|
| -3 dB cutoff | 10.29 GHz | 10.20 GHz |
| flatness to 8 GHz | 2.22 dB | 2.24 dB |
| flatness to 0.9 fc | 3.58 dB | 3.59 dB |
| worst S11 and S22 to 8 GHz | -26.14 dB | -29.61 dB |
| inductance, both lines | 11.48 nH | 18.13 nH |

`towpath paper --pi-end-c full` keeps the whole C on each end stage node of the π lines beside C2. The π form then reaches only -1.61 dB worst S11 to 8 GHz and a -3 dB cutoff of 7.87 GHz, so its cutoff check fails and the command exits non-zero. The bisected-T only works if the end stage capacitance plus C2 is close to C/2 + mC/2 (0.50 pF), and a transistor with the full 0.636 pF at each end of the line must have its end capacitance reduced.

## Expected failures

Two tests in `tests/test_paper.py` are kept as strict expected failures, because the paper's claims do not hold in our simulation:

- `test_claim_pi_flatter_near_cutoff`. With the paper's values the T form is flatter to 0.9 fc.
- `test_claim_pi_better_return_loss_derived`. With section values derived from L, C and m the T form has the better S11.

No check of the equations is an expected failure.

## Notes on the decks

The decks are written to `build/paper/pi`, `build/paper/t` and `build/paper/image`, one run folder and one ngspice process with one thread each. They follow the kit's example form, with a title line, the sources, the circuit and a `.control` block whose `meas` and `print` lines print each figure as `name = value`. ngspice 45 crashes on `meas sp ... when`, so the -3 dB crossing is taken by `meas ac ... when` on the same vectors. A single-point AC analysis gives `meas ... find` nothing to interpolate, so the image impedance deck prints its point with `print`. A missing, garbled or non-finite figure fails the run.
