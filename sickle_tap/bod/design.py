# ------------------------------------------------------------------
# design.py   BOD comparator design file, read and written
# ------------------------------------------------------------------
import math

from .. import SickleError, designfile

DEFAULT_PATH = "designs/bod/design.toml"
L_MIN_UM = 0.15
L_LEAK_UM = 0.35
W_MIN_UM = 0.42
RESISTOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
# The kit's generators centre each device on Magic's 5 nm grid, so a
# drawn width or length takes whole pairs of its steps.
GRID_UM = 0.01

# ==================================================================
# Schema
# ==================================================================

# Every width is that of one drawn device. The pair and each load are
# drawn as two halves in common centroid, so a side carries twice the
# width of [pair] or [load]; the mirror counts whole units.
SCHEMA = {
    "bias": {"resistor_width_um": float, "unit_length_um": float, "resistor_units": int},
    "mirror": {"w_um": float, "l_um": float, "reference_units": int, "tail_units": int, "second_units": int},
    "pair": {"w_um": float, "l_um": float},
    "load": {"w_um": float, "cross_w_um": float, "l_um": float},
    "second": {"w_um": float, "l_um": float},
    "inverter": {"n_w_um": float, "n_l_um": float, "p_w_um": float, "p_l_um": float},
}


def resistor_model(width_um):
    """The kit's xhigh_po device of a width."""
    return f"sky130_fd_pr__res_xhigh_po_{width_um:.2f}".replace(".", "p")


def alpha(design):
    """Width of the cross-coupled load over the diode load's."""
    return design["load"]["cross_w_um"] / design["load"]["w_um"]


def _number(value, kind, what):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SickleError(f"{what} must be a whole number of 1 or more, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SickleError(f"{what} must be a positive number, not {value!r}")
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SickleError(f"{what} = {value} um is off the {GRID_UM} um grid")
    return value


def check(design, where="design"):
    """Refuses a design that is incomplete or breaks a drawing or leakage rule."""
    for group, keys in SCHEMA.items():
        table = design.get(group)
        if not isinstance(table, dict):
            raise SickleError(f"{where}: the table [{group}] is missing")
        for key, kind in keys.items():
            if key not in table:
                raise SickleError(f"{where}: [{group}] lacks {key}")
            _number(table[key], kind, f"{where}: [{group}] {key}")
    if design["bias"]["resistor_width_um"] not in RESISTOR_WIDTHS_UM:
        raise SickleError(f"{where}: [bias] resistor width {design['bias']['resistor_width_um']} um is none of the "
                          f"kit's {RESISTOR_WIDTHS_UM}")
    for group in ("mirror", "pair", "load", "second"):
        for key in [key for key in SCHEMA[group] if key.endswith("w_um")]:
            if design[group][key] < W_MIN_UM:
                raise SickleError(f"{where}: [{group}] {key} = {design[group][key]} um is under the kit's {W_MIN_UM} um")
        if design[group]["l_um"] < L_MIN_UM:
            raise SickleError(f"{where}: [{group}] l_um = {design[group]['l_um']} um is under the kit's {L_MIN_UM} um")
    inverter = design["inverter"]
    if inverter["p_l_um"] < L_LEAK_UM:
        raise SickleError(f"{where}: inverter pfet L = {inverter['p_l_um']} um; it needs 0.35 um or more against leakage")
    if alpha(design) <= 1:
        raise SickleError(f"{where}: [load] cross_w_um must be wider than w_um for hysteresis (alpha {alpha(design):.3f})")
    return design


def load(path):
    return check(designfile.read(path), str(path))


def dumps(design, command):
    check(design)
    return designfile.dumps(design, "BOD comparator sizes", command)


def write(path, design, command):
    return designfile.write(path, dumps(design, command))
