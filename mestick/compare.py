"""The clock-bank block three ways: the 8-track and 7-track mestick platforms and the kit's cells.

The two mestick blocks are the ones `make block` routes (build/<t>/block/, per template);
this module routes the third, the same design mapped onto the nearest sg13g2_stdcell cells
(KIT_MAP) on the kit's own ihp-sg13g2 platform, unmodified ($FLOW_HOME/platforms/ihp-sg13g2),
with the same die, core, constraints and flow settings as mestick.block.config_mk. Then OpenSTA
measures every routed block the same way (typical Liberty, the routed SPEF):

  cell area        every placed instance but the filler (logic, ties, taps, the 8 hand-placed decaps)
  core area        the core the rows sit in (the same 100.8 x 100.8 um for all three)
  utilization      cell area / core area
  wirelength       detailed route's total (5_2_route.log)
  skew, insertion  per gated clock, report_clock_latency (as mestick.block)
  power            report_power; POWER_ACTIVITY below says what toggles
  skew breakdown   per gated clock and leaf branch (BREAKDOWN_TCL in the same run): arrival at the leaf
                   driver's input, its delay, the leaf wire's, the sinks' arrivals, the load from the SPEF and
                   the Liberty; the skew split into leaf input / driver / wire, the drivers' spread recomputed
                   from the NLDM tables at the kit's load (section "Where the skew comes from";
                   every branch in <block>/skew_breakdown.md)

and writes reports/block_compare.md.

    python -m mestick.compare [--kit-only] [--no-kit-flow] [--kit-drc] [--jobs N]
"""
from __future__ import annotations

import bisect
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, MestickError
from . import block

REPORT = ROOT / "reports" / "block_compare.md"
KIT_DESIGN = block.BLOCK_DIR / "clock_bank_kit.v"
KIT_WORK = BUILD / "kit" / "block"
TEMPLATES = ["templates/sg13g2_8t.toml", "templates/sg13g2_7t.toml"]

# mestick cell -> (kit cell, {our pin: kit pin}, {kit pin: fixed net}); ICGN_1 is two cells (kit_verilog)
KIT_MAP = {
    **{f"CKINV_{n}": (f"sg13g2_inv_{n}", {"I": "A", "ZN": "Y"}, {}) for n in (1, 2, 4, 8)},
    **{f"CKBUF_{n}": (f"sg13g2_buf_{n}", {"I": "A", "Z": "X"}, {}) for n in (1, 2, 4, 8)},
    "CKMUX2_1": ("sg13g2_mux2_1", {"I0": "A0", "I1": "A1", "S": "S", "Z": "X"}, {}),
    "CKMUX2_2": ("sg13g2_mux2_2", {"I0": "A0", "I1": "A1", "S": "S", "Z": "X"}, {}),
    "CKNAND2_1": ("sg13g2_nand2_1", {"A1": "A", "A2": "B", "ZN": "Y"}, {}),
    "DLATP_1": ("sg13g2_dlhq_1", {"D": "D", "G": "GATE", "Q": "Q"}, {}),
    "DLATP_2": ("sg13g2_dlhq_1", {"D": "D", "G": "GATE", "Q": "Q"}, {}),        # the kit has no dlhq_2
    "DLATN_1": ("sg13g2_dllrq_1", {"D": "D", "GN": "GATE_N", "Q": "Q"}, {"RESET_B": "tie_hi"}),  # no dllq
    "DLATRN_1": ("sg13g2_dlhrq_1", {"D": "D", "G": "GATE", "RN": "RESET_B", "Q": "Q"}, {}),
    "ICGP_1": ("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}, {}),
    "ICGP_2": ("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}, {}),  # no lgcp_2
    "ICGPT_1": ("sg13g2_slgcp_1", {"CLK": "CLK", "E": "GATE", "TE": "SCE", "GCLK": "GCLK"}, {}),
    "TIEHI": ("sg13g2_tiehi", {"Z": "L_HI"}, {}),
    "TIELO": ("sg13g2_tielo", {"Z": "L_LO"}, {}),
    "DECAP4": ("sg13g2_decap_4", {}, {}),
}
KIT_NOTES = [
    "DLATP_2 and ICGP_2 map to the kit's _1 cells (sg13g2_dlhq_1, sg13g2_lgcp_1): the kit has no stronger ones.",
    "DLATN_1 maps to sg13g2_dllrq_1 with RESET_B tied high (the kit has no low-enable latch without reset).",
    "ICGN_1 (GCLK = CLK | !E) has no kit cell: sg13g2_dlhq_1 (E latched while CLK is high) + "
    "sg13g2_nand2b_1 (GCLK = !(!CLK & Q)).",
]
# the gated clocks' source pins in the kit version (mestick.block.GATED_CLOCKS for ours)
KIT_GATED_CLOCKS = {"g0": "u_icg0/GCLK", "g1": "u_icg1/GCLK", "g2": "u_icg2/GCLK", "g3": "u_icg3/Y",
                    "g4": "u_gate4_inv/Y", "g5": "u_gmux5/X"}
# what toggles for report_power: the clocks at their SDC periods (clk_a 4 ns is the selected one), every
# other input 0.1 transitions per clk_a period; latches and gates propagate it (OpenSTA's default)
POWER_ACTIVITY = "set_power_activity -input -activity 0.1"
POWER_WORDS = ("clk_a at 250 MHz (2 transitions per 4 ns period) through the root mux (clk_sel = 0); "
               "every data, enable and reset input 0.1 transitions per clk_a period; OpenSTA propagates "
               "activity through latches and gates; typical corner (1.2 V, 25 C), routed SPEF")


# how the two characterizations put energy on input pins, and what OpenSTA makes of it (Power.cc: every
# internal_power group of an input pin is added, each weighted by the probability of its `when`, 1 without one)
PIN_POWER_WORDS = (
    "Ours (mestick/pinpower.py) is measured while every output holds (latch: the enable toggles with D = Q; "
    "clock gate: CLK toggles with E (and TE) low; every other input pin likewise in each state where it cannot "
    "switch an output): the energy drawn from VDD over each edge's window less the leakage over it, the arcs' "
    "rules; one group per such state, named in a `when`, none without one, so OpenSTA weighs each by the "
    "probability of its state and never adds it to an arc's energy. OpenSTA takes that probability with the "
    "pins independent: a latch's `D&Q` and `!D&!Q` weigh 0.25 each (duties 0.5), though D equals Q nearly "
    "always at this activity, so it counts about half of our latches' enable energy. The kit's clock pins differ: sg13g2_lgcp_1 and "
    "sg13g2_slgcp_1 CLK carry one group without a `when` (counted on every clock edge, also on those whose GCLK "
    "edge the CLK->GCLK arc already counts), and its latches' GATE a `when` group plus one without a `when` "
    "(OpenSTA adds both).")


class CompareError(MestickError):
    pass


# ---------------------------------------------------------------- the kit version of the design
def kit_verilog(src: str) -> str:
    """The mestick clock bank (block/clock_bank.v) mapped onto sg13g2_stdcell cells, instance names kept."""
    out = ["// generated by mestick.compare.kit_verilog from block/clock_bank.v: the same design on the",
           "// nearest sg13g2_stdcell cells (see KIT_MAP, KIT_NOTES in mestick/compare.py)"]
    inst_re = re.compile(r"^(\s*)((?:\(\*[^*]*\*\)\s*)?)(\w+)\s+(\S+)\s*\((.*)\);\s*$")
    extra_wires = []
    for ln in src.splitlines():
        if ln.startswith("//"):
            continue
        m = inst_re.match(ln)
        if not m or m.group(3) in ("module", "input", "output", "wire"):
            out.append(ln)
            continue
        ind, attr, cell, name, conns = m.groups()
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", conns))
        if cell == "ICGN_1":
            q = f"{name}_en_l"
            extra_wires.append(q)
            out.append(f"{ind}sg13g2_dlhq_1 {name}_latch (.D({pins['E']}), .GATE({pins['CLK']}), .Q({q}));")
            out.append(f"{ind}sg13g2_nand2b_1 {name} (.A_N({pins['CLK']}), .B({q}), .Y({pins['GCLK']}));")
            continue
        if cell not in KIT_MAP:
            raise CompareError(f"{name}: no kit cell for {cell} (mestick.compare.KIT_MAP)")
        kcell, pmap, fixed = KIT_MAP[cell]
        if set(pins) != set(pmap):
            raise CompareError(f"{name} ({cell}): pins {sorted(pins)}, KIT_MAP knows {sorted(pmap)}")
        conn = [f".{pmap[p]}({n})" for p, n in pins.items()] + [f".{p}({n})" for p, n in fixed.items()]
        out.append(f"{ind}{attr}{kcell} {name} ({', '.join(conn)});")
    text = "\n".join(out) + "\n"
    if extra_wires:
        text = text.replace("  wire clk_m;", "\n".join(f"  wire {w};" for w in extra_wires) + "\n  wire clk_m;", 1)
    return text


def kit_config_mk(work: Path) -> str:
    """mestick.block's settings with the kit's platform (PLATFORM_DIR left to ORFS) and its buffers."""
    from . import template
    t = template.load(TEMPLATES[0])
    lines = []
    for ln in block.config_mk(t, Path("/unused"), work, KIT_DESIGN).splitlines():
        if ln.startswith("export PLATFORM_DIR"):
            continue                       # the kit's own platform, unmodified
        if ln.startswith("export CTS_ARGS"):
            ln = "export CTS_ARGS = -clk_nets clk_a -buf_list {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8}"
        if ln.startswith("export DETAILED_ROUTE_ARGS"):
            continue                       # ORFS's own detailed_route arguments: the pin-access reuse of
            #                                mestick.block was compared DEF for DEF on our blocks only
        lines.append(ln)
    return "\n".join(lines).replace("# generated by mestick.block", "# generated by mestick.compare (kit cells)", 1) + "\n"


def kit_flow(jobs: int) -> float:
    from . import write_atomic
    write_atomic(KIT_DESIGN, kit_verilog((block.BLOCK_DIR / "clock_bank.v").read_text()))
    shutil.rmtree(KIT_WORK, ignore_errors=True)
    KIT_WORK.mkdir(parents=True)
    cfg = KIT_WORK / "config.mk"
    cfg.write_text(kit_config_mk(KIT_WORK))
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(jobs))
    env.pop("PDK", None)
    import time
    t0 = time.time()
    rc = block._run(["make", "-f", f"{os.environ.get('FLOW_HOME', '/opt/orfs/flow')}/Makefile",
                     f"DESIGN_CONFIG={cfg}", f"NUM_CORES={jobs}"], KIT_WORK / "flow.log", KIT_WORK, env, "kit flow")
    if rc != 0:
        tail = (KIT_WORK / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise CompareError("kit-cell flow failed (log " + str(KIT_WORK / "flow.log") + "):\n" + "\n".join(tail))
    return (time.time() - t0) / 60


def kit_cdl(out: Path) -> Path:
    """The routed kit block as CDL: the kit's sg13g2_stdcell.cdl plus the top from the routed Verilog
    and, for the physical-only cells the Verilog leaves out (fill, filler decaps), the DEF."""
    from . import platform
    lib = (platform.flow_home() / "platforms" / platform.KIT_NAME / "cdl" / "sg13g2_stdcell.cdl").read_text()
    ports = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*)$", lib, re.M | re.I)}
    res = block.results_dir(KIT_WORK)
    top = block.verilog_to_cdl_top((res / "6_final.v").read_text(), ports)
    have = {ln.split()[0][1:] for ln in top.splitlines() if ln.startswith("X")}
    comp = (res / "6_final.def").read_text().split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    extra = []
    for name, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comp, re.M):
        name = name.replace("\\", "")
        if name in have:
            continue
        if set(ports.get(cell, ["?"])) != {"VDD", "VSS"}:
            raise CompareError(f"{name} ({cell}) is in the kit block's DEF but not in its routed Verilog")
        extra.append(f"X{name} {' '.join(ports[cell])} {cell}")
    top = top.replace("\n.ENDS\n", "\n" + "\n".join(extra) + "\n.ENDS\n") if extra else top
    out.write_text(lib + "\n" + top)
    return out


