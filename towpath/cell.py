import os
import secrets
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from towpath.netlist import check_name, to_spice
from towpath.tech import DBU

DIRECTIONS = ("input", "output", "inout")


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: db.DBox
    direction: str = "inout"

    def __post_init__(self):
        if self.layer is None and self.box is None:
            pass  # a pin of a cell that is not drawn yet
        elif not isinstance(self.box, db.DBox):
            raise TypeError(f"pin {self.name} has a {type(self.box).__name__} for its box, not a DBox")
        if self.direction not in DIRECTIONS:
            raise ValueError(f"pin {self.name} has direction {self.direction!r}, not one of {', '.join(DIRECTIONS)}")


@dataclass
class Cell:
    name: str
    layout: db.Layout
    circuit: object
    pins: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    def __post_init__(self):
        check_name(self.name)

    @property
    def drawn(self):
        return self.layout is not None

    @property
    def top(self):
        if not self.drawn:
            raise ValueError(f"{self.name} has no layout: {self.info.get('layout', 'it is not drawn')}")
        return self.layout.cell(self.name)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)

    def netlist(self):
        return to_spice(self.circuit, title=f"{self.name}, written by towpath")

    def write_gds(self, path):
        if not self.drawn:
            raise ValueError(f"{self.name} has no layout to write: {self.info.get('layout', 'it is not drawn')}")
        path = Path(path)
        _atomic(path, self._gds_writer())
        return path

    def write_spice(self, path):
        path = Path(path)
        _atomic(path, self._spice_writer())
        return path

    def files(self, folder):
        """The files of the cell in folder, each with the function that writes it."""
        folder = Path(folder)
        files = {folder / f"{self.name}.spice": self._spice_writer()}
        if self.drawn:
            files[folder / f"{self.name}.gds"] = self._gds_writer()
        extracted = self.info.get("extracted")
        if extracted:
            path = folder / f"{self.name}_extracted.spice"
            files[path] = lambda temporary: Path(temporary).write_text(extracted(self))
        for suffix, text in self.info.get("files", {}).items():
            files[folder / f"{self.name}{suffix}"] = lambda temporary, text=text: Path(temporary).write_text(text)
        return files

    def write(self, folder):
        """Writes the GDS file and the netlists of the cell into folder, all of them or none."""
        files = self.files(folder)
        write_all(files)
        return list(files)

    def _gds_writer(self):
        return lambda temporary: self.layout.write(temporary, _gds_options())

    def _spice_writer(self):
        return lambda temporary: Path(temporary).write_text(self.netlist())


def read_gds(path, error=ValueError, hint=""):
    """The layout of a GDS file, or `error` naming the path where it is missing or can't be read."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing" + (f": {hint}" if hint else ""))
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} can't be read as a layout: {reason}") from None
    return layout


def read_top(path, error=ValueError, hint=""):
    """The layout of a GDS file and its one top cell."""
    layout = read_gds(path, error, hint)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise error(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def new_layout(name):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell(name)
    return layout


def _gds_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return options


def _temporary(path):
    """A new empty file beside path, created with the mode that the umask gives every new file."""
    for _ in range(100):
        temporary = path.with_name(f".{path.name}.{secrets.token_hex(4)}{path.suffix}")
        try:
            os.close(os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))
            return temporary
        except FileExistsError:
            continue
    raise OSError(f"no free temporary name beside {path}")


def _made_folders(folder):
    """The folders that mkdir will make for folder, deepest first."""
    missing = []
    folder = folder.absolute()
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    return missing


def write_all(files):
    """Writes every file to a temporary beside its target and renames them into place only when all
    are written. A failure before the renames leaves no new target, temporary or folder."""
    made = []
    for path in files:
        made += [folder for folder in _made_folders(path.parent) if folder not in made]
    temporaries = {}
    try:
        for path, write in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporaries[path] = _temporary(path)
            write(str(temporaries[path]))
        for path, temporary in temporaries.items():
            os.replace(temporary, path)
    except BaseException:
        for temporary in temporaries.values():
            if temporary.exists():
                temporary.unlink()
        for folder in sorted(made, key=lambda folder: len(folder.parts), reverse=True):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise


def _atomic(path, write):
    """Writes to a temporary file beside path and renames it into place."""
    write_all({Path(path): write})
