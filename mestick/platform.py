"""An OpenROAD-flow-scripts platform for a row template, generated into build/<t>/platform/.

It is a COPY of $FLOW_HOME/platforms/ihp-sg13g2 ($FLOW_HOME is never written)
with our row and our cells added:

  config.mk          the kit's config.mk (kept as kit_config.mk) plus our overrides:
                     PLACE_SITE = the template's site; our LEF/Liberty/GDS added to the
                     kit's; every kit cell dont_use (they sit on 3.78 um rows, our rows
                     are 3.36 um); ties, buffers and fill cells ours
  pdn.tcl            the kit's grid with Metal1 follow-pins of our rail width at
                     twice our row height (the kit hard-codes 0.44 at 7.56)
  make_tracks.tcl    Metal1..Metal5 from the template's [openroad] table, TopMetal as the kit
  tapcell.tcl        our TAP at the template's tap.max_spacing in every row
  cells_latch.v      Yosys latch mapping onto DLATP_1 / DLATN_1
  cells_clkgate.v    OpenROAD clock gates onto ICGP_1

Our views come from build/<t>/{lef,lib,gds}. `views(t)` needs every cell's layout and
our LEF; cells our typical Liberty lacks (CI characterizes a subset) are timed by a
stand-in Liberty of scalar delays, and named. While layouts are missing,
`placeholder_views` (--placeholder) puts abstract boxes with pins in their place in
build/<t>/placeholder/ so the platform and the flow can be exercised; such a run is marked.

    python -m mestick.platform [--placeholder]
"""
from __future__ import annotations

import os
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, MestickError
from .template import Template

KIT_NAME = "ihp-sg13g2"
TIE_HI, TIE_LO = ("TIEHI", "Z"), ("TIELO", "Z")
MIN_BUF = ("CKBUF_1", "I", "Z")
ABC_DRIVER = "CKBUF_4"
TAP_CELL = "TAP"
FILL_CELLS = ["FILL4", "FILL2", "FILL1"]   # not DECAP4: decaps go into the block by hand


class PlatformError(MestickError):
    pass


def flow_home() -> Path:
    fh = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (fh / "platforms" / KIT_NAME / "config.mk").exists():
        raise PlatformError(f"no OpenROAD-flow-scripts {KIT_NAME} platform under FLOW_HOME ({fh})")
    return fh


@dataclass
class Views:
    lef: Path
    libs: list[Path]
    gds: list[Path]
    placeholder: bool                      # some layouts are stand-ins: DRC/LVS prove nothing
    timing_standins: list[str] = field(default_factory=list)   # cells timed by stand-in Liberty




def views(t: Template) -> Views | None:
    """Our LEF and every cell's GDS from build/<t>/ (None while any is missing), with our typical
    Liberty. Cells our Liberty does not hold yet (CI characterizes a subset) are timed by a
    stand-in Liberty and named in timing_standins: geometry, DRC and LVS are all ours then,
    the clock figures are not."""
    b = BUILD / t.name
    lef = b / "lef" / f"mestick_{t.name}.lef"
    if not lef.exists() or missing_layouts(t):
        return None
    libs = committed_libs(t) or typical_libs(b / "lib")     # the committed views first
    have = lib_cells(libs)
    standins = [n for n in offered(t) if n not in have]
    if standins:
        from . import write_atomic
        p = BUILD / t.name / "placeholder" / "lib" / f"mestick_{t.name}_placeholder.lib"
        write_atomic(p, _placeholder_liberty(t, standins))
        libs = libs + [p]
    gds = [b / "gds" / f"{n}.gds" for n in offered(t)]
    return Views(lef, libs, gds, placeholder=False, timing_standins=standins)


def offered(t: Template) -> list[str]:
    """The library cells of this template: all but those its [library] not_offered names."""
    gone = {n for n, _ in t.not_offered}
    return [n for n in PLACEHOLDER_CELLS if n not in gone]


def missing_layouts(t: Template) -> list[str]:
    return [n for n in offered(t) if not (BUILD / t.name / "gds" / f"{n}.gds").exists()]


def lib_cells(libs: list[Path]) -> set[str]:
    import re
    out: set[str] = set()
    for p in libs:
        out |= set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", p.read_text(), re.M))
    return out


def committed_libs(t: Template) -> list[Path]:
    """The committed typical Liberty of this template's library (lib/, written by `make views`)."""
    return [p for p in typical_libs(ROOT / "lib") if p.name.startswith(f"mestick_{t.name}_")]


