# ------------------------------------------------------------------
# __init__.py   sickle-tap package
# ------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"


class SickleError(Exception):
    """An input the tool refuses, with the reason as its message."""
