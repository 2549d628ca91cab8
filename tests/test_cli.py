import os
import stat

import klayout.db as db
import pytest

import towpath.primitives.spiral as spiral_module
from towpath import Cell, Pin, pair, spiral
from towpath.cells import CELLS
from towpath.cli import build_parser, main
from towpath.primitives.mos import DEVICES
from towpath.primitives.ring import RINGS
from towpath.primitives.spiral import METALS, spiral_cell
from towpath.spiral_model import Spiral
from towpath.tech import KITS


def every_file(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*"))


# OUT NAMES ONE CELL
def test_default_out_and_call_name_the_pair_alike(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["pair"]) == 0
    name = pair().name
    assert every_file(tmp_path / "build" / "pair") == [f"{name}.gds", f"{name}.spice"]


def test_default_out_and_call_name_the_spiral_alike(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["spiral", "--L", "0.8n"]) == 0
    name = spiral(L="0.8n").name
    names = [f"{name}.gds", f"{name}.spice", f"{name}_extracted.spice"]
    assert every_file(tmp_path / "build" / "spiral") == sorted(names)


@pytest.mark.parametrize("command", [["pair"], ["spiral", "--L", "0.8n"]], ids=["pair", "spiral"])
def test_out_stem_names_the_cell(tmp_path, command):
    out = tmp_path / "cells" / "lg.gds"
    assert main([*command, "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "lg"
    assert (tmp_path / "cells" / "lg.spice").read_text().splitlines()[1].startswith(".subckt lg ")


@pytest.mark.parametrize("command", [["pair"], ["spiral", "--L", "0.8n"]], ids=["pair", "spiral"])
@pytest.mark.parametrize("out, message", [
    ("cells", "not a .gds file"),
    ("cells/lg.spice", "not a .gds file"),
    ("cells/a b.gds", "not a SPICE name"),
    ("cells/my-pair.gds", "not a SPICE name"),
    ("cells/.gds", "not a .gds file"),
])
def test_out_that_names_no_cell_writes_nothing(tmp_path, capsys, command, out, message):
    assert main([*command, "--out", str(tmp_path / out)]) == 2
    assert every_file(tmp_path) == []
    assert message in capsys.readouterr().err


def test_cells_take_a_folder(tmp_path):
    assert main(["cells", "--folder", str(tmp_path / "cells"), "pair_example"]) == 0
    assert every_file(tmp_path / "cells") == ["pair_example.gds", "pair_example.spice"]


@pytest.mark.parametrize("command", [["cells"], ["paper"]])
def test_commands_of_many_files_have_no_out(tmp_path, command):
    with pytest.raises(SystemExit) as stop:
        build_parser().parse_args([*command, "--out", str(tmp_path)])
    assert stop.value.code == 2


# FILES OF A CELL AS ONE SET
def failing(*args, **kwargs):
    raise OSError("no space left on the device")


@pytest.mark.parametrize("folder", ["", "new/deeper"], ids=["existing folder", "new folders"])
def test_pair_netlist_failure_leaves_no_file(tmp_path, monkeypatch, capsys, folder):
    monkeypatch.setattr(Cell, "netlist", failing)
    assert main(["pair", "--out", str(tmp_path / folder / "example.gds")]) == 2
    assert every_file(tmp_path) == []
    assert "no space left" in capsys.readouterr().err


def test_spiral_extracted_failure_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spiral_module, "extracted_spice", failing)
    with pytest.raises(OSError, match="no space left"):
        spiral_cell(Spiral(8.0, 2.5, 120.0, 1), name="turns1").write(tmp_path)
    assert every_file(tmp_path) == []


def test_failure_keeps_the_earlier_set(tmp_path, monkeypatch):
    cell = pair(name="example")
    written = cell.write(tmp_path)
    before = {path: path.read_bytes() for path in written}
    monkeypatch.setattr(Cell, "netlist", failing)
    with pytest.raises(OSError):
        cell.write(tmp_path)
    assert {path: path.read_bytes() for path in written} == before
    assert every_file(tmp_path) == ["example.gds", "example.spice"]


# MODE OF WRITTEN FILES
@pytest.mark.parametrize("mask", [0o022, 0o077, 0o002])
def test_files_take_the_mode_of_the_umask(tmp_path, mask):
    cells = [pair(name="example"), spiral_cell(Spiral(8.0, 2.5, 120.0, 1), name="turns1")]
    previous = os.umask(mask)
    try:
        written = [path for cell in cells for path in cell.write(tmp_path / "cells")]
    finally:
        os.umask(previous)
    assert len(written) == 5
    assert {path.name: stat.S_IMODE(path.stat().st_mode) for path in written} == {
        path.name: 0o666 & ~mask for path in written}


# PINS
def test_pin_box_must_be_a_dbox():
    with pytest.raises(TypeError, match="DBox"):
        Pin("B", "Metal1", (0.0, 0.0, 1.0, 1.0))


# HELP
@pytest.mark.parametrize("command, values", [
    ("pair", [*DEVICES, *RINGS, *KITS]),
    ("spiral", [*METALS, *KITS]),
    ("cells", [*CELLS, *KITS]),
])
def test_help_lists_the_allowed_values(capsys, command, values):
    with pytest.raises(SystemExit) as stop:
        main([command, "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for value in values:
        assert value in text, value
