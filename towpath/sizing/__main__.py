import argparse
import sys
from pathlib import Path

from towpath.sizing import survey as sv
from towpath.sizing.report import survey_markdown

COMMAND = "python -m towpath.sizing"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the survey and sizing of da4")
    commands = parser.add_subparsers(dest="command", required=True)
    survey = commands.add_parser("survey", help="survey the extracted gain cell at every corner")
    survey.add_argument("--cell", default=str(sv.CELL.relative_to(sv.ROOT)),
                        help="extracted gain_cell netlist (default build/extracted/gain_cell.spice)")
    survey.add_argument("--folder", default="build/survey", help="run folders, one a corner (default build/survey)")
    survey.add_argument("--out", default="doc/da4_survey.md", help="report (default doc/da4_survey.md)")
    args = parser.parse_args(argv)

    try:
        surveys = sv.survey(args.folder, args.cell)
        text = survey_markdown(surveys, sv.spiral_node_capacitance(), sv.tap_capacitance(), args.cell)
    except sv.SurveyError as error:
        print(f"survey: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # noqa: BLE001
        print(f"survey: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text + "\n")
    for s in surveys:
        p = s.point
        print(f"{s.corner.name}: VGS {p['vgs']:.3f} V, ID {p['id_ma']:.3f} mA, gm {p['gm_ms']:.2f} mS, "
              f"gm/ID {p['gm_id']:.2f} /V, line {p['line_v']:.3f} V, headroom {p['headroom_v']:.3f} V, gate load "
              f"{p['load_grounded_ff_1g']:.0f}/{p['load_one_ff_1g']:.0f}/{p['load_all_ff_1g']:.0f} fF at 1 GHz")
        if p["short"]:
            print(f"survey: at {s.corner.name} the drain line ({p['line_v']:.3f} V) is below the cell's vdsat "
                  f"({p['needed_v']:.3f} V)", file=sys.stderr)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
