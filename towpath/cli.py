import argparse
import sys
from pathlib import Path

from towpath.cells import CELLS
from towpath.primitives.pair import pair
from towpath.primitives.spiral import spiral
from towpath.tech import TechError


def _pair(sub):
    parser = sub.add_parser("pair", help="draw a common-centroid MOS pair with dummies and a guard ring")
    parser.add_argument("--dev", default="sg13_lv_nmos")
    parser.add_argument("--w", default="2u", help="width of one finger")
    parser.add_argument("--l", default="0.13u")
    parser.add_argument("--nf", type=int, default=8, help="fingers of each device")
    parser.add_argument("--dummies", type=int, default=2, help="dummy fingers at each end")
    parser.add_argument("--ring", default="p+")
    parser.add_argument("--name")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default="build/pair")
    parser.set_defaults(run=_run_pair)


def _run_pair(args):
    cell = pair(dev=args.dev, w=args.w, l=args.l, nf=args.nf, dummies=args.dummies, ring=args.ring, name=args.name, kit=args.kit)
    for path in cell.write(args.out):
        print(path)


def _spiral(sub):
    parser = sub.add_parser("spiral", help="draw an octagonal spiral in the kit's inductor2 form for an inductance")
    parser.add_argument("--L", required=True, help="inductance, such as 0.8n")
    parser.add_argument("--metal", default="TopMetal2")
    parser.add_argument("--w", default="8u", help="track width")
    parser.add_argument("--s", default="2.5u", help="spacing between turns")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default="build/spiral/spiral.gds", help="GDS file; the netlists go beside it")
    parser.set_defaults(run=_run_spiral)


def _run_spiral(args):
    out = Path(args.out)
    if out.suffix.lower() != ".gds":
        raise ValueError(f"--out {args.out} is not a .gds file")
    cell = spiral(L=args.L, metal=args.metal, w=args.w, s=args.s, name=out.stem, kit=args.kit)
    for path in cell.write(out.parent):
        print(path)
    found = cell.info["spiral"]
    print(f"{cell.name}: w = {found.w:g} um, s = {found.s:g} um, d = {found.d:g} um, {found.turns} turns, "
          f"{found.outer:g} um outer")


def _cells(sub):
    parser = sub.add_parser("cells", help="build every signed-off cell")
    parser.add_argument("--out", default="build/cells")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    parser.set_defaults(run=_run_cells)


def _run_cells(args):
    unknown = [name for name in args.names if name not in CELLS]
    if unknown:
        raise ValueError(f"unknown cells {', '.join(unknown)}; towpath builds {', '.join(CELLS)}")
    for name in args.names or CELLS:
        for path in CELLS[name](kit=args.kit).write(args.out):
            print(path)


def _paper(sub):
    from towpath import paper

    parser = sub.add_parser("paper", help="reproduce the design example of the pi-filtering paper")
    paper.add_arguments(parser)
    parser.set_defaults(run=paper.run)


def build_parser():
    parser = argparse.ArgumentParser(prog="towpath")
    sub = parser.add_subparsers(dest="command", required=True)
    _pair(sub)
    _spiral(sub)
    _cells(sub)
    _paper(sub)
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
