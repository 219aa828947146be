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

and writes reports/block_compare.md.

    python -m mestick.compare [--kit-only] [--no-kit-flow] [--kit-drc] [--jobs N]
"""
from __future__ import annotations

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
        lines.append(ln)
    return "\n".join(lines).replace("# generated by mestick.block", "# generated by mestick.compare (kit cells)", 1) + "\n"


def kit_flow(jobs: int) -> float:
    from .__main__ import write_atomic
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
{activity}
puts "MESTICK_POWER_BEGIN"
report_power -digits 4
puts "MESTICK_POWER_END"
exit
"""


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
                                  activity=POWER_ACTIVITY))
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
            print(kit)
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
        from .__main__ import write_atomic
        import json
        mfile = KIT_WORK / "minutes.json"
        if kit_minutes:
            mfile.write_text(json.dumps(kit_minutes))
        elif mfile.exists():
            kit_minutes = {k: tuple(v) for k, v in json.loads(mfile.read_text()).items()}
        pin_power = {f.name: clock_pin_power(l) for f, l in zip(figs, all_libs)}
        write_atomic(REPORT, report(figs, kit_minutes, pin_power))
        print(REPORT.read_text())
        return 0
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
