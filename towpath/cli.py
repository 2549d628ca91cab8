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
DA_DEFAULTS = {"stages": "4", "line": "pi", "term": "bisected-t", "m": "1.7", "z0": "50", "fc": "20G"}


def _da(subcommands):
    from towpath.sizing.da import FC_HZ, LINES, M_PAPER, STAGES, TERMINATIONS, Z0_OHM

    parser = subcommands.add_parser("da", help="size a distributed amplifier at every corner and write its schematic")
    parser.add_argument("--stages", help=f"gain cells, {STAGES[0]} to {STAGES[1]} for now (default 4)")
    parser.add_argument("--line", help=f"line sections, one of {', '.join(LINES)} (default pi)")
    parser.add_argument("--term", help=f"line terminations, one of {', '.join(TERMINATIONS)} (default bisected-t)")
    parser.add_argument("--m", help=f"m of the bisected-T in the paper's convention, {M_PAPER[0]:g} to "
                        f"{M_PAPER[1]:g} (default 1.7)")
    parser.add_argument("--z0", help=f"line impedance in ohm, {Z0_OHM[0]:g} to {Z0_OHM[1]:g} (default 50)")
    parser.add_argument("--fc", help=f"line cutoff with its unit, {FC_HZ[0] / 1e9:g}G to {FC_HZ[1] / 1e9:g}G and up "
                        "to what the gain cell reaches (default 20G)")
    parser.add_argument("--name", default="da4", help="cell name (default da4)")
    parser.add_argument("--folder", default="build/cells",
                        help="folder for the netlist and the record of the choice (default build/cells)")
    parser.add_argument("--runs", default="build/sizing", help="run folders of the sizing (default build/sizing)")
    parser.add_argument("--record", help="build da4 from this record of a choice (views/da4_choice.json, which make "
                        "sizing writes) without the survey and the search")
    _kit_argument(parser)
    parser.set_defaults(run=_run_da)


def _run_da(args):
    from towpath.sizing import amplifier

    check_name(args.name)
    amplifier.check_folder(args.folder)
    given = [f"--{key}" for key in DA_DEFAULTS if getattr(args, key) is not None]
    if args.record:
        if given:
            raise ValueError(f"{', '.join(given)} can't be given with --record, which holds the sizing's inputs")
        cell = amplifier.da_from_record(args.record, name=args.name, kit=args.kit)
    else:
        values = {key: getattr(args, key) or default for key, default in DA_DEFAULTS.items()}
        try:
            stages = int(values.pop("stages"))
        except ValueError:
            raise ValueError(f"stages {args.stages!r} is not a whole number") from None
        cell = amplifier.da(stages=stages, **values, name=args.name, kit=args.kit, folder=args.runs)
    _write(cell, args.folder)
    print(f"{cell.name}: schematic only, {cell.info['layout']}")


# PAPER REPRODUCTION
def _paper(subcommands):
    from towpath.studies import paper

    parser = subcommands.add_parser("paper", help="reproduce the design example of the pi-filtering paper")
    paper.add_arguments(parser)
    parser.set_defaults(run=paper.run)


class _Parser(argparse.ArgumentParser):
    """argparse, with a hint where a value that begins with '-' was read as an option."""

    def error(self, message):
        if "expected one argument" in message:
            message += ("; a value that begins with '-' must be joined to its option with '=', as in --fc=-20G, "
                        "and is then checked like any other")
        super().error(message)


def build_parser():
    parser = _Parser(prog="towpath")
    subcommands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    _pair(subcommands)
    _spiral(subcommands)
    _cells(subcommands)
    _da(subcommands)
    _paper(subcommands)
    return parser


def main(argv=None):
    from towpath.sizing.benches import BenchError
    from towpath.sizing.survey import SurveyError
    from towpath.spice.figures import FigureError
    from towpath.spice.runner import SimulationError

    args = build_parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except KeyboardInterrupt:
        print("towpath: interrupted; the files of the cell were written whole or not at all", file=sys.stderr)
        return 130
    except (TechError, ValueError, OSError, SurveyError, SimulationError, BenchError, FigureError) as error:
        first, _, rest = str(error).partition("\n")
        print(f"towpath: {first}", file=sys.stderr)
        if rest.strip():
            print(rest.rstrip(), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
