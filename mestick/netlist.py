"""Cell netlists: Hdl21 modules on ihp-hdl21's sg13_lv_nmos / sg13_lv_pmos.

A cell file (mestick/cells/<family>.py) builds an Hdl21 module with the helpers
here, so it reads like its schematic:

    m = cell("CKINV_1", outputs=["ZN"], inputs=["I"])
    pmos(m, d="ZN", g="I", s="VDD", fingers=1)
    nmos(m, d="ZN", g="I", s="VSS", fingers=1)

From the module we get a flat `Circuit` (the data every later stage reads),
SPICE for ngspice (X-lines, Hdl21's own netlister) and CDL for LVS (M-lines
with *.PININFO, as the kit's CDL).
"""
from __future__ import annotations

import io
import re
from dataclasses import dataclass, field

import hdl21 as h
from hdl21.prefix import n as NANO
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from . import MestickError
from .template import Template

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
SUPPLIES = ("VDD", "VSS")


class NetlistError(MestickError):
    pass


# ---------------------------------------------------------------- the flat view
@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float           # total width, um
    l: float           # um
    nf: int            # fingers (ng)

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def finger_w(self) -> float:
        return round(self.w / self.nf, 3)


@dataclass
class Circuit:
    name: str
    ports: list[tuple[str, str]]          # (name, "I" | "O" | "B"), declaration order
    devices: list[Device] = field(default_factory=list)

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.ports if d == "I"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.ports if d == "O"]

    @property
    def port_names(self) -> list[str]:
        return [p for p, _ in self.ports]

    @property
    def nets(self) -> set[str]:
        s = set(self.port_names)
        for dv in self.devices:
            s |= {dv.d, dv.g, dv.s, dv.b}
        return s

    def check(self) -> None:
        """Refuse a netlist that no later stage should see."""
        for dv in self.devices:
            if dv.kind not in MODELS:
                raise NetlistError(f"{self.name}: device {dv.name} is not sg13_lv_nmos/sg13_lv_pmos")
            if dv.nf < 1 or dv.w <= 0 or dv.l <= 0:
                raise NetlistError(f"{self.name}: device {dv.name} has a bad size (w={dv.w} l={dv.l} nf={dv.nf})")
            want = "VSS" if dv.kind == "n" else "VDD"
            if dv.b != want:
                raise NetlistError(f"{self.name}: {dv.model} {dv.name} has bulk {dv.b}, expected {want}")
        driven = set(self.inputs) | set(SUPPLIES)
        for dv in self.devices:
            driven |= {dv.d, dv.s}
        for dv in self.devices:
            if dv.g not in driven:
                raise NetlistError(f"{self.name}: gate of {dv.name} is floating (net {dv.g} has no driver)")
        for o in self.outputs:
            if self.devices and not any(o in (dv.d, dv.s) for dv in self.devices):
                raise NetlistError(f"{self.name}: output {o} is not driven by any device")


# ---------------------------------------------------------------- building cells
def cell(name: str, inputs=(), outputs=(), ) -> h.Module:
    """An empty cell module: outputs, inputs, then VDD and VSS (the kit's order)."""
    m = h.Module(name=name)
    for p in outputs:
        m.add(h.Output(name=p))
    for p in inputs:
        m.add(h.Input(name=p))
    for p in SUPPLIES:
        m.add(h.Inout(name=p))
    m._mestick_order = list(outputs) + list(inputs) + list(SUPPLIES)
    m._mestick_count = {"n": 0, "p": 0}
    m._mestick_template = None
    return m


def _sig(m: h.Module, name: str) -> h.Signal:
    s = m.get(name)
    if s is None:
        s = m.add(h.Signal(name=name))
    return s


def _grid(w_um: float) -> int:
    """Width in nm on the 5 nm grid."""
    return int(round(w_um * 1000 / 5.0)) * 5


_TEMPLATE: Template | None = None


