# ------------------------------------------------------------------
# spec.py   reader of the specification table
# ------------------------------------------------------------------
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import SickleError

KITS = ("sky130",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("typ", "low", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    max: float | None = None
    min: float | None = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False
    corners: tuple = ()
    at: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SickleError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SickleError(f"{self.path}: no row named {name!r}")

    def binding(self):
        return [row for row in self.rows if not row.stretch]

    def bound(self, name):
        """This table with the named stretch row made binding, as a variant design is sized against it."""
        row = self.row(name)
        if not row.stretch:
            raise SickleError(f"{self.path}: row {name!r} is binding already, not a stretch row")
        return replace(self, rows=tuple(replace(entry, stretch=False) if entry.name == name else entry
                                        for entry in self.rows))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SickleError(f"{what} must be a number, not {value!r}")
    return float(value)


def _corner(entry, path):
    try:
        name = entry["name"]
        process = entry["process"]
        vdd = _number(entry["vdd"], f"{path}: corner {entry.get('name')} vdd")
        temp = _number(entry["temp"], f"{path}: corner {entry.get('name')} temp")
    except KeyError as missing:
        raise SickleError(f"{path}: a corner lacks {missing}") from None
    if process not in PROCESSES:
        raise SickleError(f"{path}: corner {name}: process {process!r} is none of {', '.join(PROCESSES)}")
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if res not in PASSIVE or cap not in PASSIVE:
        raise SickleError(f"{path}: corner {name}: res and cap are each one of {', '.join(PASSIVE)}")
    if not 0.5 <= vdd <= 2.2:
        raise SickleError(f"{path}: corner {name}: vdd {vdd} V is outside 0.5 V to 2.2 V")
    if not -60 <= temp <= 175:
        raise SickleError(f"{path}: corner {name}: temp {temp} C is outside -60 C to 175 C")
    return Corner(name, process, vdd, temp, res, cap)


def _row(entry, path):
    if "name" not in entry or "figure" not in entry:
        raise SickleError(f"{path}: a [[spec]] row needs a name and a figure")
    name = entry["name"]
    bounds = {key: _number(entry[key], f"{path}: row {name} {key}") for key in ("max", "min") if key in entry}
    if not bounds:
        raise SickleError(f"{path}: row {name} has neither max nor min")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise SickleError(f"{path}: row {name}: samples must be a whole number, not {samples!r}")
    return Row(name, entry["figure"], bounds.get("max"), bounds.get("min"), entry.get("unit", ""), samples,
               bool(entry.get("stretch", False)), tuple(entry.get("corners", ())), dict(entry.get("at", {})))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SickleError(f"specification table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SickleError(f"{path}: not readable as TOML ({error})") from None
    kit = table.get("kit")
    if kit not in KITS:
        raise SickleError(f"{path}: kit {kit!r} is not a kit this tool can size for ({', '.join(KITS)})")
    corners = tuple(_corner(entry, path) for entry in table.get("corner", []))
    if not corners:
        raise SickleError(f"{path}: no [[corner]] is given")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SickleError(f"{path}: a corner name is given twice")
    rows = tuple(_row(entry, path) for entry in table.get("spec", []))
    if not rows:
        raise SickleError(f"{path}: no [[spec]] row is given")
    for row in rows:
        for name in row.corners:
            if name not in names:
                raise SickleError(f"{path}: row {row.name} names corner {name!r}, which is not in the table")
    return Spec(path, kit, corners, rows)
