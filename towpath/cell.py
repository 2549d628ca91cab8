import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from towpath.netlist import to_spice
from towpath.tech import DBU

DIRECTIONS = ("input", "output", "inout")


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: db.DBox
    direction: str = "inout"


@dataclass
class Cell:
    name: str
    layout: db.Layout
    circuit: object
    pins: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    @property
    def top(self):
        return self.layout.cell(self.name)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)

    def netlist(self):
        return to_spice(self.circuit, title=f"{self.name}, written by towpath")

    def write_gds(self, path):
        path = Path(path)
        _atomic(path, lambda temporary: self.layout.write(temporary, _gds_options()))
        return path

    def write_spice(self, path):
        path = Path(path)
        _atomic(path, lambda temporary: Path(temporary).write_text(self.netlist()))
        return path

    def write(self, folder):
        folder = Path(folder)
        written = [self.write_gds(folder / f"{self.name}.gds"), self.write_spice(folder / f"{self.name}.spice")]
        extracted = self.info.get("extracted")
        if extracted:
            path = folder / f"{self.name}_extracted.spice"
            text = extracted(self)
            _atomic(path, lambda temporary: Path(temporary).write_text(text))
            written.append(path)
        return written


def new_layout(name):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell(name)
    return layout


def _gds_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return options


def _atomic(path, write):
    """Writes to a temporary file beside path and renames it into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=path.suffix, dir=path.parent)
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