def typical_libs(folder: Path) -> list[Path]:
    """The flow times at one corner: our typical Liberty (mestick_<t>_typ_*.lib) if there is one."""
    libs = sorted(folder.glob("*.lib"))
    typ = [p for p in libs if "_typ" in p.name]
    return typ or libs


def missing_views(t: Template) -> list[str]:
    b = BUILD / t.name
    out = []
    if not (b / "lef" / f"mestick_{t.name}.lef").exists():
        out.append(f"build/{t.name}/lef/mestick_{t.name}.lef")
    miss = missing_layouts(t)
    if miss:
        out.append("layout of " + ", ".join(miss))
    return out


# ---------------------------------------------------------------- generated files
def pdn_tcl(t: Template, kit_pdn: str) -> str:
    old = "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins"
    if old not in kit_pdn:
        raise PlatformError("the kit's pdn.tcl has changed: no Metal1 follow-pin stripe of 0.44 at 7.56 to replace")
    new = (f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{t.rail_width:.3f}}} "
           f"-pitch {{{2 * t.height:.3f}}} -offset {{0}} -followpins")
    # The kit's TopMetal1/TopMetal2 stripes over the core drop a Metal1-to-TopMetal1 via stack on
    # every rail they cross; its Metal2 pad (rail centre +-0.145) comes within M2.b of the Metal2
    # our cells run near their rails. Without them the follow-pins run on to the core ring and
    # meet it outside the rows (the block is a 100 um core: the rails carry its current).
    lines, out, skip = kit_pdn.replace(old, new).splitlines(), [], False
    for ln in lines:
        if ln.startswith("add_pdn_stripe") and ("{TopMetal1}" in ln or "{TopMetal2}" in ln):
            skip = True
        if not skip:
            out.append(ln)
        if skip and not ln.rstrip().endswith("\\"):
            skip = False
    return (f"# generated by mestick.platform from the kit's pdn.tcl: Metal1 follow-pins of the {t.name}\n"
            f"# rails ({t.rail_width} um wide, rows {t.height} um high, so pitch {2 * t.height:.2f}); no core stripes\n"
            + "\n".join(out) + "\n")


def make_tracks_tcl(t: Template, kit_tracks: str) -> str:
    lines = [f"# generated by mestick.platform: Metal1-5 from {t.path.name} [openroad], TopMetal as the kit"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        if layer not in t.tracks_openroad:
            raise PlatformError(f"{t.path.name}: [openroad] has no {layer} tracks")
        xo, xp, yo, yp = t.tracks_openroad[layer]
        lines.append(f"make_tracks {layer} -x_offset {xo} -x_pitch {xp} -y_offset {yo} -y_pitch {yp}")
    lines += [ln for ln in kit_tracks.splitlines() if ln.startswith("make_tracks TopMetal")]
    return "\n".join(lines) + "\n"


def tapcell_tcl(t: Template) -> str:
    # tapcell's -distance is the checkerboard distance: a row gets a tap every
    # 2 * distance, its neighbours offset by distance (seen in the DEF). Half the
    # template's maximum spacing keeps taps in every row at most tap.max_spacing
    # apart, and every point within distance of a tap in its own or a well-sharing row.
    return (f"# generated by mestick.platform: {TAP_CELL} every {t.tap_max_spacing} um in each row "
            f"(tap.max_spacing, LU.a)\n"
            f"cut_rows\n"
            f"tapcell -distance {t.tap_max_spacing / 2:.3f} -tapcell_master {TAP_CELL}\n")


CELLS_LATCH_V = """// generated by mestick.platform: Yosys latches onto mestick latches
module $_DLATCH_P_(input E, input D, output Q);
  DLATP_1 _TECHMAP_REPLACE_ (.D(D), .G(E), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
  DLATN_1 _TECHMAP_REPLACE_ (.D(D), .GN(E), .Q(Q));
endmodule
"""

CELLS_CLKGATE_V = """// generated by mestick.platform: OpenROAD clock gates onto ICGP_1
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  ICGP_1 latch (.CLK(CK), .E(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule
"""


def config_mk(t: Template, v: Views) -> str:
    libs = " ".join(f"$(PLATFORM_DIR)/lib/{p.name}" for p in v.libs)
    return f"""# generated by mestick.platform: the kit's platform ({KIT_NAME}) with the {t.name} row and mestick cells.
# The kit's own settings are in kit_config.mk; everything below overrides or adds to them.
include $(PLATFORM_DIR)/kit_config.mk

export MESTICK_TEMPLATE = {t.name}
export MESTICK_PLACEHOLDER = {1 if v.placeholder else 0}

# our row: our SITE (defined in our cell LEF), our cells added to the kit's
export PLACE_SITE = {t.site_name}
export ADDITIONAL_LEFS += $(PLATFORM_DIR)/lef/{v.lef.name}
export LIB_FILES = $(TYP_LIB_FILES) {libs}
export GDS_FILES = $(PLATFORM_DIR)/gds/sg13g2_stdcell.gds $(PLATFORM_DIR)/gds/mestick_{t.name}.gds $(ADDITIONAL_GDS)

# the kit's cells are drawn for 3.78 um rows and cannot sit on ours
export DONT_USE_CELLS += sg13g2_*

export TIEHI_CELL_AND_PORT = {TIE_HI[0]} {TIE_HI[1]}
export TIELO_CELL_AND_PORT = {TIE_LO[0]} {TIE_LO[1]}
export MIN_BUF_CELL_AND_PORTS = {MIN_BUF[0]} {MIN_BUF[1]} {MIN_BUF[2]}
export ABC_DRIVER_CELL = {ABC_DRIVER}
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export FILL_CELLS = {" ".join(FILL_CELLS)}
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export CTS_BUF_LIST ?= CKBUF_1 CKBUF_2 CKBUF_4 CKBUF_8
"""


def _copy_kit(dst: Path) -> None:
    src = flow_home() / "platforms" / KIT_NAME
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("RM_IHPSG13_*"), symlinks=False)
    (dst / "config.mk").rename(dst / "kit_config.mk")


