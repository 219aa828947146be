"""mestick: clock cells for IHP SG13G2 on a denser row template."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class MestickError(Exception):
    """A user-facing error: printed as one clear line, never a traceback."""
