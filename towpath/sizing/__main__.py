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
    size = commands.add_parser("size", help="size da4, write its schematic and the sizing report")
    size.add_argument("--folder", default="build/cells", help="folder for da4's netlist (default build/cells)")
    size.add_argument("--runs", default="build/sizing", help="run folders (default build/sizing)")
    size.add_argument("--report", default="doc/da4_sizing.md", help="report (default doc/da4_sizing.md)")
    size.add_argument("--mc-samples", type=int, default=300, help="mismatch samples of S21 at 1 GHz (default 300)")
    size.add_argument("--choice-record", default="views/da4_choice.json",
                      help="the committed record of the choice, from which make cells builds da4 "
                           "(default views/da4_choice.json)")
    case = commands.add_parser("case", help="the chosen design through the sparam, dc and startup benches, without a "
                                               "search")
    case.add_argument("--choice", default="build/cells/da4_choice.json", help="the record of da4's choice")
    case.add_argument("--folder", required=True, help="run folders")
    case.add_argument("--termination", choices=("rppd", "rsil"), help="terminations in place of the chosen ones")
    args = parser.parse_args(argv)
    if args.command == "size":
        return _size(args)
    if args.command == "case":
        return _case(args)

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


def _size(args):
    from towpath.sizing import amplifier, bias, montecarlo, startup
    from towpath.sizing.corners import load_corners, misses
    from towpath.sizing.record import write_record
    from towpath.sizing.report import sizing_markdown

    try:
        cell = amplifier.da(folder=args.runs)
        result = cell.info["sizing"]
        cell.write(args.folder)
        write_record((Path(args.folder) / f"{cell.name}.spice").read_text())
        predicted = amplifier.predictions(result)
        unstabilised = amplifier.without_stabiliser(result, args.runs)
        design = amplifier.bias_design(result.design)
        slow = [c for c in load_corners() if c.name == "slow_hot"]
        held = bias.bench(design, Path(args.runs) / "bias", corners=slow)[0].figures["held_ua"]
        sizes = amplifier.decap_sizes()
        readings = amplifier.second_readings(result)
        starts = startup.run(Path(args.folder) / f"{cell.name}.spice", Path(args.runs) / "startup",
                             Path(args.folder) / f"{cell.name}{amplifier.RECORD_SUFFIX}")
        mc_command, (mc_values, mc_spread) = montecarlo.run(args.mc_samples)
        mc = montecarlo.statistics(mc_values)
    except Exception as error:  # noqa: BLE001
        print(f"sizing: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    bias_lines = [f"A beta multiplier of ratio K = {design.k} on rppd ({design.r_ohm:.0f} ohm, "
                  f"{design.resistor_width_um:g} x {design.resistor_length_um:g} um), {design.core_current * 1e6:.1f} uA "
                  f"a core branch, a start-up device, and an output replica of {design.replica_fingers} fingers fed at "
                  f"{design.replica_current * 1e6:.0f} uA through a PMOS mirror of {design.mirror_ratio}. With OUT held "
                  f"at 0 V at slow_hot it sources {held:.0f} uA. Its drain feed takes "
                  f"{design.drain_feed_replica_fingers} of the cell's fingers at OUT into a PMOS diode of "
                  f"{design.drain_feed_diode_fingers} fingers of {bias.DRAIN_FEED_FINGER_UM:g} x "
                  f"{bias.DRAIN_FEED_LENGTH_UM:g} um, mirrored {design.drain_feed_ratio} times into the drain line's "
                  f"reverse end beside Rd: {design.drain_feed_current * 1e3:.2f} mA by the sizing, about "
                  f"{design.drain_feed_cells:g} of the {result.design.stages} cells' current."]
    decap_lines = [f"{sizes.undamped + sizes.damped} sg13_lv_nmos of {sizes.finger_um * sizes.fingers:g} um x "
                   f"{sizes.length_um:g} um, {sizes.undamped} across VDD and VSS and {sizes.damped} behind "
                   f"{sizes.rsil_bodies} rsil bodies of {sizes.rsil_width_um:g} x {sizes.rsil_length_um:g} um, "
                   f"{sizes.capacitance * 1e12:.0f} pF and {sizes.resistance:.2f} ohm at typical."]
    missed = sorted({name for figures in result.figures.values() for name, (sense, limit, _) in amplifier.ROWS.items()
                     if misses(figures[name], sense, limit)})
    attempts = [f"- {name}: missed on the schematic, as the tables above give it. The search above is one "
                "recorded attempt." for name in missed]
    mc_lines = [f"`{' '.join(mc_command)}` on the schematic just written: {mc['count']} mismatch samples at tt give "
                f"S21 at 1 GHz of {mc['mean']:.3f} dB mean, {mc['sigma']:.4f} dB sigma (signoff's own "
                f"{mc_spread:.4f} dB) and {mc['least']:.3f} dB least (sample {mc['least_sample']}), "
                f"{mc['least'] - montecarlo.LIMIT_DB:+.3f} dB from the row."]
    start_rows = [(r.corner.name, f"{r.startup_us:.2f}", f"{r.settlings['gate'].time_us:.2f}",
                   f"{r.settlings['line'].time_us:.2f}", f"{r.idd_end_ma:.2f}", f"{r.budget_us:.2f}",
                   f"{r.startup_us / r.budget_us:.3f}", f"{r.inputs['capacitance'] * 1e9:.3f}",
                   f"{r.inputs['output_a'] * 1e6:.0f}", f"{r.inputs['feed_ohm']:.0f}", f"{1 / r.inputs['gm_out']:.0f}",
                   f"{r.inputs['gain']:.2f}") for r in starts]
    text = sizing_markdown(result, predicted, unstabilised, bias_lines, decap_lines, attempts, readings, mc_lines,
                           start_rows)
    Path(args.report).write_text(text)
    Path(args.choice_record).write_text(amplifier.record_text(cell.info["choice"]))
    for corner, figures in result.figures.items():
        print(corner + ": " + ", ".join(f"{name} {figures[name]:.4g}" for name in amplifier.ROWS))
    print(f"wrote {args.report}, views/da4_sizing.json, {args.choice_record} and "
          f"{Path(args.folder) / (cell.name + '.spice')}")
    return 0


def _case(args):
    import json

    from towpath.netlist import to_spice
    from towpath.sizing import amplifier, startup
    from towpath.sizing.corners import load_corners

    try:
        changes = {"termination_model": args.termination} if args.termination else {}
        design = amplifier.design_from_choice(args.choice, **changes)
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"{design.name}.spice"
        netlist.write_text(to_spice(amplifier.final_circuit(design), title=f"{design.name}, written by towpath"))
        figures = amplifier.run_netlist(netlist, folder, load_corners())
        for corner, values in startup.figures(startup.run(netlist, folder, budget=False)).items():
            figures[corner].update(values)
    except Exception as error:  # noqa: BLE001
        print(f"case: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(json.dumps(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
