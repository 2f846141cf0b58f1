# ------------------------------------------------------------------
# design.py   sized design file, read and written
# ------------------------------------------------------------------
import math

from .. import SickleError, designfile

DEFAULT_PATH = "designs/dac6/design.toml"
SWITCHES = ("bot", "top", "fine", "out")
PER_TAP = ("bot", "top")          # drawn as whole unit cells in parallel, a count for each tap
TAPS = 8
SWITCH_KEYS = ("n_w_um", "n_l_um", "p_w_um", "p_l_um", "n_fingers", "p_fingers",
               "tie_n_w_um", "tie_n_l_um", "tie_p_w_um", "tie_p_l_um")
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
L_MIN_UM = 0.15
L_LEAK_UM = 0.35

# ==================================================================
# Schema
# ==================================================================

# [resistor] is the coarse string and Rx, [fine] the fine string r0
# to r7; each has its own xhigh_po width.
SCHEMA = {
    "resistor": ("model", "width_um", "unit_length_um", "rx_length_um"),
    "fine": ("model", "width_um", "unit_length_um", "r7_length_um"),
    "string": ("ra_ohm", "r_ohm", "r7_ohm", "rx_ohm", "fine_units", "r7_pieces", "dummies"),
    "logic": ("n_w_um", "n_l_um", "p_w_um", "p_l_um"),
}


def model_name(width_um):
    """The kit's xhigh_po device of a width."""
    return f"sky130_fd_pr__res_xhigh_po_{width_um:.2f}".replace(".", "p")


def units(design, name):
    """Unit cells of a bottom or top switch at each tap, or one cell of a fine or output switch."""
    table = design["switch"][name]
    return list(table["per_tap"]) if name in PER_TAP else [1]


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SickleError(f"{what} must be a positive number, not {value!r}")
    return value


def check(design, where="design"):
    """Refuses a design that is incomplete or breaks a sizing rule."""
    for group, keys in SCHEMA.items():
        table = design.get(group)
        if not isinstance(table, dict):
            raise SickleError(f"{where}: the table [{group}] is missing")
        for key in keys:
            if key not in table:
                raise SickleError(f"{where}: [{group}] lacks {key}")
            if key != "model":
                _positive(table[key], f"{where}: [{group}] {key}")
    string = design["string"]
    for group in ("resistor", "fine"):
        resistor = design[group]
        if resistor["width_um"] not in WIDTHS_UM:
            raise SickleError(f"{where}: [{group}] width {resistor['width_um']} um is none of the kit's {WIDTHS_UM}")
        if resistor["model"] != model_name(resistor["width_um"]):
            raise SickleError(f"{where}: [{group}] model {resistor['model']!r} does not match width "
                              f"{resistor['width_um']} um ({model_name(resistor['width_um'])})")
    for key in ("fine_units", "r7_pieces", "dummies"):
        if not isinstance(string[key], int):
            raise SickleError(f"{where}: [string] {key} must be a whole number")
    if string["r7_ohm"] >= string["r_ohm"]:
        raise SickleError(f"{where}: r7 ({string['r7_ohm']:.0f} ohm) must be shorter than r ({string['r_ohm']:.0f} ohm)")
    switches = design.get("switch")
    if not isinstance(switches, dict):
        raise SickleError(f"{where}: the table [switch] is missing")
    for name in SWITCHES:
        table = switches.get(name)
        if not isinstance(table, dict):
            raise SickleError(f"{where}: the table [switch.{name}] is missing")
        for key in SWITCH_KEYS:
            if key not in table:
                raise SickleError(f"{where}: [switch.{name}] lacks {key}")
            _positive(table[key], f"{where}: [switch.{name}] {key}")
        if name in PER_TAP:
            counts = table.get("per_tap")
            if (not isinstance(counts, list) or len(counts) != TAPS
                    or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in counts)):
                raise SickleError(f"{where}: [switch.{name}] per_tap must list {TAPS} whole numbers of unit cells, "
                                  f"one or more for each tap, not {counts!r}")
        for key in ("n_l_um", "p_l_um", "tie_n_l_um", "tie_p_l_um"):
            if table[key] < L_MIN_UM:
                raise SickleError(f"{where}: [switch.{name}] {key} = {table[key]} um is below the kit's 0.15 um")
        if table["tie_p_l_um"] < L_LEAK_UM:
            raise SickleError(f"{where}: [switch.{name}] body-tie pfet L = {table['tie_p_l_um']} um; it can hold an n-well at VDD, so it needs 0.35 um or more")
    for name in ("top", "fine", "out"):
        if switches[name]["p_l_um"] < L_LEAK_UM:
            raise SickleError(f"{where}: [switch.{name}] pfet L = {switches[name]['p_l_um']} um; its off source can sit at VDD, so it needs 0.35 um or more")
    if design["logic"]["p_l_um"] < L_LEAK_UM:
        raise SickleError(f"{where}: logic pfet L = {design['logic']['p_l_um']} um; it needs 0.35 um or more against leakage")
    return design


def load(path):
    return check(designfile.read(path), str(path))


# ==================================================================
# Writer
# ==================================================================

def dumps(design, command):
    check(design)
    return designfile.dumps(design, "DAC6 sizes", command)


generator = designfile.generator


def write(path, design, command):
    return designfile.write(path, dumps(design, command))
