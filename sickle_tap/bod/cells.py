# ------------------------------------------------------------------
# cells.py   bod_cmp devices and schematic netlist
# ------------------------------------------------------------------
from dataclasses import dataclass

from ..templates import render
from . import design as design_file

NAME = "bod_cmp"
PORTS = ("VDD", "VSS", "INP", "INN", "OK")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Rows in common centroid, left to right, dummies at both ends
PAIR_ROW = ("XM1A", "XM2A", "XM2B", "XM1B")
LOAD_ROW = ("XMD1A", "XMC2A", "XMC1A", "XMD2A", "XMD2B", "XMC1B", "XMC2B", "XMD1B")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple           # drain, gate, source, body; a resistor's two ends and body
    w: float = 0.0
    l: float = 0.0

    @property
    def resistor(self):
        return "res_xhigh_po" in self.model


def _mos(name, model, drain, gate, source, body, w, l):
    return Device(name, model, (drain, gate, source, body), round(w, 3), round(l, 3))


def _dummy(name, model, like, rail):
    return Device(name, model, (rail, rail, rail, rail), like.w, like.l)


def devices(design):
    """Every drawn device of the comparator, dummies included."""
    design_file.check(design)
    bias, mirror, pair, load = design["bias"], design["mirror"], design["pair"], design["load"]
    found = []

    # Bias
    units = bias["resistor_units"]
    model = design_file.resistor_model(bias["resistor_width_um"])
    ends = ["VDD"] + [f"NR{index}" for index in range(1, units)] + ["NB"]
    found += [Device(f"XR{index}", model, (ends[index], ends[index + 1], "VSS"), 0.0, bias["unit_length_um"])
              for index in range(units)]
    for prefix, drain, count in (("XMB", "NB", mirror["reference_units"]), ("XMT", "TAIL", mirror["tail_units"]),
                                 ("XMS", "O2", mirror["second_units"])):
        found += [_mos(f"{prefix}{index}", NFET, drain, "NB", "VSS", "VSS", mirror["w_um"], mirror["l_um"])
                  for index in range(count)]

    # Pair and loads
    sides = {"1": ("D1", "INP", "D2"), "2": ("D2", "INN", "D1")}
    for side, (drain, gate, other) in sides.items():
        for half in "AB":
            found.append(_mos(f"XM{side}{half}", NFET, drain, gate, "TAIL", "VSS", pair["w_um"], pair["l_um"]))
            found.append(_mos(f"XMD{side}{half}", PFET_LVT, drain, drain, "VDD", "VDD", load["w_um"], load["l_um"]))
            found.append(_mos(f"XMC{side}{half}", PFET_LVT, drain, other, "VDD", "VDD", load["cross_w_um"], load["l_um"]))
    by_name = {device.name: device for device in found}
    found += [_dummy(f"XDP{end}", NFET, by_name[PAIR_ROW[index]], "VSS") for end, index in (("L", 0), ("R", -1))]
    found += [_dummy(f"XDL{end}", PFET_LVT, by_name[LOAD_ROW[index]], "VDD") for end, index in (("L", 0), ("R", -1))]

    # Second stage and output inverters
    second, inverter = design["second"], design["inverter"]
    found.append(_mos("XM5", PFET_LVT, "O2", "D1", "VDD", "VDD", second["w_um"], second["l_um"]))
    for stage, (into, out) in enumerate((("O2", "O3"), ("O3", "OK")), start=1):
        found.append(_mos(f"XI{stage}N", NFET, out, into, "VSS", "VSS", inverter["n_w_um"], inverter["n_l_um"]))
        found.append(_mos(f"XI{stage}P", PFET, out, into, "VDD", "VDD", inverter["p_w_um"], inverter["p_l_um"]))
    return found


def schematic(design, source):
    return render("bod/bod_cmp.spice.j2", cell=NAME, source=source, ports=PORTS, devices=devices(design))
