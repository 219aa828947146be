"""What the damage tests do to a copy of a built file, and which height they run on.

Each file of tests/damage/ is run by the make stage whose check it damages (not by `make pytest`):
the height is MESTICK_TNAME's (the Makefile's TNAME), sg13g2_8t when unset, and every verdict goes to
the damage ledger (mestick/damage.py), which `make test` reads."""
import os

from conftest import ROOT
from mestick import template


def height():
    """The row template of the stage that runs the test."""
    return template.load(ROOT / "templates" / f"{os.environ.get('MESTICK_TNAME', 'sg13g2_8t')}.toml")


def swap_nets(text: str, a: str, b: str) -> str:
    """A netlist with nets a and b exchanged everywhere (header and body); comments kept."""
    def sw(tok):
        return b if tok == a else a if tok == b else tok
    return "\n".join(ln if ln.strip().startswith("*") else " ".join(sw(t) for t in ln.split())
                     for ln in text.splitlines()) + "\n"


def move_pin(lef_text: str, cell: str, pin: str, dx: float) -> str:
    """The LEF with every rectangle of cell/pin shifted dx um in x (the layout unchanged)."""
    import re
    head, sep, rest = lef_text.partition(f"MACRO {cell}\n")
    if not sep:
        raise ValueError(f"no MACRO {cell} in the LEF")
    macro, sep2, tail = rest.partition(f"END {cell}\n")
    p0 = macro.find(f"  PIN {pin}\n")
    if p0 < 0:
        raise ValueError(f"{cell} has no PIN {pin}")
    p1 = macro.index(f"  END {pin}\n", p0)

    def shift(m):
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        return f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, macro[p0:p1])
    return head + sep + macro[:p0] + moved + macro[p1:] + sep2 + tail
