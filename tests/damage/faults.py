"""What the damage tests do to a copy of a built file, and which height they run on.

Each file of tests/damage/ is run by the make stage whose check it damages (not by `make pytest`):
the height is MESTICK_TNAME's (the Makefile's TNAME), sg13g2_8t when unset, and every verdict goes to
the damage ledger (mestick/damage.py), which `make test` reads."""
import os
import re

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


def latch_always_open(text: str) -> tuple[str, list[str]]:
    """An extracted ICGP netlist whose enable latch is always open, as it is while CLK = 0: the clock
    devices of its input stage conduct for good (an NMOS gate on VDD, a PMOS gate on VSS) and the clock
    devices of its keeper never do (NMOS gate on VSS, PMOS gate on VDD); the parasitic capacitors stay
    where they were. Found by connection, as the extractor numbers inner nets:
      * the clock nets: CLK and every net an inverter of a clock net drives (ckb, ckbb);
      * the input stage's inner nets: the source/drain nets of the devices gated by E, less the rails and
        less the nets that gate a device: `db` of an inverter and a pass gate, the series nodes of a
        clocked inverter;
      * its clock devices: the devices a clock net gates that touch one of those nets (the pass gate's
        NMOS and PMOS; the clocked inverter's clock NMOS and PMOS);
      * the latch node m: the other source/drain net of those devices and of E's (less the rails and the
        inner nets); the keeper's clock devices: the other devices a clock net gates that touch m.
    Returns the netlist (continuation lines joined) and the device lines changed."""
    rails = {"VDD", "VSS"}
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    devs = []                                       # (line index, fields): X<name> D G S B <model> params
    for i, ln in enumerate(lines):
        f = ln.split()
        if f and f[0][0] in "XxMm" and len(f) > 5 and re.search(r"_[np]mos$", f[5]):
            devs.append((i, f))

    def sd(f):
        return {f[1], f[3]}

    def kind(f):
        return f[5][-4:]
    clock, grown = {"CLK"}, True
    while grown:
        grown = False
        for c in list(clock):
            for y in {y for _, f in devs if f[2] == c for y in sd(f) - rails} - clock:
                if all(any(f[2] == c and kind(f) == k and sd(f) == {y, r} for _, f in devs)
                       for k, r in (("pmos", "VDD"), ("nmos", "VSS"))):
                    clock.add(y)
                    grown = True
    gates = {f[2] for _, f in devs}
    e_devs = [f for _, f in devs if f[2] == "E"]
    inner = {n for f in e_devs for n in sd(f)} - rails - gates
    if not inner:
        raise ValueError("no inner net of the latch's input stage (devices gated by E)")
    stage = [(i, f) for i, f in devs if f[2] in clock and sd(f) & inner]
    if {kind(f) for _, f in stage} != {"nmos", "pmos"}:
        raise ValueError(f"no clocked NMOS and PMOS on the input stage's nets {sorted(inner)} "
                         f"(clock nets {sorted(clock)})")
    m = {n for f in e_devs + [f for _, f in stage] for n in sd(f)} - rails - inner
    if len(m) != 1:
        raise ValueError(f"no single latch node beyond the input stage: {sorted(m)}")
    m = m.pop()
    keeper = [(i, f) for i, f in devs if f[2] in clock and m in sd(f) and (i, f) not in stage]
    if {kind(f) for _, f in keeper} != {"nmos", "pmos"}:
        raise ValueError(f"no clocked NMOS and PMOS of a keeper on the latch node {m}")
    changed = []
    for (i, f), on in [(d, True) for d in stage] + [(d, False) for d in keeper]:
        f = list(f)
        f[2] = "VDD" if (kind(f) == "nmos") == on else "VSS"
        lines[i] = " ".join(f)
        changed.append(lines[i])
    return "\n".join(lines) + "\n", changed