def merge_gds(files: list[Path], out: Path) -> None:
    """One library GDS of all our cells (each file holds one top cell of its name)."""
    import klayout.db as db
    lib = db.Layout()
    lib.dbu = 0.001
    for f in files:
        ly = db.Layout()
        ly.read(str(f))
        top = ly.cell(f.stem)
        if top is None:
            raise PlatformError(f"{f}: no top cell named {f.stem}")
        if lib.cell(f.stem) is not None:
            raise PlatformError(f"two GDS files define {f.stem}")
        c = lib.create_cell(f.stem)
        c.copy_tree(top)
    lib.write(str(out))


def generate(t: Template, v: Views, out: Path | None = None, progress=print) -> Path:
    """Write the platform folder (atomically: built beside, then moved into place)."""
    out = Path(out or BUILD / t.name / "platform" / KIT_NAME)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(dir=out.parent, prefix=f".{out.name}."))
    try:
        d = tmp / KIT_NAME
        _copy_kit(d)
        kit = flow_home() / "platforms" / KIT_NAME
        (d / "pdn.tcl").write_text(pdn_tcl(t, (kit / "pdn.tcl").read_text()))
        (d / "make_tracks.tcl").write_text(make_tracks_tcl(t, (kit / "make_tracks.tcl").read_text()))
        (d / "tapcell.tcl").write_text(tapcell_tcl(t))
        (d / "cells_latch.v").write_text(CELLS_LATCH_V)
        (d / "cells_clkgate.v").write_text(CELLS_CLKGATE_V)
        shutil.copy(v.lef, d / "lef" / v.lef.name)
        for lib in v.libs:
            shutil.copy(lib, d / "lib" / lib.name)
        merge_gds(v.gds, d / "gds" / f"mestick_{t.name}.gds")
        (d / "config.mk").write_text(config_mk(t, v))
        old = None
        if out.exists():
            old = out.parent / f".{out.name}.old"
            shutil.rmtree(old, ignore_errors=True)
            out.rename(old)
        d.rename(out)
        if old:
            shutil.rmtree(old, ignore_errors=True)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if progress:
        progress(f"platform {out} ({'PLACEHOLDER views' if v.placeholder else 'mestick views'}, "
                 f"{len(v.gds)} cells)")
    return out


