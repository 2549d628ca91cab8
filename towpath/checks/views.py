import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from towpath.sizing.corners import CornerError, load_corners, simulation_root
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ROOT / "views"
TESTBENCH = VIEWS / "da4_tb.sch"
NETLIST = ROOT / "build/cells/da4.spice"
TIMEOUT = 120  # s for xschem and for ngspice
CURRENT_TOLERANCE = 0.02  # the testbench's supply current against the dc bench's


class ViewError(RuntimeError):
    pass


def xschem_library():
    """xschem's own device symbols, beside the executable's share folder."""
    executable = shutil.which("xschem")
    if executable is None:
        raise ViewError("xschem not found")
    devices = Path(executable).resolve().parents[1] / "share/xschem/xschem_library/devices"
    if not (devices / "lab_pin.sym").is_file():
        raise ViewError(f"{devices} holds no lab_pin.sym")
    return devices


def netlist(schematic, folder):
    """The SPICE netlist that xschem writes for a schematic, in batch with no window."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    if not schematic.is_file():
        raise ViewError(f"{schematic} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{schematic.stem}.spice"
    out.unlink(missing_ok=True)
    library = f"{schematic.parent}:{xschem_library()}"
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--tcl", f"set XSCHEM_LIBRARY_PATH {{{library}}}",
               "-o", str(folder), str(schematic)]
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT, check=False, env=dict(os.environ, HOME=str(folder)))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ViewError(f"xschem did not run: {error}") from None
    if done.returncode != 0 or not out.is_file():
        raise ViewError(f"xschem failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-1000:]}")
    return out.read_text()


def instance_nets(text, cell="da4"):
    """The nets of the one instance of `cell` in a netlist, in the order of its pins."""
    found = [line.split()[1:-1] for line in text.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise ViewError(f"the netlist holds {len(found)} instances of {cell}, not one")
    return found[0]


def subckt_ports(text, cell="da4"):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ViewError(f"no .subckt {cell} in the netlist")
    return match.group(1).split()


def check_order(nets, ports, ground="GND"):
    """Each instance net names the port in the same place (the testbench ties VSS to its ground)."""
    expected = [ground if port == "VSS" else port for port in ports]
    if nets != expected:
        raise ViewError(f"the symbol's pins reach {' '.join(nets)}, where da4's ports are {' '.join(ports)}")


def supply_current(text, folder, corner="tt", kit="ihp-sg13g2"):
    """The testbench's current from its supply source at one corner, from ngspice's operating point."""
    chosen = next((c for c in load_corners() if c.name == corner), None)
    if chosen is None:
        raise ViewError(f"no corner {corner}")
    try:
        root = simulation_root(kit)
    except CornerError as error:
        raise ViewError(str(error)) from None
    from towpath.sizing.survey import spiceinit

    body = "\n".join(line for line in text.splitlines()[1:] if line.strip().lower() != ".end")
    deck = "\n".join(["da4 xschem testbench", chosen.header(root), body.replace(".include build/", f".include {ROOT}/build/")
                      .replace(".include models/", f".include {ROOT}/models/"), ".control", "set num_threads=1", "op",
                      "let idd_ma = -i(vsupply) * 1e3", "print idd_ma", ".endc", ".end"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    try:
        return parse_figures(run_ngspice(deck, folder, TIMEOUT), ["idd_ma"])["idd_ma"]
    except (SimulationError, FigureError) as error:
        raise ViewError(f"the testbench does not simulate: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.checks.views",
                                     description="netlist da4's xschem testbench and hold it to da4's netlist")
    parser.add_argument("--folder", default="build/views", help="output folder (default build/views)")
    args = parser.parse_args(argv)
    try:
        if not NETLIST.is_file():
            raise ViewError(f"{NETLIST} is missing: make cells")
        text = netlist(TESTBENCH, args.folder)
        nets, ports = instance_nets(text), subckt_ports(NETLIST.read_text())
        check_order(nets, ports)
        from towpath.sizing.benches import run_bench

        tt = next(c for c in load_corners() if c.name == "tt")
        bench = run_bench("dc", tt, NETLIST, Path(args.folder) / "dc")["idd_ma"]
        current = supply_current(text, Path(args.folder) / "op")
    except Exception as error:  # noqa: BLE001
        print(f"views: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    ratio = current / bench
    print(f"views/da4.sym: pins {' '.join(nets)} against ports {' '.join(ports)}; the testbench draws {current:.3f} mA "
          f"at tt against {bench:.3f} mA from benches/dc.sp ({ratio:.4f})")
    if abs(ratio - 1) > CURRENT_TOLERANCE:
        print(f"views: the testbench's current is outside 1 ± {CURRENT_TOLERANCE:g} of the dc bench's", file=sys.stderr)
        return 1
    print("views: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
