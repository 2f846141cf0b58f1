# ------------------------------------------------------------------
# kit.py   the kit's paths, model sections and xhigh_po card
# ------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import SickleError

DEVICE = "sky130_fd_pr__res_xhigh_po"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class Resistor:
    """The card's xhigh_po equations, at tnom and with the corner factor applied."""
    sheet_ohm: dict            # rs by res corner (typ, low, high)
    head_factor: dict          # sw_poly_head_res by res corner
    head_ohm_um: float         # rhead0 numerator
    head_width_um: float       # rhead0 width offset
    length_offset_um: float    # leff = l - offset
    width_offset_um: float     # weff = w - offset
    narrow_um: float           # current-crowding width limit
    narrow_slope: float        # current-crowding coefficient
    tc1_base: float            # body tc1 = tc1_base + tc1_slope * rs
    tc1_slope: float
    tc2: float
    tnom: float
    mismatch: float            # sw_mm_sky130_fd_pr__res_xhigh_po
    cap_pf_um2: float          # crpf_precision of the body's poly-to-substrate capacitor
    cap_length_um: float       # the capacitor is weff by l plus this
    cap_factor: dict           # sw_fox_poly_cap by cap corner (typ, low, high)

    def card_factor(self, temp, res="typ"):
        """Body resistance at temp over its tnom value, by the card's tc1 and tc2."""
        rs = self.sheet_ohm[res]
        delta = temp - self.tnom
        return 1.0 + (self.tc1_base + self.tc1_slope * rs) * delta + self.tc2 * delta * delta

    def _weff(self, width):
        return width - self.width_offset_um - self.narrow_slope * max(self.narrow_um - width, 0.0)

    def head(self, width, res="typ"):
        return self.head_factor[res] * self.head_ohm_um / (self._weff(width) + self.head_width_um)

    def body(self, length, width, res="typ"):
        return self.sheet_ohm[res] * (length - self.length_offset_um) / self._weff(width)

    def unit(self, length, width, res="typ", temp=None):
        """Two heads and the body; with temp, the body carries the card's coefficient."""
        factor = 1.0 if temp is None else self.card_factor(temp, res)
        return 2 * self.head(width, res) + self.body(length, width, res) * factor

    def length(self, ohm, width, res="typ"):
        """Drawn length of a unit of this resistance at tnom."""
        body = ohm - 2 * self.head(width, res)
        if body <= 0:
            raise SickleError(f"{ohm:.0f} ohm is below the two heads of a {width} um xhigh_po unit")
        return body * self._weff(width) / self.sheet_ohm[res] + self.length_offset_um

    def substrate_cap(self, length, width, cap="typ"):
        """Capacitance of one unit's body to the substrate in farads, half at each end in the card."""
        return (length + self.cap_length_um) * self._weff(width) * self.cap_pf_um2 * 1e-12 * self.cap_factor[cap]

    def sigma(self, length, width):
        """Relative body mismatch of one unit, one sigma."""
        return self.mismatch / math.sqrt(width * length)