# ---------------------------------------------------------------- measuring a routed block
STA_TCL = """read_db {odb}
{libs}
read_sdc {sdc}
read_spef {spef}
set_case_analysis 0 [get_ports clk_sel]
set_case_analysis 0 [get_ports gsel]
{generated}
set_propagated_clock [all_clocks]
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "MESTICK_CORE [expr {{double([$core dx]) / $dbu}}] [expr {{double([$core dy]) / $dbu}}]"
set area 0.0
set nfill 0
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  if {{[string match "*FILL*" [string toupper [$m getName]]] || ([string match "*decap*" [$m getName]] && ![string match "u_decap*" [$inst getName]]) || ([string match "DECAP*" [$m getName]] && ![string match "u_decap*" [$inst getName]])}} {{
    incr nfill
    continue
  }}
  set area [expr {{$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
}}
puts "MESTICK_CELLAREA $area [expr {{[llength [$block getInsts]] - $nfill}}]"
puts "MESTICK_SKEW_BEGIN"
report_clock_skew -digits 4
puts "MESTICK_SKEW_END"
puts "MESTICK_LATENCY_BEGIN"
report_clock_latency -digits 4
puts "MESTICK_LATENCY_END"
{breakdown}
{activity}
puts "MESTICK_POWER_BEGIN"
report_power -digits 4
puts "MESTICK_POWER_END"
exit
"""


# ---------------------------------------------------------------- where each gated clock's skew comes from
# Every gated clock fans out from its gate's output to five leaf branches (a CKBUF, or two CKINV_1 in series),
# each driving 8 latch enables. In the same OpenSTA run as the figures above, for each gated clock: the gate's
# output pin and net, then per branch every stage's input and output pin (arrival per clock edge, slew) and
# output net (report_net: wire and pin capacitance from the SPEF and the Liberty), and the sinks' arrivals.
BREAKDOWN_TCL = r"""
proc mestick_pin {kind g pin} {
  set inst [get_cells -of_objects $pin]
  puts "MESTICK_PIN $kind $g [get_full_name $pin] [get_property $inst ref_name] [get_property $pin lib_pin_name] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
  sta::report_arrival_wrt_clks $pin [sta::cmd_scene] 0 5
}
proc mestick_net {g net} {
  puts "MESTICK_NET $g [get_full_name $net]"
  report_net -digits 5 [get_full_name $net]
}
proc mestick_is_leaf {pin} { return [string match "u_leaf*" [get_full_name [get_cells -of_objects $pin]]] }
proc mestick_loads {net} {
  set names {}
  foreach p [get_pins -of_objects $net] {
    if {[get_property $p direction] eq "input"} { lappend names [get_full_name $p] }
  }
  set out {}
  foreach n [lsort -dictionary $names] { lappend out [get_pins $n] }
  return $out
}
proc mestick_branches {g src} {
  set w [sta::Clock_waveform [get_clocks $g]]
  puts "MESTICK_CLOCK $g [expr {[lindex $w 0] * 1e9}] [expr {[lindex $w 1] * 1e9}]"
  set sp [get_pins $src]
  mestick_pin source $g $sp
  set net [get_nets -of_objects $sp]
  mestick_net $g $net
  foreach p [mestick_loads $net] {
    if {![mestick_is_leaf $p]} { puts "MESTICK_OTHER $g [get_full_name $p]"; continue }
    puts "MESTICK_BRANCH $g [get_full_name [get_cells -of_objects $p]]"
    set stage $p
    while {1} {
      mestick_pin leaf_in $g $stage
      set out [get_pins -of_objects [get_cells -of_objects $stage] -filter "direction == output"]
      mestick_pin leaf_out $g $out
      set onet [get_nets -of_objects $out]
      mestick_net $g $onet
      set next {}
      set sinks {}
      foreach q [mestick_loads $onet] {
        if {[mestick_is_leaf $q]} { lappend next $q } else { lappend sinks $q }
      }
      if {[llength $next] == 1 && [llength $sinks] == 0} { set stage [lindex $next 0]; continue }
      foreach q $sinks { mestick_pin sink $g $q }
      foreach q $next { puts "MESTICK_OTHER $g [get_full_name $q]" }
      break
    }
  }
}
puts "MESTICK_BREAKDOWN_BEGIN"
"""
EDGES = ("^", "v")                 # the gated clock's rising and falling edge
EDGE_WORDS = {"^": "rise", "v": "fall"}