# ---------------------------------------------------------------- stand-in views
# (name, sites, pins): used only while the real layouts / Liberty are not built yet
PLACEHOLDER_CELLS = {
    "CKINV_1": (3, "I ZN"), "CKINV_2": (3, "I ZN"), "CKINV_4": (5, "I ZN"), "CKINV_8": (8, "I ZN"),
    "CKBUF_1": (4, "I Z"), "CKBUF_2": (4, "I Z"), "CKBUF_4": (6, "I Z"), "CKBUF_8": (10, "I Z"),
    "DLATP_1": (10, "D G Q"), "DLATP_2": (11, "D G Q"), "DLATN_1": (10, "D GN Q"),
    "DLATRN_1": (12, "D G RN Q"), "ICGP_1": (12, "CLK E GCLK"), "ICGP_2": (13, "CLK E GCLK"),
    "ICGPT_1": (14, "CLK E TE GCLK"), "ICGN_1": (12, "CLK E GCLK"), "CKMUX2_1": (8, "I0 I1 S Z"),
    "CKMUX2_2": (9, "I0 I1 S Z"), "CKNAND2_1": (3, "A1 A2 ZN"), "TIEHI": (2, "Z"), "TIELO": (2, "Z"),
    "TAP": (2, ""), "FILL1": (1, ""), "FILL2": (2, ""), "FILL4": (4, ""), "DECAP4": (4, ""),
}
FUNCTIONS = {
    "CKINV": ("ZN", "!I"), "CKBUF": ("Z", "I"), "CKMUX2": ("Z", "(I0&!S)|(I1&S)"), "CKNAND2": ("ZN", "!(A1&A2)"),
    "ICGP": ("GCLK", "CLK&E"), "ICGPT": ("GCLK", "CLK&(E|TE)"), "ICGN": ("GCLK", "CLK|!E"),
}


def _placeholder_gds(t: Template, name: str, sites: int, pins: list[str], path: Path) -> None:
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    m1, pin, txt, bnd = (ly.layer(*ld) for ld in ((8, 0), (8, 2), (8, 25), (189, 4)))
    w, h, r = sites * t.site_width, t.height, t.rail_width / 2
    c.shapes(bnd).insert(db.DBox(0, 0, w, h))

    def add(p, x0, y0, x1, y1):
        for layer in (m1, pin):
            c.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
        c.shapes(txt).insert(db.DText(p, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))

    add("VSS", 0, -r, w, r)
    add("VDD", 0, h - r, w, h + r)
    for i, p in enumerate(pins):
        # each pin a 0.20 x 0.60 bar on its own track, over its own sites
        x = (i + 0.5) * (w / max(1, len(pins)))
        y = t.track_y((2, 4, 6, 3, 5)[i % 5])
        add(p, round(x - 0.3, 3), round(y - 0.1, 3), round(x + 0.3, 3), round(y + 0.1, 3))
    ly.write(str(path))