def pdk_path(relative, what):
    """A path under the kit's sky130A folder, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SickleError(f"PDK_ROOT is not set, so {what} can't be found")
    path = Path(root, "sky130A", relative)
    if not path.exists():
        raise SickleError(f"{what} is not at {path}")
    return path


def models_folder():
    return pdk_path("libs.tech/combined", "the kit's combined model cards")


def _find(pattern, text, what, path):
    match = re.search(pattern, text, re.S)
    if not match:
        raise SickleError(f"{path}: can't find {what}; the model card is not in the form this tool reads")
    return [float(group) for group in match.groups()]


def _read(path):
    if not path.is_file():
        raise SickleError(f"the kit's model file {path} does not exist")
    return path.read_text(errors="replace")


@lru_cache(maxsize=4)
def resistor(folder=None):
    folder = Path(folder) if folder else models_folder()
    library = _read(folder / "sky130.lib.spice")
    corner_factor = _find(r"\.param\s+corner_factor\s*=\s*" + NUMBER, _read(folder / "continuous/sky130.lib.spice")
                          if (folder / "continuous/sky130.lib.spice").is_file() else library, "corner_factor", folder)[0]
    sheet, head = {}, {}
    for res, name in (("typ", "nom"), ("low", "low"), ("high", "high")):
        path = folder / f"continuous/parameters_res_{name}.spice"
        text = _read(path)
        base, step = _find(rf"{DEVICE}_rs\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}", text,
                           f"{DEVICE}_rs", path)
        sheet[res] = base + corner_factor * step
        base, step = _find(rf"sw_poly_head_res\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}", text,
                           "sw_poly_head_res", path)
        head[res] = base + corner_factor * step
    path = folder / "continuous/models_resistors.spice"
    text = _read(path)
    start = text.find(f".subckt  {DEVICE} ")
    if start < 0:
        start = text.find(f".subckt {DEVICE} ")
    end = text.find(f".ends {DEVICE}", start)
    if start < 0 or end < 0:
        raise SickleError(f"{path}: no subcircuit {DEVICE}")
    card = text[start:end]
    length_offset, = _find(r"leff\s*=\s*\{\s*l\s*-\s*" + NUMBER, card, "leff", path)
    width_offset, = _find(r"weff\s*=\s*\{\s*w\s*-\s*" + NUMBER, card, "weff", path)
    head_ohm, slope, narrow, head_width = _find(
        r"rhead0\s*=\s*\{\s*" + NUMBER + r"\s*/\s*\(\s*weff\s*-\s*" + NUMBER + r"\s*\*\s*max\(\s*" + NUMBER
        + r"\s*-\s*w\s*,\s*0\s*\)\s*\+\s*" + NUMBER, card, "rhead0", path)
    tc1_base, tc1_slope, tc2, tnom = _find(
        r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*" + NUMBER + r"\s*-\s*" + NUMBER + rf"\s*\*\s*sw_{DEVICE}_rs\s*\}}\s*tc2\s*=\s*"
        + NUMBER + r"\s*tnom\s*=\s*" + NUMBER, card, "the resbody temperature coefficients", path)
    cap_length, = _find(r"cap_p2ps\s+w\s*=\s*\{\s*weff\s*\}\s*l\s*=\s*\{\s*l\s*\+\s*" + NUMBER, card,
                        "the body's substrate capacitor", path)
    path = folder / "continuous/models_global.spice"
    mismatch, = _find(rf"sw_mm_{DEVICE}\s*=\s*{NUMBER}", _read(path), f"sw_mm_{DEVICE}", path)
    path = folder / "continuous/models_capacitors.spice"
    text = _read(path)
    start = text.find("sky130_fd_pr__model__parasitic__cap_p2ps ")
    cap_pf_um2, = _find(r"crpf_precision\s*=\s*" + NUMBER, text[start:] if start >= 0 else "", "crpf_precision", path)
    cap_factor = {}
    for cap, name in (("typ", "nom"), ("low", "low"), ("high", "high")):
        path = folder / f"continuous/parameters_cap_{name}.spice"
        base, step = _find(rf"sw_fox_poly_cap\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}",
                           _read(path), "sw_fox_poly_cap", path)
        cap_factor[cap] = base + corner_factor * step
    return Resistor(sheet, head, head_ohm, head_width, length_offset, width_offset, narrow, slope,
                    tc1_base, -tc1_slope, tc2, tnom, mismatch, cap_pf_um2, cap_length, cap_factor)


# ==================================================================
# Model loading
# ==================================================================


def library():
    return pdk_path("libs.tech/combined/sky130.lib.spice", "the kit's model library")


def section(path, name):
    """The cards of one .lib section, include paths made whole and called sections written out."""
    path = Path(path)
    match = re.search(rf"^\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^\.endl\b", path.read_text(), re.S | re.M)
    if match is None:
        raise SickleError(f"{path} has no section {name!r}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0] == ".lib" and len(words) == 3:
            lines.extend(section(path.parent / words[1], words[2]))
        elif words[0] == ".include" and len(words) == 2:
            lines.append(f".include {path.parent / words[1]}")
        else:
            lines.append(line.strip())
    return lines


def models(corner, path=None):
    """The lines that load the transistor, resistor and capacitor models of a corner."""
    path = Path(path) if path else library()
    if corner.res == "typ" and corner.cap == "typ":
        return [f".lib {path} {corner.process}"]

    # The kit pairs non-typical passives with typical transistors only,
    # so the process section is copied with its passive files swapped.
    text = "\n".join(section(path, corner.process))
    if "res_nom" not in text or "res_typical__cap_typical" not in text:
        raise SickleError(f"section {corner.process} of {path} names no passive corner to replace")
    text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
    text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")