def breakdown_tcl(gated: dict[str, str]) -> str:
    return (BREAKDOWN_TCL + "\n".join(f"mestick_branches {g} {p}" for g, p in gated.items())
            + '\nputs "MESTICK_BREAKDOWN_END"')


@dataclass
class PinArr:
    """One pin: its cell and Liberty port, slew (ns) per transition, arrival (ns, min, max) per clock edge."""
    kind: str
    pin: str
    cell: str
    port: str
    slew: dict[str, float]                                    # {"r": ns, "f": ns}
    arr: dict[str, dict[str, tuple[float, float]]] = field(default_factory=dict)   # {edge: {"r"|"f": (min, max)}}

    def at(self, edge: str) -> tuple[str, float, float]:
        """(transition, min, max) of the clock edge at this pin: the transition it arrives as (the later one
        where both do)."""
        ts = self.arr.get(edge, {})
        if not ts:
            raise CompareError(f"{self.pin}: no arrival of the clock's {EDGE_WORDS[edge]} edge")
        t = max(ts, key=lambda k: ts[k][1])
        return t, ts[t][0], ts[t][1]


@dataclass
class NetCap:
    net: str
    wire_pf: float                       # the larger of report_net's range (min/max parasitics)
    pin_pf: tuple[float, float]          # report_net's range (min..max over the loads' rise/fall capacitance)
    loads: int


@dataclass
class Stage:
    inp: PinArr
    out: PinArr
    net: NetCap


@dataclass
class Branch:
    name: str
    stages: list[Stage]
    sinks: list[PinArr]

    @property
    def cells(self) -> str:
        cs = [s.inp.cell for s in self.stages]
        return cs[0] if len(cs) == 1 else (f"2x {cs[0]}" if len(set(cs)) == 1 else "+".join(cs))


@dataclass
class Tree:
    clock: str
    edge_time: dict[str, float]          # {"^": ns, "v": ns} of the gated clock's waveform
    source: PinArr
    net: NetCap | None
    branches: list[Branch] = field(default_factory=list)
    other: list[str] = field(default_factory=list)       # the gate net's non-leaf loads (u_gmux5 of g0, g1)

    def lat(self, p: PinArr, edge: str) -> tuple[float, float]:
        _, lo, hi = p.at(edge)
        return lo - self.edge_time[edge], hi - self.edge_time[edge]


_ARR_RE = re.compile(r"^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)\s*$")


def _num(s: str) -> float | None:
    return None if s.startswith("-") and set(s) == {"-"} else float(s)


def _net_cap(name: str, body: str) -> NetCap:
    """report_net's wire and pin capacitance (pF; a range `lo-hi` where rise and fall, or min and max, differ)."""
    num = r"(\d[\d.]*(?:[eE][+-]?\d+)?)"
    w = re.search(rf"Wire capacitance:\s*{num}(?:-{num})?", body)
    p = re.search(rf"Pin capacitance:\s*{num}(?:-{num})?", body)
    n = re.search(r"Number of loads:\s*(\d+)", body)
    if not (w and p and n):
        raise CompareError(f"report_net of {name}: no wire/pin capacitance or load count")
    lo = float(p.group(1))
    return NetCap(name, float(w.group(2) or w.group(1)), (lo, float(p.group(2)) if p.group(2) else lo),
                  int(n.group(1)))


def _arrivals(clock: str, lines: list[str]) -> dict[str, dict[str, tuple[float, float]]]:
    """report_arrival_wrt_clks lines `(g0 ^) r 0.12:0.12 f ---:---` of one clock: {edge: {transition: (min, max)}}."""
    out: dict[str, dict[str, tuple[float, float]]] = {}
    for ln in lines:
        m = _ARR_RE.match(ln.strip())
        if not m or m.group(1) != clock:
            continue
        for t, a, b in (("r", m.group(3), m.group(4)), ("f", m.group(5), m.group(6))):
            lo, hi = _num(a), _num(b)
            if lo is not None and hi is not None:
                out.setdefault(m.group(2), {})[t] = (lo, hi)
    return out


def parse_breakdown(text: str) -> dict[str, Tree]:
    """The MESTICK_BREAKDOWN section of the OpenSTA log (BREAKDOWN_TCL): one Tree per gated clock."""
    if "MESTICK_BREAKDOWN_BEGIN" not in text or "MESTICK_BREAKDOWN_END" not in text:
        raise CompareError("no MESTICK_BREAKDOWN section in the OpenSTA log")
    body = text.split("MESTICK_BREAKDOWN_BEGIN", 1)[1].split("MESTICK_BREAKDOWN_END", 1)[0]
    records: list[tuple[list[str], list[str]]] = []
    for ln in body.splitlines():
        if ln.startswith("MESTICK_"):
            records.append((ln.split(), []))
        elif records:
            records[-1][1].append(ln)
    trees: dict[str, Tree] = {}
    times: dict[str, dict[str, float]] = {}
    tree: Tree | None = None
    branch: Branch | None = None
    ins: PinArr | None = None
    outp: PinArr | None = None
    for f, lines in records:
        what = f[0]
        if what == "MESTICK_CLOCK":
            times[f[1]] = {"^": float(f[2]), "v": float(f[3])}
        elif what == "MESTICK_PIN":
            kind, g, pin, cell, port, sr, sf = f[1:8]
            p = PinArr(kind, pin, cell, port, {"r": float(sr), "f": float(sf)}, _arrivals(g, lines))
            if kind == "source":
                tree = trees[g] = Tree(g, times[g], p, None)
                branch = None
            elif kind == "leaf_in":
                ins = p
            elif kind == "leaf_out":
                outp = p
            elif kind == "sink" and branch is not None:
                branch.sinks.append(p)
            else:
                raise CompareError(f"breakdown: pin record {' '.join(f[:4])} out of place")
        elif what == "MESTICK_NET":
            cap = _net_cap(f[2], "\n".join(lines))
            if tree is None or tree.clock != f[1]:
                raise CompareError(f"breakdown: net {f[2]} before its clock's source pin")
            if branch is None:
                tree.net = cap
            elif ins is not None and outp is not None:
                branch.stages.append(Stage(ins, outp, cap))
                ins = outp = None
            else:
                raise CompareError(f"breakdown: net {f[2]} outside a leaf stage")
        elif what == "MESTICK_BRANCH":
            branch = Branch(f[2], [], [])
            trees[f[1]].branches.append(branch)
        elif what == "MESTICK_OTHER":
            trees[f[1]].other.append(f[2])
    for g, tr in trees.items():
        if not tr.branches:
            raise CompareError(f"breakdown: {g} has no leaf branch")
        for b in tr.branches:
            if not b.stages or not b.sinks:
                raise CompareError(f"breakdown: {g} branch {b.name}: {len(b.stages)} stages, {len(b.sinks)} sinks")
    return trees