def use_template(t: Template) -> None:
    """Finger widths come from the row template: cells carry finger counts only."""
    global _TEMPLATE
    _TEMPLATE = t


def row_template() -> Template:
    """The row template the cells are being built for (use_template)."""
    if _TEMPLATE is None:
        raise NetlistError("no row template loaded (call netlist.use_template first)")
    return _TEMPLATE


def _mos(m, kind, d, g, s, fingers, w, name):
    if _TEMPLATE is None:
        raise NetlistError("no row template loaded (call netlist.use_template first)")
    fw = w if w is not None else (_TEMPLATE.n_finger_w if kind == "n" else _TEMPLATE.p_finger_w)
    m._mestick_count[kind] += 1
    name = name or f"M{kind.upper()}{m._mestick_count[kind] - 1}"
    prim = LV_NMOS if kind == "n" else LV_PMOS
    params = IhpMosParams(w=_grid(fw * fingers) * NANO, l=_grid(_TEMPLATE.l) * NANO, ng=fingers, m=1)
    bulk = "VSS" if kind == "n" else "VDD"
    inst = prim(params)(d=_sig(m, d), g=_sig(m, g), s=_sig(m, s), b=_sig(m, bulk))
    m.add(inst, name=name)
    return inst


def nmos(m, d, g, s, fingers=1, w=None, name=None):
    """NMOS with `fingers` fingers of width `w` (default: the template's widest finger)."""
    return _mos(m, "n", d, g, s, fingers, w, name)


def pmos(m, d, g, s, fingers=1, w=None, name=None):
    """PMOS with `fingers` fingers of width `w` (default: the template's widest finger)."""
    return _mos(m, "p", d, g, s, fingers, w, name)


def inverter(m, a, y, n=1, p=1, wn=None, wp=None):
    pmos(m, d=y, g=a, s="VDD", fingers=p, w=wp)
    nmos(m, d=y, g=a, s="VSS", fingers=n, w=wn)


def tgate(m, a, y, en, enb, n=1, p=1, wn=None, wp=None):
    """Transmission gate a <-> y, on when en = 1 (enb = 0)."""
    nmos(m, d=y, g=en, s=a, fingers=n, w=wn)
    pmos(m, d=y, g=enb, s=a, fingers=p, w=wp)


# ---------------------------------------------------------------- views
def _um(prefixed) -> float:
    return round(float(prefixed) * 1e6, 4)


def to_circuit(m: h.Module) -> Circuit:
    dirs = {}
    for p in m.ports.values():
        dirs[p.name] = {"INPUT": "I", "OUTPUT": "O"}.get(p.direction.name, "B")
    order = getattr(m, "_mestick_order", list(dirs))
    c = Circuit(name=m.name, ports=[(p, dirs[p]) for p in order])
    for name, inst in m.instances.items():
        of = getattr(getattr(inst.of, "module", inst.of), "name", None)
        kind = {v: k for k, v in MODELS.items()}.get(of)
        if kind is None:
            raise NetlistError(f"{m.name}: instance {name} is a {of}, not sg13_lv_nmos/sg13_lv_pmos")
        pr = getattr(inst.of, "params", None)
        if pr is None:
            raise NetlistError(f"{m.name}: instance {name} has no size parameters")
        conns = {k: v.name for k, v in inst.conns.items()}
        c.devices.append(Device(name=name, kind=kind, d=conns["d"], g=conns["g"], s=conns["s"], b=conns["b"],
                                w=_um(pr.w), l=_um(pr.l), nf=int(pr.ng) * int(pr.m)))
    c.check()
    return c


def _fmt(um: float) -> str:
    nm = round(um * 1000, 1)
    return f"{nm / 1000:.3f}u" if nm >= 1000 else f"{nm:.0f}n"


