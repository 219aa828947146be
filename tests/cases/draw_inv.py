"""A tiny inverter drawn with klayout.db, for the extraction tests only.

Our own geometry (numbers from the kit rules, not from any kit cell): 1.44 x 3.36,
rail taps, NMOS W 0.66, PMOS W 1.12, one gate. Only needs to pass LVS, which
kpex runs before it extracts; it is not a library cell.
"""
import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
          "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}

CDL = """.SUBCKT {name} Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w={wn} l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
"""


def draw(path, name="TINV"):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    L = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(text, x, y):
        top.shapes(L["Metal1.text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cont(x, y):
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    box("prBoundary", 0, 0, 1.44, 3.36)
    box("Metal1", 0, -0.22, 1.44, 0.22); label("VSS", 0.2, 0.0)           # rails
    box("Metal1", 0, 3.14, 1.44, 3.58); label("VDD", 0.2, 3.36)
    box("Activ", 0.1, -0.15, 1.34, 0.15); box("pSD", 0, -0.18, 1.44, 0.18)  # ptap
    box("Activ", 0.1, 3.21, 1.34, 3.51)                                     # ntap
    box("NWell", -0.24, 1.45, 1.68, 3.8)
    for x in (0.36, 0.72, 1.08):
        cont(x, 0.0); cont(x, 3.36)
    box("Activ", 0.31, 0.48, 1.25, 1.14)                                  # NMOS
    box("Activ", 0.31, 1.76, 1.25, 2.88); box("pSD", 0.0, 1.45, 1.44, 3.06)  # PMOS
    box("GatPoly", 0.655, 0.30, 0.785, 3.06)
    box("GatPoly", 0.56, 1.30, 0.88, 1.62); cont(0.72, 1.46)
    box("Metal1", 0.48, 1.31, 0.81, 1.61); label("A", 0.6, 1.46)
    cont(0.47, 0.81); box("Metal1", 0.37, 0.0, 0.57, 0.95)                   # N source to VSS
    cont(0.47, 2.32); box("Metal1", 0.37, 2.0, 0.57, 3.36)                   # P source to VDD
    cont(1.10, 0.81); cont(1.10, 2.32); box("Metal1", 1.00, 0.70, 1.20, 2.50)
    label("Y", 1.1, 1.6)
    ly.write(str(path))
    return CDL.format(name=name, wn="660n")