class LibertyTables:
    """Pin capacitance and NLDM delay tables of the cells a breakdown needs, read from the Liberty files the
    block was timed with (a regex reader: `cell (X)`, `pin (P)`, `timing ()`, inline index_1/index_2/values)."""

    def __init__(self, paths: list[Path]):
        self.cells: dict[str, str] = {}
        self._pins: dict[tuple[str, str], str] = {}
        self._tables: dict[tuple[str, str, str, str], tuple] = {}
        for p in paths:
            for piece in re.split(r"\n\s*cell\s*\(", Path(p).read_text())[1:]:
                m = re.match(r'\s*"?([\w$]+)"?\s*\)', piece)
                if m:
                    self.cells.setdefault(m.group(1), piece)

    @staticmethod
    def _group(text: str, head: str) -> list[str]:
        """The bodies of every `head { ... }` group in text (head a regex up to the opening brace)."""
        out = []
        for m in re.finditer(head + r"\s*\{", text):
            depth, i = 1, m.end()
            while depth and i < len(text):
                depth += {"{": 1, "}": -1}.get(text[i], 0)
                i += 1
            out.append(text[m.end():i - 1])
        return out

    def _pin(self, cell: str, port: str) -> str:
        if (cell, port) not in self._pins:
            self._pins[cell, port] = self._find_pin(cell, port)
        return self._pins[cell, port]

    def _find_pin(self, cell: str, port: str) -> str:
        if cell not in self.cells:
            raise CompareError(f"no cell {cell} in the Liberty the block was timed with")
        body = self._group(self.cells[cell], rf'\bpin\s*\(\s*"?{re.escape(port)}"?\s*\)')
        if not body:
            raise CompareError(f"{cell}: no pin {port} in its Liberty")
        return body[0]

    def pin_cap(self, cell: str, port: str, trans: str) -> float:
        """The pin's capacitance (pF) seen by a rising ('r') or falling ('f') transition."""
        pin = re.sub(r"\b(timing|internal_power)\s*\(.*", "", self._pin(cell, port), flags=re.S)
        m = re.search(rf"\b{'rise' if trans == 'r' else 'fall'}_capacitance\s*:\s*([\d.eE+-]+)", pin) \
            or re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", pin)
        if not m:
            raise CompareError(f"{cell}/{port}: no capacitance in its Liberty")
        return float(m.group(1))

    def table(self, cell: str, out: str, related: str, key: str):
        k = (cell, out, related, key)
        if k not in self._tables:
            self._tables[k] = self._find_table(*k)
        return self._tables[k]

    def _find_table(self, cell: str, out: str, related: str, key: str):
        for t in self._group(self._pin(cell, out), r"\btiming\s*\(\s*\)"):
            if re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', t):
                g = self._group(t, rf"\b{key}\s*\([^)]*\)")
                if g:
                    def nums(name):
                        m = re.search(rf"\b{name}\s*\((.*?)\)\s*;", g[0], re.S)
                        return [[float(x) for x in re.findall(r"[-\d.eE+]+", row)]
                                for row in re.findall(r'"([^"]*)"', m.group(1))]
                    return nums("index_1")[0], nums("index_2")[0], nums("values")
        raise CompareError(f"{cell}: no {key} table {related} -> {out} in its Liberty")

    def delay(self, cell: str, inp: str, out: str, out_trans: str, slew: float, load: float) -> float:
        """NLDM cell delay (ns) at an input slew (ns) and a load (pF), bilinear as OpenSTA (extrapolated
        beyond the table's edge from its last two points)."""
        x, y, v = self.table(cell, out, inp, "cell_rise" if out_trans == "r" else "cell_fall")
        return _bilinear(x, y, v, slew, load)


def _bilinear(x: list[float], y: list[float], v: list[list[float]], a: float, b: float) -> float:
    def seg(xs, q):
        if len(xs) == 1:
            return 0, 0.0
        i = max(0, min(len(xs) - 2, bisect.bisect_right(xs, q) - 1))
        return i, (q - xs[i]) / (xs[i + 1] - xs[i])
    i, fx = seg(x, a)
    j, fy = seg(y, b)
    if len(x) == 1:
        return v[0][j] + fy * (v[0][j + 1] - v[0][j])
    return (v[i][j] * (1 - fx) * (1 - fy) + v[i + 1][j] * fx * (1 - fy)
            + v[i][j + 1] * (1 - fx) * fy + v[i + 1][j + 1] * fx * fy)


@dataclass
class BranchFig:
    """One leaf branch at one clock edge (ns, pF), each figure as (min analysis, max analysis): the latency
    (arrival less the clock edge's time) at the leaf driver's input, its delay to the leaf net (both stages
    for an inverter pair), the leaf wire's delay (to the earliest sink in the min analysis, the latest in the
    max), and the sinks' latency."""
    name: str
    cells: str
    sinks: int
    pin_pf: float            # the sinks' Liberty capacitance for the transition they see
    wire_pf: float           # the leaf net's wire capacitance (SPEF)
    slew_in: float           # max-analysis slew at the leaf driver's input (ns, the library's thresholds)
    slew_out: float
    t_in: tuple[float, float]
    cell: tuple[float, float]
    wire: tuple[float, float]
    sink: tuple[float, float]
    model: float             # the Liberty tables' delay of the chain at its measured slews and loads
    model_alt: float | None = None    # the same with the last stage at the other block's load (its wire and sinks)
    model_pins: float | None = None   # ... at this block's leaf wire and the other block's sink capacitance


def _stage_load(lib: LibertyTables, st: Stage, loads: list[PinArr], trans: str) -> float:
    return st.net.wire_pf + sum(lib.pin_cap(p.cell, p.port, trans) for p in loads)


def _chain_model(b: Branch, edge: str, lib: LibertyTables, last_load: float | None = None) -> float:
    """The chain's delay from the Liberty tables at each stage's measured input slew and its load (the last
    stage at last_load when given)."""
    d = 0.0
    for k, st in enumerate(b.stages):
        ti, to = st.inp.at(edge)[0], st.out.at(edge)[0]
        last = k + 1 == len(b.stages)
        load = last_load if (last and last_load is not None) else \
            _stage_load(lib, st, b.sinks if last else [b.stages[k + 1].inp], to)
        d += lib.delay(st.inp.cell, st.inp.port, st.out.port, to, st.inp.slew[ti], load)
    return d


