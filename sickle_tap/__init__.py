# ------------------------------------------------------------------
# __init__.py   sickle-tap package
# ------------------------------------------------------------------
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent


class SickleError(Exception):
    """An input the tool refuses, with the reason as its message."""
