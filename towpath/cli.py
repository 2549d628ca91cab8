import argparse
import sys
from pathlib import Path

from towpath.cells import CELLS
from towpath.netlist import check_name
from towpath.primitives.mos import DEVICES
from towpath.primitives.pair import RING_FOR, pair
from towpath.primitives.ring import RINGS
from towpath.primitives.spiral import METALS, spiral
from towpath.tech import KITS, TechError

OUT_HELP = "GDS file, whose stem names the cell and beside which the netlists are written"


def _kit_argument(parser):
    parser.add_argument("--kit", default="ihp-sg13g2",
                        help=f"process kit under $PDK_ROOT, one of {', '.join(KITS)} (default ihp-sg13g2)")


def _cell_path(text):
    """The GDS path of --out, or None for the default, checked before anything is drawn."""
    if text is None:
        return None
    path = Path(text)
    if path.suffix.lower() != ".gds":
        raise ValueError(f"--out {text} is not a .gds file")
    check_name(path.stem)
    return path


def _write(cell, folder):
    for written in cell.write(folder):
        print(written)


# PAIR
def _pair(subcommands):
    parser = subcommands.add_parser("pair", help="draw a common-centroid MOS pair with dummies and a guard ring")
    parser.add_argument("--dev", default="sg13_lv_nmos",
                        help=f"device, one of {', '.join(DEVICES)} (default sg13_lv_nmos)")
    parser.add_argument("--w", default="2u", help="width of one finger, within the kit's range (default 2u)")
    parser.add_argument("--l", default="0.13u", help="gate length, within the kit's range (default 0.13u)")
    parser.add_argument("--nf", default="8", help="fingers of each device, a multiple of 4 (default 8)")
    parser.add_argument("--dummies", default="2", help="dummy fingers at each end (default 2)")
    rings = ", ".join(f"{RING_FOR[kind]} for {dev}" for dev, kind in DEVICES.items())
    parser.add_argument("--ring", default="p+", help=f"guard ring, one of {', '.join(RINGS)} ({rings})")
    _kit_argument(parser)
    parser.add_argument("--out", help=f"{OUT_HELP} (default build/pair/NAME.gds, NAME from the parameters)")
    parser.set_defaults(run=_run_pair)


def _run_pair(args):
    out = _cell_path(args.out)
    cell = pair(dev=args.dev, w=args.w, l=args.l, nf=args.nf, dummies=args.dummies, ring=args.ring,
                name=out.stem if out else None, kit=args.kit)
    _write(cell, out.parent if out else Path("build/pair"))


# SPIRAL
def _spiral(subcommands):
    parser = subcommands.add_parser("spiral", help="draw an octagonal spiral in the kit's inductor2 form for an inductance")
    parser.add_argument("--L", required=True, help="inductance, such as 0.8n")
    parser.add_argument("--metal", default="TopMetal2",
                        help=f"metal of the turns, one of {', '.join(METALS)} (default TopMetal2)")
    parser.add_argument("--w", default="8u", help="track width (default 8u)")
    parser.add_argument("--s", default="2.5u", help="spacing between turns (default 2.5u)")
    _kit_argument(parser)
    parser.add_argument("--out", help=f"{OUT_HELP} (default build/spiral/NAME.gds, NAME from the spiral found)")
    parser.set_defaults(run=_run_spiral)


def _run_spiral(args):
    out = _cell_path(args.out)
    cell = spiral(L=args.L, metal=args.metal, w=args.w, s=args.s, name=out.stem if out else None, kit=args.kit)
    _write(cell, out.parent if out else Path("build/spiral"))
    found = cell.info["spiral"]
    print(f"{cell.name}: w = {found.w:g} um, s = {found.s:g} um, d = {found.d:g} um, {found.turns} turns, "
          f"{found.outer:g} um outer")


# SIGNED-OFF CELLS
def _cells(subcommands):
    parser = subcommands.add_parser("cells", help="build every signed-off cell")
    parser.add_argument("--folder", default="build/cells",
                        help="folder for the GDS files and netlists (default build/cells)")
    _kit_argument(parser)
    parser.add_argument("names", nargs="*", help=f"cells to build: {', '.join(CELLS)} (default all)")
    parser.set_defaults(run=_run_cells)


def _run_cells(args):
    unknown = [name for name in args.names if name not in CELLS]
    if unknown:
        raise ValueError(f"unknown cells {', '.join(unknown)}; towpath builds {', '.join(CELLS)}")
    for name in args.names or CELLS:
        _write(CELLS[name](kit=args.kit), args.folder)


# DISTRIBUTED AMPLIFIER
def _da(subcommands):
    from towpath.sizing.da import LINES, M_PAPER, STAGES, TERMINATIONS, Z0_OHM

    parser = subcommands.add_parser("da", help="size a distributed amplifier at every corner and write its schematic")
    parser.add_argument("--stages", type=int, default=4, help=f"gain cells, {STAGES[0]} to {STAGES[1]} for now (default 4)")
    parser.add_argument("--line", default="pi", help=f"line sections, one of {', '.join(LINES)} (default pi)")
    parser.add_argument("--term", default="bisected-t",
                        help=f"line terminations, one of {', '.join(TERMINATIONS)} (default bisected-t)")
    parser.add_argument("--m", default="1.7", help=f"m of the bisected-T in the paper's convention, {M_PAPER[0]:g} to "
                        f"{M_PAPER[1]:g} (default 1.7)")
    parser.add_argument("--z0", default="50", help=f"line impedance in ohm, {Z0_OHM[0]:g} to {Z0_OHM[1]:g} (default 50)")
    parser.add_argument("--fc", default="20G", help="line cutoff, up to what the gain cell reaches (default 20G)")
    parser.add_argument("--name", default="da4", help="cell name (default da4)")
    parser.add_argument("--folder", default="build/cells", help="folder for the netlist (default build/cells)")
    parser.add_argument("--runs", default="build/sizing", help="run folders of the sizing (default build/sizing)")
    _kit_argument(parser)
    parser.set_defaults(run=_run_da)


def _run_da(args):
    from towpath.sizing.amplifier import da

    cell = da(stages=args.stages, line=args.line, term=args.term, m=args.m, z0=args.z0, fc=args.fc, name=args.name,
              kit=args.kit, folder=args.runs)
    _write(cell, args.folder)
    print(f"{cell.name}: schematic only, {cell.info['layout']}")


# PAPER REPRODUCTION
def _paper(subcommands):
    from towpath.studies import paper

    parser = subcommands.add_parser("paper", help="reproduce the design example of the pi-filtering paper")
    paper.add_arguments(parser)
    parser.set_defaults(run=paper.run)


def build_parser():
    parser = argparse.ArgumentParser(prog="towpath")
    subcommands = parser.add_subparsers(dest="command", required=True)
    _pair(subcommands)
    _spiral(subcommands)
    _cells(subcommands)
    _da(subcommands)
    _paper(subcommands)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except (TechError, ValueError, OSError) as error:
        print(f"towpath: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