def branch_figures(tree: Tree, edge: str, lib: LibertyTables, alt: tuple[Tree, LibertyTables] | None = None
                   ) -> list[BranchFig]:
    out = []
    others = {x.name: x for x in alt[0].branches} if alt else {}
    for b in tree.branches:
        first, last = b.stages[0], b.stages[-1]
        t_in = tree.lat(first.inp, edge)
        t_out = tree.lat(last.out, edge)
        sink = (min(tree.lat(s, edge)[0] for s in b.sinks), max(tree.lat(s, edge)[1] for s in b.sinks))
        trans = last.out.at(edge)[0]
        model_alt = model_pins = None
        ob = others.get(b.name)
        if ob is not None:
            ol, ot = ob.stages[-1], ob.stages[-1].out.at(edge)[0]
            model_alt = _chain_model(b, edge, lib, _stage_load(alt[1], ol, ob.sinks, ot))
            model_pins = _chain_model(b, edge, lib, last.net.wire_pf + sum(alt[1].pin_cap(p.cell, p.port, ot)
                                                                           for p in ob.sinks))
        out.append(BranchFig(
            b.name, b.cells, len(b.sinks), sum(lib.pin_cap(p.cell, p.port, p.at(edge)[0]) for p in b.sinks),
            last.net.wire_pf, first.inp.slew[first.inp.at(edge)[0]], last.out.slew[trans], t_in,
            (t_out[0] - t_in[0], t_out[1] - t_in[1]), (sink[0] - t_out[0], sink[1] - t_out[1]), sink,
            _chain_model(b, edge, lib), model_alt, model_pins))
    return out


@dataclass
class EdgeSummary:
    """One gated clock at one edge: skew = latest sink - earliest sink, split exactly into the late and the
    early branch's difference at the leaf input (the gate's net), in the leaf driver, and in the leaf wire."""
    clock: str
    edge: str
    skew: float
    late: str
    early: str
    d_in: float
    d_cell: float
    d_wire: float
    cell_spread: float        # max - min leaf delay over the branches (measured)
    model_spread: float       # the same from the Liberty tables at the branches' own loads
    model_alt_spread: float | None   # ... with each branch at the other block's load
    model_pins_spread: float | None  # ... at its own leaf wire and the other block's sink capacitance
    gate_slew: float          # slew at the gate's output (ns, the library's own thresholds)
    pin_pf: float             # mean sink capacitance per branch (Liberty)
    wire_pf: float            # mean leaf-net wire capacitance per branch
    branches: list[BranchFig] = field(default_factory=list)


def summarize(tree: Tree, edge: str, lib: LibertyTables, alt: tuple[Tree, LibertyTables] | None = None) -> EdgeSummary:
    bf = branch_figures(tree, edge, lib, alt)
    late = max(bf, key=lambda f: f.sink[1])
    early = min(bf, key=lambda f: f.sink[0])
    def spread(xs):
        xs = [x for x in xs if x is not None]
        return (max(xs) - min(xs)) if len(xs) == len(bf) else None
    return EdgeSummary(
        tree.clock, edge, late.sink[1] - early.sink[0], late.name, early.name,
        late.t_in[1] - early.t_in[0], late.cell[1] - early.cell[0], late.wire[1] - early.wire[0],
        max(f.cell[1] for f in bf) - min(f.cell[1] for f in bf),
        spread([f.model for f in bf]), spread([f.model_alt for f in bf]), spread([f.model_pins for f in bf]),
        tree.source.slew[tree.source.at(edge)[0]],
        sum(f.pin_pf for f in bf) / len(bf), sum(f.wire_pf for f in bf) / len(bf), bf)


def worst_edge(tree: Tree, lib: LibertyTables, alt=None) -> EdgeSummary:
    """The edge whose skew is the clock's (report_clock_latency's largest)."""
    return max((summarize(tree, e, lib, alt) for e in EDGES), key=lambda s: s.skew)