def _placeholder_liberty(t: Template, names: list[str] | None = None) -> str:
    L = [f"library (mestick_{t.name}_placeholder) {{",
         '  delay_model : table_lookup ;', '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;',
         '  current_unit : "1mA" ;', '  pulling_resistance_unit : "1kohm" ;', '  capacitive_load_unit (1, pf) ;',
         '  leakage_power_unit : "1nW" ;', '  nom_voltage : 1.2 ;', '  nom_temperature : 25 ;', '  nom_process : 1 ;',
         '  default_max_transition : 0.5 ;',
         '  slew_lower_threshold_pct_rise : 20 ;', '  slew_upper_threshold_pct_rise : 80 ;',
         '  slew_lower_threshold_pct_fall : 20 ;', '  slew_upper_threshold_pct_fall : 80 ;',
         '  input_threshold_pct_rise : 50 ;', '  input_threshold_pct_fall : 50 ;',
         '  output_threshold_pct_rise : 50 ;', '  output_threshold_pct_fall : 50 ;',
         '  operating_conditions (typ) { process : 1 ; voltage : 1.2 ; temperature : 25 ; }',
         '  default_operating_conditions : typ ;']

    def arc(rel, sense, typ="combinational"):
        return [f"      timing () {{", f'        related_pin : "{rel}" ;', f"        timing_sense : {sense} ;",
                f"        timing_type : {typ} ;",
                *[f'        {k} (scalar) {{ values ("0.05") ; }}' for k in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")], "      }"]

    for name, (sites, pins) in PLACEHOLDER_CELLS.items():
        if names is not None and name not in names:
            continue
        pins = pins.split()
        fam = name.split("_")[0]
        L += [f"  cell ({name}) {{", f"    area : {sites * t.site_width * t.height:.4f} ;"]
        if name in ("TAP", "FILL1", "FILL2", "FILL4", "DECAP4"):
            L += ["    dont_touch : true ;", "    dont_use : true ;"]
        L += ['    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }',
              '    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }']
        if fam in ("TIEHI", "TIELO"):
            L += ["    pin (Z) {", "      direction : output ;", "      max_capacitance : 0.3 ;",
                  f'      function : "{1 if fam == "TIEHI" else 0}" ;', "    }"]
        elif fam.startswith("DLAT"):
            en = "!GN" if "GN" in pins else "G"
            clear = '      clear : "!RN" ;' if "RN" in pins else ""
            L += ["    latch (IQ, IQN) {", f'      enable : "{en}" ;', '      data_in : "D" ;',
                  *([clear] if clear else []), "    }"]
            for p in pins[:-1]:
                L += [f"    pin ({p}) {{", "      direction : input ;", "      capacitance : 0.002 ;",
                      *(["      clock : true ;"] if p in ("G", "GN") else []), "    }"]
            gate = "GN" if "GN" in pins else "G"
            L += ["    pin (Q) {", "      direction : output ;", '      function : "IQ" ;', "      max_capacitance : 0.3 ;",
                  *arc("D", "positive_unate"),
                  *arc(gate, "non_unate", "falling_edge" if gate == "GN" else "rising_edge"),
                  *(arc("RN", "positive_unate", "clear") if "RN" in pins else []), "    }"]
        elif fam in FUNCTIONS:
            out, fn = FUNCTIONS[fam]
            for p in pins[:-1]:
                L += [f"    pin ({p}) {{", "      direction : input ;", "      capacitance : 0.002 ;", "    }"]
            L += [f"    pin ({out}) {{", "      direction : output ;", f'      function : "{fn}" ;',
                  "      max_capacitance : 0.3 ;"]
            for p in pins[:-1]:
                sense = "negative_unate" if fn.startswith("!") or (fam == "ICGN" and p == "E") else "positive_unate"
                if fam == "CKMUX2" and p == "S":
                    sense = "non_unate"
                L += arc(p, sense)
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def placeholder_views(t: Template, progress=print) -> Views:
    """Views with stand-ins where ours are missing, in build/<t>/placeholder/: a cell whose
    layout exists in build/<t>/gds/ is used as it is, the others are boxes with pins and no
    devices; the Liberty is ours if build/<t>/lib/*.lib exists, else scalar stand-in delays."""
    from . import lef
    from . import write_atomic
    root = BUILD / t.name / "placeholder"
    real_dir = BUILD / t.name / "gds"
    shutil.rmtree(root / "gds", ignore_errors=True)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    gds, real = [], []
    for name, (sites, pins) in PLACEHOLDER_CELLS.items():
        if name not in offered(t):
            continue
        if (real_dir / f"{name}.gds").exists():
            gds.append(real_dir / f"{name}.gds")
            real.append(name)
            continue
        p = root / "gds" / f"{name}.gds"
        _placeholder_gds(t, name, sites, pins.split(), p)
        gds.append(p)
    lef_path = root / "lef" / f"mestick_{t.name}.lef"
    write_atomic(lef_path, lef.write_lef(gds, t, progress=None))
    libs = committed_libs(t) or typical_libs(BUILD / t.name / "lib")
    have = lib_cells(libs)
    missing = [n for n in offered(t) if n not in have]
    if missing:
        lib_path = root / "lib" / f"mestick_{t.name}_placeholder.lib"
        write_atomic(lib_path, _placeholder_liberty(t, missing))
        libs = libs + [lib_path]
    if progress:
        progress(f"placeholder views in {root}: {len(real)} real layouts, {len(gds) - len(real)} stand-ins, "
                 f"Liberty: {len(offered(t)) - len(missing)} cells ours, {len(missing)} stand-ins")
    return Views(lef_path, libs, gds, placeholder=True, timing_standins=missing)


def main(argv=None) -> int:
    import argparse
    import sys

    from . import template
    ap = argparse.ArgumentParser(prog="mestick.platform")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--placeholder", action="store_true", help="use stand-in views if ours are not built")
    a = ap.parse_args(argv)
    try:
        t = template.load(a.template)
        v = views(t)
        if v is None:
            if not a.placeholder:
                raise PlatformError("missing views: " + ", ".join(missing_views(t)) + " (or pass --placeholder)")
            v = placeholder_views(t)
        generate(t, v)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