def to_cdl(c: Circuit) -> str:
    """CDL as the kit's own: one M-line per device, *.PININFO."""
    out = [f".SUBCKT {c.name} {' '.join(c.port_names)}",
           "*.PININFO " + " ".join(f"{p}:{d}" for p, d in c.ports)]
    for dv in c.devices:
        out.append(f"{dv.name} {dv.d} {dv.g} {dv.s} {dv.b} {dv.model} m=1 w={_fmt(dv.w)} l={_fmt(dv.l)} ng={dv.nf}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def to_spice(m: h.Module) -> str:
    """SPICE for ngspice from Hdl21's netlister (X-lines: the kit models are subcircuits)."""
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    text = buf.getvalue()
    # keep only our subckt, joined onto one line per element, quotes off
    lines, keep = [], False
    for ln in text.splitlines():
        if ln.upper().startswith(".SUBCKT") and ln.split()[1] == m.name:
            keep = True
        if keep and not ln.startswith("*") and ln.strip():
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:].strip()
            else:
                lines.append(ln.strip())
        if keep and ln.upper().startswith(".ENDS"):
            break
    lines = [ln.replace("'", "") for ln in lines]
    # Hdl21 writes ports in declaration order already; check it matches ours
    head = lines[0].split()
    want = getattr(m, "_mestick_order", None)
    if want and head[2:] != want:
        lines[0] = f".SUBCKT {m.name} " + " ".join(want)
    return "\n".join(lines) + "\n"


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def parse_cdl(text: str, name: str | None = None) -> Circuit:
    """Read a flat CDL/SPICE subckt (M- or X-lines on sg13_lv_*) back into a Circuit.

    Used for netlists written by hand (tests/cases) and for checks; raises
    NetlistError with the line at fault.
    """
    circuits, cur = {}, None
    joined = []
    for ln in text.splitlines():
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    for no, ln in enumerate(joined, 1):
        s = ln.strip()
        if not s or (s.startswith("*") and not s.upper().startswith("*.PININFO")):
            continue
        mm = _SUBCKT.match(s)
        if mm:
            cur = Circuit(name=mm.group(1), ports=[(p, "B") for p in mm.group(2).split()])
            circuits[cur.name] = cur
            continue
        if cur is None:
            continue
        if s.upper().startswith("*.PININFO"):
            dirs = dict(tok.split(":") for tok in s.split()[1:])
            cur.ports = [(p, dirs.get(p, "B").upper()[0]) for p, _ in cur.ports]
            continue
        if s.upper().startswith(".ENDS"):
            cur = None
            continue
        toks = s.replace("'", "").split()
        if toks[0][0].upper() not in "MX" or len(toks) < 6:
            raise NetlistError(f"line {no}: not a MOS device line: {s}")
        model = toks[5]
        kind = {v: k for k, v in MODELS.items()}.get(model)
        if kind is None:
            raise NetlistError(f"line {no}: device {toks[0]} is a {model}, not sg13_lv_nmos/sg13_lv_pmos")
        par = dict(t.split("=", 1) for t in toks[6:] if "=" in t)
        try:
            w = _si_um(par["w"]); l = _si_um(par.get("l", "130n"))
        except KeyError:
            raise NetlistError(f"line {no}: device {toks[0]} has no w=") from None
        nf = int(float(par.get("ng", par.get("nf", 1)))) * int(float(par.get("m", 1)))
        cur.devices.append(Device(toks[0], kind, toks[1], toks[2], toks[3], toks[4], w, l, nf))
    if not circuits:
        raise NetlistError("no .SUBCKT found")
    c = circuits[name] if name else next(iter(circuits.values()))
    c.check()
    return c


def _si_um(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Zµ]*)", v)
    if not m:
        raise NetlistError(f"bad value {v}")
    scale = {"": 1e6, "m": 1e3, "u": 1, "µ": 1, "n": 1e-3, "p": 1e-6}.get(m.group(2).lower()[:1])
    if scale is None:
        raise NetlistError(f"bad unit in {v}")
    return round(float(m.group(1)) * scale, 4)