def latency_skews(text: str) -> dict[str, dict[str, tuple[float, float, float]]]:
    """report_clock_latency's (MESTICK_LATENCY section) per clock and edge pair: (source latency min, max, skew)."""
    lat = text.split("MESTICK_LATENCY_BEGIN")[1].split("MESTICK_LATENCY_END")[0]
    out: dict[str, dict[str, tuple[float, float, float]]] = {}
    for name, body in re.findall(r"^Clock (\S+)\n(.*?)(?=^Clock |\Z)", lat, re.S | re.M):
        for edge, sect in re.findall(r"^(rise|fall) -> \1\n(.*?)(?=^(?:rise|fall) -> |\Z)", body, re.S | re.M):
            src = re.search(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+source latency", sect, re.M)
            sk = re.search(r"^\s*(-?\d+\.\d+)\s+skew\s*$", sect, re.M)
            if sk:
                a, b = (float(src.group(1)), float(src.group(2))) if src else (0.0, 0.0)
                out.setdefault(name, {})[edge] = (a, b, float(sk.group(1)))
    return out


def check_breakdown(trees: dict[str, Tree], lat: dict[str, dict[str, tuple[float, float, float]]], tol: float = 2e-4
                    ) -> list[str]:
    """The breakdown must time the same sinks as report_clock_latency: its skew (latest sink - earliest, over the
    leaf branches) plus the spread of the source latency (which report_clock_latency adds once more: its network
    latency of a generated clock already holds the arrival at the clock's source pin) is that report's skew.
    Returns the disagreements (none when it holds)."""
    bad = []
    for g, tr in trees.items():
        for e in EDGES:
            w = EDGE_WORDS[e]
            if w not in lat.get(g, {}):
                bad.append(f"{g} {w}: no skew in report_clock_latency")
                continue
            lo, hi, sk = lat[g][w]
            sinks = [s for b in tr.branches for s in b.sinks]
            mine = max(tr.lat(s, e)[1] for s in sinks) - min(tr.lat(s, e)[0] for s in sinks)
            if abs(mine + (hi - lo) - sk) > tol:
                bad.append(f"{g} {w}: sinks' spread {mine:.4f} + source {hi - lo:.4f} vs report_clock_latency {sk:.4f}")
    return bad


@dataclass
class Figures:
    name: str
    cell_area: float = 0.0
    cells: int = 0
    core_area: float = 0.0
    wirelength: float | None = None
    clock: dict[str, str] = field(default_factory=dict)
    power_mw: dict[str, float] = field(default_factory=dict)
    drc: str = "-"
    lvs: str = "-"
    trees: dict[str, Tree] = field(default_factory=dict)     # where each gated clock's skew comes from
    libs: list[Path] = field(default_factory=list)
    work: Path | None = None


def measure(name: str, work: Path, libs: list[Path], gated: dict[str, str]) -> Figures:
    res = block.results_dir(work)
    for f in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (res / f).exists():
            raise CompareError(f"{name}: no {res / f} (route the block first)")
    gen = "\n".join(f"create_generated_clock -name {n} -source [get_ports clk_a] -master_clock clk_a "
                    f"-divide_by 1 -add [get_pins {p}]" for n, p in gated.items())
    out = work / "compare_sta.log"
    tcl = out.with_suffix(".tcl")
    tcl.write_text(STA_TCL.format(odb=res / "6_final.odb", sdc=res / "6_final.sdc", spef=res / "6_final.spef",
                                  libs="\n".join(f"read_liberty {p}" for p in libs), generated=gen,
                                  breakdown=breakdown_tcl(gated), activity=POWER_ACTIVITY))
    rc = block._run(["openroad", "-no_init", "-exit", tcl], out, out.parent, label=f"sta {name}")
    text = out.read_text(errors="replace")
    if rc != 0 or "MESTICK_POWER_END" not in text:
        raise CompareError(f"{name}: OpenSTA run failed (rc={rc}); see {out}")
    fg = Figures(name)
    w, h = map(float, re.search(r"MESTICK_CORE (\S+) (\S+)", text).groups())
    fg.core_area = w * h
    a, n = re.search(r"MESTICK_CELLAREA (\S+) (\d+)", text).groups()
    fg.cell_area, fg.cells = float(a), int(n)
    fg.clock = block.parse_clock_report(text)
    fg.trees, fg.libs, fg.work = parse_breakdown(text), list(libs), work
    bad = check_breakdown(fg.trees, latency_skews(text))
    if bad:
        raise CompareError(f"{name}: the skew breakdown does not time report_clock_latency's sinks ({out}): "
                           + "; ".join(bad))
    pw = text.split("MESTICK_POWER_BEGIN")[1].split("MESTICK_POWER_END")[0]
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", pw, re.M)
    if not m:
        raise CompareError(f"{name}: no Total line in report_power ({out})")
    fg.power_mw = {k: float(v) * 1e3 for k, v in zip(("internal", "switching", "leakage", "total"), m.groups())}
    for group in ("Clock", "Sequential"):
        g = re.search(rf"^{group}\s+\S+\s+\S+\s+\S+\s+(\S+)", pw, re.M)
        fg.power_mw[group.lower()] = float(g.group(1)) * 1e3 if g else float("nan")
    route = work / "logs" / "ihp-sg13g2" / block.DESIGN / "base" / "5_2_route.log"
    if route.exists():
        wl = re.findall(r"Total wire length = ([\d.]+) um", route.read_text(errors="replace"))
        fg.wirelength = float(wl[-1]) if wl else None
    rj = work / "result.json"
    if rj.exists():
        import json
        r = json.loads(rj.read_text())
        fg.drc = str(r.get("drc_errors"))
        fg.lvs = {True: "match", False: "MISMATCH"}.get(r.get("lvs_match"), "-")
    elif (work / "drc_result.json").exists():    # the kit block (--kit-drc)
        import json
        r = json.loads((work / "drc_result.json").read_text())
        fg.drc = str(r.get("drc_errors"))
        fg.lvs = {True: "match", False: "MISMATCH"}.get(r.get("lvs_match"), "not run")
    return fg


def clock_pin_power(libs: list[Path]) -> tuple[int, int]:
    """(cells with internal_power on a latch-enable / clock-gate clock pin, cells with such a pin)."""
    have = total = 0
    for lib in libs:
        text = lib.read_text()
        for cell in re.split(r"\n\s*cell\s*\(", text)[1:]:
            pins = re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bpin\s*\(|\Z)", cell, re.S)
            clk = [body for name, body in pins if name in ("G", "GN", "GATE", "GATE_N", "CLK")]
            if clk:
                total += 1
                have += any("internal_power" in b for b in clk)
    return have, total


def _cpu_minutes() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60



# the gated clocks whose gate is the same kind of cell in all three blocks (ICGP/ICGPT or the kit's lgcp/slgcp,
# and the mux of g0/g1): the skew comparison's explanation is over these (g3 is ICGN_1 in ours and a latch +
# nand2b in the kit's, g4 a discrete latch + NAND in all three; both are in the tables)
SKEW_CLOCKS = ("g0", "g1", "g2", "g5")


def _edge_summaries(fig: Figures, ref: Figures | None) -> dict[str, EdgeSummary]:
    lib = LibertyTables(fig.libs)
    alt = None if ref is None or ref is fig else (ref, LibertyTables(ref.libs))
    out = {}
    for g, tr in fig.trees.items():
        a = (alt[0].trees[g], alt[1]) if alt and g in alt[0].trees else None
        out[g] = worst_edge(tr, lib, a)
    return out


def _ns(x: float | None) -> str:
    return "-" if x is None else f"{x:.4f}"


def _ff(x: float) -> str:
    return f"{1e3 * x:.1f}"


def branch_rows(fig: Figures, clock: str) -> list[str]:
    """One gated clock's leaf branches in one block, both edges (a markdown table's rows)."""
    lib = LibertyTables(fig.libs)
    tr = fig.trees[clock]
    rise, fall = branch_figures(tr, "^", lib), branch_figures(tr, "v", lib)
    rows = []
    for r, f in zip(rise, fall):
        rows.append(f"| {fig.name} | {clock} | {r.name} | {r.cells} | {r.sinks} | {_ff(r.pin_pf)} / {_ff(f.pin_pf)} | "
                    f"{_ff(r.wire_pf)} | {r.t_in[1]:.4f} / {f.t_in[1]:.4f} | {r.cell[1]:.4f} / {f.cell[1]:.4f} | "
                    f"{r.wire[1]:.4f} / {f.wire[1]:.4f} | {r.sink[0]:.4f}..{r.sink[1]:.4f} | "
                    f"{f.sink[0]:.4f}..{f.sink[1]:.4f} |")
    return rows


BRANCH_HEAD = ["| block | gated clock | leaf branch | leaf driver | sinks | sink pin cap rise / fall (fF) | leaf wire cap (fF) "
               "| at leaf input rise / fall (ns) | leaf driver delay rise / fall (ns) | leaf wire delay rise / fall (ns) "
               "| sinks, rise edge (ns) | sinks, fall edge (ns) |", "|---|---|---|---|" + "---:|" * 8]
SUMMARY_HEAD = ["| gated clock | block | edge | skew (ns) | late / early branch | from leaf input (ns) | from leaf driver (ns) "
                "| from leaf wire (ns) | leaf-driver spread (ns) | Liberty: at own load | with the kit's latch-enable cap "
                "| at the kit's load | sink pin cap / branch (fF) | leaf wire cap / branch (fF) | gate output slew (ns) |",
                "|---|---|---|---:|---|" + "---:|" * 10]


def _cells_of(fig: Figures, clock: str, branch: str) -> str:
    return next(b.cells for b in fig.trees[clock].branches if b.name == branch)


def breakdown_detail(fig: Figures, ref: Figures | None) -> str:
    """Every gated clock of one block: the summary row and every leaf branch (written beside the routed block)."""
    es = _edge_summaries(fig, ref)
    L = [f"# {fig.name}: where each gated clock's skew comes from", "",
         "Written by `python -m mestick.compare` from its OpenSTA run (typical Liberty, routed SPEF); "
         "columns as in reports/block_compare.md's section \"Where the skew comes from\".", ""] + SUMMARY_HEAD
    L += [_summary_row(fig, s) for s in es.values()]
    L += [""] + BRANCH_HEAD
    for g in fig.trees:
        L += branch_rows(fig, g)
    return "\n".join(L) + "\n"


def _summary_row(fig: Figures, s: EdgeSummary) -> str:
    late, early = _cells_of(fig, s.clock, s.late), _cells_of(fig, s.clock, s.early)
    return (f"| {s.clock} | {fig.name} | {EDGE_WORDS[s.edge]} | {s.skew:.4f} | {s.late} ({late}) / {s.early} ({early}) | "
            f"{s.d_in:.4f} | {s.d_cell:.4f} | {s.d_wire:.4f} | {s.cell_spread:.4f} | {_ns(s.model_spread)} | "
            f"{_ns(s.model_pins_spread)} | {_ns(s.model_alt_spread)} | {_ff(s.pin_pf)} | {_ff(s.wire_pf)} | "
            f"{s.gate_slew:.4f} |")


RAMP_10_90_PER_20_80 = 4 / 3       # a ramp's 10-90 % time over its 20-80 % time (0.8 / 0.6)


def skew_words(fig: Figures, kit: Figures, ours: dict[str, EdgeSummary], theirs: dict[str, EdgeSummary]) -> list[str]:
    """What makes the difference between one of our blocks and the kit's, from the numbers (means over SKEW_CLOCKS)."""
    import copy
    gs = [g for g in SKEW_CLOCKS if g in ours and g in theirs]
    if not gs:
        return []

    def mean(d, attr):
        xs = [getattr(d[g], attr) for g in gs]
        return None if any(x is None for x in xs) else sum(xs) / len(xs)
    so, sk = mean(ours, "skew"), mean(theirs, "skew")
    parts = {k: mean(ours, a) - mean(theirs, a) for k, a in
             (("the leaf drivers' delay", "d_cell"), ("the leaf inputs (the gate's net)", "d_in"),
              ("the leaf wires", "d_wire"))}
    mo, mp, ma, mk = (mean(ours, "model_spread"), mean(ours, "model_pins_spread"), mean(ours, "model_alt_spread"),
                      mean(theirs, "model_spread"))
    lib_o, lib_k = LibertyTables(fig.libs), LibertyTables(kit.libs)
    # the kit's cells at our loads, and ours with the kit gate's output slew (as 10-90 %) at the leaf inputs
    mko = sum(summarize(kit.trees[g], theirs[g].edge, lib_k, (fig.trees[g], lib_o)).model_alt_spread
              for g in gs) / len(gs)
    mos = 0.0
    for g in gs:
        e, tr = ours[g].edge, copy.deepcopy(fig.trees[g])
        src = kit.trees[g].source
        slew = src.slew[src.at(e)[0]] * RAMP_10_90_PER_20_80
        for b in tr.branches:
            b.stages[0].inp.slew[b.stages[0].inp.at(e)[0]] = slew
        mos += summarize(tr, e, lib_o).model_spread / len(gs)
    def rise_pins(f, lib):
        bf = [x for g in gs for x in branch_figures(f.trees[g], "^", lib)]
        return sum(x.pin_pf for x in bf) / len(bf)
    lates = [_cells_of(fig, g, ours[g].late) for g in gs]
    earlies = [_cells_of(fig, g, ours[g].early) for g in gs]
    klates = [_cells_of(kit, g, theirs[g].late) for g in gs]
    kearlies = [_cells_of(kit, g, theirs[g].early) for g in gs]

    def most(xs):
        best = max(sorted(set(xs)), key=xs.count)
        return f"{best} ({xs.count(best)} of {len(xs)})"
    big = max(parts, key=lambda k: abs(parts[k]))
    L = [f"- {fig.name} against {kit.name}, means over {', '.join(gs)} (each at its larger-skew edge): skew "
         f"{so:.4f} ns against {sk:.4f} ns, {so - sk:+.4f} ns; of that, " + ", ".join(
             f"{v:+.4f} ns in {k}" for k, v in parts.items()) + " (the three add up to the difference). "
         f"Most of it is in {big}. Latest branch {most(lates)}, earliest {most(earlies)}; the kit's latest "
         f"{most(klates)}, earliest {most(kearlies)}. Latch-enable capacitance per branch (8 sinks, Liberty, "
         f"rising) {_ff(rise_pins(fig, lib_o))} fF against the kit's {_ff(rise_pins(kit, lib_k))} fF; leaf wire "
         f"{_ff(mean(ours, 'wire_pf'))} fF against {_ff(mean(theirs, 'wire_pf'))} fF."]
    if None not in (mo, mp, ma, mk):
        cells_eq, pin, wire = ma - mk, mo - mp, mp - ma
        gate_net = parts["the leaf inputs (the gate's net)"]
        L.append(
            f"  The leaf drivers' delay spread from the Liberty tables at each branch's measured input slew: ours "
            f"{mo:.4f} ns at our loads, {mp:.4f} ns with the kit's latch-enable capacitance on our wires, {ma:.4f} ns "
            f"at the kit's whole load (its wire and latches); the kit's cells {mk:.4f} ns at their loads and "
            f"{mko:.4f} ns at ours. So of our {mo - mk:+.4f} ns more spread, {pin:+.4f} ns is our latches' enable "
            f"capacitance, {wire:+.4f} ns our leaf wires' capacitance and {cells_eq:+.4f} ns the leaf cells "
            f"themselves at equal load (the kit's load; at ours the cells make {mo - mko:+.4f} ns). The gate (ICG) is "
            f"common to all five branches: it adds {gate_net:+.4f} ns through "
            f"its net and acts only through its output slew, and with the kit gate's slew (x{RAMP_10_90_PER_20_80:.2f}, "
            f"20-80 to 10-90 % of a ramp) at our leaf inputs our spread would be {mos:.4f} ns "
            f"({'not less' if mos >= mo - 0.0005 else 'less'}).")
        cell_part = pin + cells_eq
        if so - sk < 0.0005:
            L.append(f"  Verdict: no larger skew than the kit's to explain ({so - sk:+.4f} ns).")
        else:
            where = "in the cells" if cell_part >= 0.5 * (so - sk) else "not mainly in the cells"
            L.append(f"  Verdict: the difference is {where} ({cell_part:+.4f} of {so - sk:+.4f} ns from the leaf "
                     f"cells' delay spread at equal load and the latch-enable capacitance they drive).")
    return L


def skew_section(figs: list[Figures]) -> list[str]:
    kit = figs[-1]
    es = {f.name: _edge_summaries(f, kit) for f in figs}
    L = ["", "## Where the skew comes from", "",
         "Measured in the same OpenSTA run as the table above (typical Liberty, routed SPEF). Each gated clock fans out "
         "from its gate to five leaf branches, drawn in turn from CKBUF_1, CKBUF_2, CKBUF_4 and two CKINV_1 in "
         "series (the kit's buf_1, buf_2, buf_4, inv_1), each driving 8 latch enables. Per branch: the latency (arrival less "
         "the clock edge's time) at the leaf driver's input, the driver's delay (both inverters of a pair), the leaf "
         "wire's delay and the sinks' latency; skew = the latest sink less the earliest, split exactly into the "
         "late and the early branch's difference at the leaf input (the gate's net: the gate itself is common to "
         "all branches), in the leaf driver and in the leaf wire. The leaf-driver spread (max - min over the five) "
         "is also recomputed from each library's NLDM tables at each branch's measured input slew: at its own load, "
         "with the kit's latch-enable capacitance in place of ours, and at the kit's whole load (wire and "
         "latches), which separates the cells' own drive spread from the load they drive. Slews are each "
         "library's own thresholds (ours 10-90 %, the kit's 20-80 %). report_clock_latency (the skew rows above) "
         "adds the gate output's arrival once more as source latency (its network latency of a generated clock "
         "already holds it), so its insertion-delay rows exceed the sinks' latency here by that arrival and its "
         "skew by that arrival's min/max spread (about 0.001 ns); the run checks both agree to 0.0002 ns.", ""]
    L += SUMMARY_HEAD
    for g in block.GATED_CLOCKS:
        for f in figs:
            if g in es[f.name]:
                L.append(_summary_row(f, es[f.name][g]))
    L += ["", "g0's branches in each block (rise / fall edge; the other clocks' in "
          "`build/<t>/block/skew_breakdown.md`, `build/kit/block/skew_breakdown.md`):", ""] + BRANCH_HEAD
    for f in figs:
        if "g0" in f.trees:
            L += branch_rows(f, "g0")
    L += [""]
    for f in figs[:-1]:
        L += skew_words(f, kit, es[f.name], es[kit.name])
    return L


def report(figs: list[Figures], kit_minutes: dict[str, tuple[float, float]], pin_power: dict[str, tuple[int, int]]) -> str:
    cols = [f.name for f in figs]
    L = ["# clock_bank three ways: 8-track, 7-track and the kit's cells", "",
         "Written by `make compare` (`python -m mestick.compare`) from the routed blocks of `make block` on each "
         "template and of the kit-cell version on the kit's own ihp-sg13g2 ORFS platform (unmodified). Same design "
         "(block/clock_bank.v), die 147.84 um square, core box 100.8 um square (core area below: the rows the "
         "floorplan fits in it, 2.94, 3.36 or 3.78 um high), SDC and flow settings; OpenSTA on the "
         "routed SPEF with each library's typical Liberty.", "",
         "| quantity | " + " | ".join(cols) + " |", "|---|" + "---:|" * len(cols)]

    def row(label, vals):
        L.append(f"| {label} | " + " | ".join(vals) + " |")
    row("instances (no filler)", [str(f.cells) for f in figs])
    row("cell area (um^2)", [f"{f.cell_area:.0f}" for f in figs])
    row("cell area vs kit", [f"{f.cell_area / figs[-1].cell_area:.2f}" for f in figs])
    row("core area (um^2)", [f"{f.core_area:.0f}" for f in figs])
    row("utilization (%)", [f"{100 * f.cell_area / f.core_area:.1f}" for f in figs])
    row("wirelength (um)", [f"{f.wirelength:.0f}" if f.wirelength else "-" for f in figs])
    for g in block.GATED_CLOCKS:
        row(f"{g} insertion delay (ns)", [f.clock.get(f"{g} insertion delay (ns)", "-") for f in figs])
        row(f"{g} skew (ns)", [f.clock.get(f"{g} skew (ns)", "-") for f in figs])
    for k in ("clock", "sequential", "internal", "switching", "leakage", "total"):
        row(f"power {k} (mW)", [f"{f.power_mw[k]:.4f}" if k != "leakage" else f"{f.power_mw[k]:.6f}" for f in figs])
    row("power total vs kit", [f"{f.power_mw['total'] / figs[-1].power_mw['total']:.2f}" for f in figs])
    row("kit DRC errors (merged GDS)", [f.drc for f in figs])
    row("kit LVS", [f.lvs for f in figs])
    L += ["", f"Power activity: {POWER_WORDS}. OpenSTA's groups: clock = the clock-network cells (buffers, "
          "inverters, gates, mux), sequential = the latches.", "",
          "Insertion delay: min..max over the gated clock's sinks (rise and fall), from clk_a; skew: the largest "
          "of report_clock_latency's. g0..g3 are the clock-gate cells, g4 the discrete latch+NAND gate, g5 the "
          "mux of g0/g1.", "",
          "Clock-pin internal power (energy drawn when a latch enable or a gate's CLK toggles without the output "
          "switching) is in the Liberty of " + ", ".join(
              f"{k}: {h} of {n} cells with a latch-enable or clock pin" for k, (h, n) in pin_power.items()) + "."
          + ("" if all(h == n for h, n in pin_power.values()) else
             " Where it is missing, report_power counts only output-switching energy for those cells, so the "
             "sequential (and clock-gate) power of that column is low by an unknown amount: compare totals with care.")
          + " " + PIN_POWER_WORDS, "",
          "Substitutions:", ""]
    for c, (s, why) in block.SUBSTITUTES.items():
        L.append(f"- sg13g2_7t does not offer {c}: {s} instead ({why}).")
    L += [f"- kit: {n}" for n in KIT_NOTES]
    L.append("- the timing and power come from two characterizations: ours (our ngspice characterizer on the "
             "extracted cells) and the kit's own Liberty; the figures compare libraries as shipped.")
    if kit_minutes:
        L += ["", "This run (`make compare`, shared machine): " + "; ".join(
            f"{k} {w:.1f} min wall, {c:.1f} CPU min" for k, (w, c) in kit_minutes.items()) + "."]
    if all(f.trees for f in figs):
        L += skew_section(figs)
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    from . import platform, template
    ap = argparse.ArgumentParser(prog="mestick.compare")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--no-kit-flow", action="store_true", help="measure the kit block already routed")
    ap.add_argument("--kit-only", action="store_true", help="route and measure the kit block only, no report")
    ap.add_argument("--kit-drc", action="store_true", help="also the kit's DRC and LVS of the kit block's merged GDS")
    a = ap.parse_args(argv)
    jobs = a.jobs or os.cpu_count() or 1
    try:
        import time
        kit_minutes: dict[str, tuple[float, float]] = {}
        if not a.no_kit_flow:
            c0 = _cpu_minutes()
            kit_minutes["kit-cell flow"] = (kit_flow(jobs), _cpu_minutes() - c0)
        if a.kit_drc:
            import json
            t0, c0 = time.time(), _cpu_minutes()
            n, rules = block.drc(block.results_dir(KIT_WORK) / "6_final.gds", KIT_WORK / "drc", jobs)
            (KIT_WORK / "drc_result.json").write_text(json.dumps({"drc_errors": n, "drc_rules": rules}))
            print(f"kit block DRC: {n} errors " + ", ".join(f"{k}:{v}" for k, v in sorted(rules.items())))
            ok = block.lvs(block.results_dir(KIT_WORK) / "6_final.gds", kit_cdl(KIT_WORK / "clock_bank_kit.cdl"),
                           KIT_WORK / "lvs")
            (KIT_WORK / "drc_result.json").write_text(json.dumps({"drc_errors": n, "drc_rules": rules, "lvs_match": ok}))
            print(f"kit block LVS: {'match' if ok else 'MISMATCH'}")
            kit_minutes["kit DRC + LVS"] = ((time.time() - t0) / 60, _cpu_minutes() - c0)
        fh = platform.flow_home() / "platforms" / platform.KIT_NAME
        kit = measure("kit sg13g2_stdcell", KIT_WORK, [fh / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"],
                      KIT_GATED_CLOCKS)
        if a.kit_only:
            if kit_minutes:          # kept for the report of a later run with --no-kit-flow
                import json
                (KIT_WORK / "minutes.json").write_text(json.dumps(kit_minutes))
            print(kit)
            (KIT_WORK / "skew_breakdown.md").write_text(breakdown_detail(kit, None))
            print(f"skew breakdown: {KIT_WORK / 'skew_breakdown.md'}")
            return 0
        figs, all_libs = [], []
        for tp in TEMPLATES:
            t = template.load(tp)
            work = BUILD / t.name / "block"
            pdir = work / "platform" / platform.KIT_NAME
            if not sorted((pdir / "lib").glob("mestick_*.lib")):
                raise CompareError(f"{t.name}: no routed block with our Liberty in {work} "
                                   f"(run `make block TEMPLATE={tp}` first)")
            # measured with the committed typical Liberty (lib/), as the kit block with the kit's: the
            # platform's copy is the one the block was routed with, which may predate lib/
            libs = platform.committed_libs(t)
            if not libs:
                raise CompareError(f"{t.name}: no committed typical Liberty in lib/ (make views)")
            figs.append(measure(f"mestick {t.name}", work,
                                libs, block.GATED_CLOCKS))
            all_libs.append(libs)
        figs.append(kit)
        all_libs.append([fh / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"])
        from . import write_atomic
        import json
        mfile = KIT_WORK / "minutes.json"
        if kit_minutes:
            mfile.write_text(json.dumps(kit_minutes))
        elif mfile.exists():
            kit_minutes = {k: tuple(v) for k, v in json.loads(mfile.read_text()).items()}
        pin_power = {f.name: clock_pin_power(l) for f, l in zip(figs, all_libs)}
        for f in figs:
            (f.work / "skew_breakdown.md").write_text(breakdown_detail(f, None if f is kit else kit))
        write_atomic(REPORT, report(figs, kit_minutes, pin_power))
        print(REPORT.read_text())
        return 0
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
