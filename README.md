# towpath

towpath is a Python layout library and array compiler for da4, a four-stage distributed amplifier on IHP SG13G2. It draws every cell from its own klayout.db primitives (MOS fingers, guard rings, common-centroid pairs with dummies), writes the matching SPICE netlist from its own netlister, and hands both to sign-off.

## Set-up and use

Both commands set up a fresh machine by themselves (a Python 3.11 virtual environment in `.venv` with klayout and numpy from the package registry):

| command | what it does |
|---|---|
| `make signoff` | builds every cell's GDS and netlist into `build/cells` and runs `signoff run signoff/da4.toml` |
| `make test` | runs pytest, then `make signoff` |

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`.

The cells can also be drawn one at a time:

```
.venv/bin/towpath pair --dev sg13_lv_nmos --w 2u --l 0.13u --nf 8 --dummies 2 --ring p+ --out build/pair
.venv/bin/towpath cells gain_cell
```

and from Python, `towpath.pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+")` returns the same `Cell`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, extraction, the benches at every corner and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending` |
| ngspice, Magic, netgen, KLayout | run by `signoff` and by the benches |
| the IHP SG13G2 kit under `$PDK_ROOT` | layers, rules and device models, read at run time |

## Layout of the repository

| path | holds |
|---|---|
| `towpath/` | the package and the `towpath` command |
| `benches/` | ngspice decks that print `name = value` figures |
| `signoff/` | `da4.toml`, the copied `da4.limits.toml` and `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest |
