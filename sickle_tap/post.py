# ------------------------------------------------------------------
# post.py   what a bench's post script reads from signoff
# ------------------------------------------------------------------
import math
import os
from pathlib import Path

from . import SickleError, kit


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SickleError(f"{name} is not set")
    return value


def temperature():
    text = setting("SIGNOFF_TEMP")
    try:
        temp = float(text)
    except ValueError:
        raise SickleError(f"SIGNOFF_TEMP {text!r} is not a temperature in degrees C") from None
    if not math.isfinite(temp):
        raise SickleError(f"SIGNOFF_TEMP {text!r} is not a temperature in degrees C")
    return temp


def run():
    """The run folder, temperature, resistor corner and the card factor of the xhigh_po body there."""
    folder = Path(setting("SIGNOFF_DIR"))
    temp = temperature()
    res = setting("SIGNOFF_RES")
    resistor = kit.resistor()
    if res not in resistor.sheet_ohm:
        raise SickleError(f"SIGNOFF_RES {res!r} is none of the resistor corners {', '.join(resistor.sheet_ohm)}")
    return folder, temp, res, resistor.card_factor(temp, res)
