import os
import re

import pya

# instance        w     l     fingers
SIZES = """
stage1.xtail      10    2     10
stage1.xinp1      80    1     8
stage1.xinp2      80    1     8
stage1.xinn1      80    1     8
stage1.xinn2      80    1     8
stage1.xmd        2     2     2
stage1.xmo        2     2     2
stage1.xeq        0.5   0.13  1
stage1.xsh        0.15  45    1
stage1.xpd        0.3   0.5   1
stage2.xin        12.6  2     6
stage2.xload      30    2     30
stage2.xpdn       0.3   0.13  1
stage2.xpdp       0.3   0.13  1
stage2.xclamp     1     0.13  1
stage3.xcsen      40    0.13  8
stage3.xcs        16    0.15  4
stage3.xmd        4     0.3   2
stage3.xout       60    0.3   30
stage3.xref       10    2     10
stage3.xrefen     2     0.13  1
stage3.xld        2     0.5   1
stage3.xloaden    60    0.13  12
stage3.xload      60    0.5   30
stage3.xloaden2   60    0.13  12
stage3.xload2     60    0.5   30
stage3.xfolen     4     0.13  1
stage3.xfol       40    0.3   4
stage3.xsink      24    2     24
stage3.xpdn       0.3   0.13  1
stage3.xpdp       0.3   0.13  1
stage3.xnorp1     1     0.13  1
stage3.xnorp2     1     0.13  1
stage3.xnorn1     0.3   0.13  1
stage3.xnorn2     0.3   0.13  1
stage3.xparkn     1     0.13  1
stage3.xparkp     2     0.13  1
stage3.xpabn1     2     0.13  1
stage3.xpabn2     2     0.13  1
stage3.xpabp1     2     0.13  1
stage3.xpabp2     2     0.13  1
stage3.xclm       1     0.13  1
stage3.xclf       1     0.13  1
stage3.xcll       1     0.13  1
stage3.xabn       0.3   0.13  1
stage3.xabp       0.6   0.13  1
comp.xs1a         10    0.5   2
comp.xs1b         10    0.5   2
comp.xs2a         10    0.5   2
comp.xs2b         10    0.5   2
comp.xs3a         10    0.5   2
comp.xs3b         10    0.5   2
comp.xdummy1      10    0.5   2
comp.xdummy2      10    0.5   2
comp.xdummy3      10    0.5   2
comp.xdummy4      10    0.5   2
comp.xdummy5      10    0.5   2
comp.xdummy6      10    0.5   2
comp.xh1          1     0.13  1
comp.xh2          1     0.13  1
comp.xg1          1     0.13  1
comp.xg2          1     0.13  1
comp.xh3          1     0.13  1
comp.xg3          1     0.13  1
comp.xg4          2     0.13  1
comp.xrs          5     2     5
comp.xrd          2.35  2     1
comp.xinn         1     0.13  1
comp.xinp         2     0.13  1
comp.xdn          1     0.13  1
comp.xdp          2     0.13  1
comp.xtn1         2     0.13  1
comp.xtn2         2     0.13  1
comp.xtp1         2     0.13  1
comp.xtp2         2     0.13  1
comp.xtin         1     0.13  1
comp.xtip         2     0.13  1
comp.xan1         0.6   0.13  1
comp.xan2         0.6   0.13  1
comp.xap1         0.6   0.13  1
comp.xap2         0.6   0.13  1
comp.xain         0.3   0.13  1
comp.xaip         0.6   0.13  1
comp.xabn         0.3   0.13  1
comp.xabp         0.6   0.13  1
comp.xcc1         52    52
comp.xcc1b        65    65
comp.xcc1c        65    65
replica.xcsen     10    0.13  2
replica.xcs       4     0.15  1
replica.xmd       2     0.3   1
replica.xout      6     0.3   3
replica.xref      5     2     5
replica.xld       2     0.5   1
replica.xloaden   3     0.13  1
replica.xload     6     0.5   3
replica.xv2       4     0.15  1
replica.xv2ref    5     2     5
replica.xvf       10    0.3   1
replica.xvfsink   6     2     6
replica.xrefen    2     0.13  1
replica.xinvn     0.3   0.13  1
replica.xinvp     0.6   0.13  1
replica.xclamp    0.3   0.13  1
replica.xlgoff    0.3   0.13  1
replica.xv2off    0.3   0.13  1
replica.xlsoff    0.3   0.13  1
comp.xcc2         26    26
abdrive.xab       10    1     1
abdrive.xpa       4     0.5   1
abdrive.xpb       4     0.5   1
abdrive.xna       4     0.5   1
abdrive.xnb       4     0.5   1
abdrive.xcut      20    0.13  4
abdrive.xqen      10    0.13  2
abdrive.xq        4     0.15  1
abdrive.xqref     40    10    20
abdrive.xabr      10    1     1
abdrive.xpr       4     0.5   1
abdrive.xpm       4     0.5   1
abdrive.xeref     40    10    20
abdrive.xpc       4     1     1
abdrive.xnd       1     1     1
abdrive.xns       10    1     2
abdrive.xren      4     0.13  1
abdrive.xcer      20    20
abdrive.xcvs      30    30
abdrive.xeoff     0.3   0.13  1
abdrive.xndoff    0.3   0.13  1
abdrive.xlgoff    2     0.13  1
abdrive.xtn       0.3   0.13  1
abdrive.xtp       0.6   0.13  1
abdrive.xa1n      0.6   0.13  1
abdrive.xa2n      0.6   0.13  1
abdrive.xa3n      0.6   0.13  1
abdrive.xa1p      0.6   0.13  1
abdrive.xa2p      0.6   0.13  1
abdrive.xa3p      0.6   0.13  1
abdrive.xrn       0.6   0.13  1
abdrive.xrp       1.2   0.13  1
abdrive.xc1n      0.6   0.13  1
abdrive.xc2n      0.6   0.13  1
abdrive.xc1p      0.6   0.13  1
abdrive.xc2p      0.6   0.13  1
"""

# instance        device  drain  gate   source (a capacitor: top plate, bottom plate)
NETS = """
stage1.xtail      pmos    tail   vbp    vdd
stage1.xinp1      pmos    v1     inp    tail
stage1.xinp2      pmos    v1     inp    tail
stage1.xinn1      pmos    d1     inn    tail
stage1.xinn2      pmos    d1     inn    tail
stage1.xmd        nmos    d1     d1     vss
stage1.xmo        nmos    v1     d1     vss
stage1.xeq        nmos    v1     eq     d1
stage1.xsh        nmos    v1     vdd    d1
stage1.xpd        nmos    v1     pd     vss
stage2.xin        nmos    v2     v1     vss
stage2.xload      pmos    v2     vbp    vdd
stage2.xpdn       nmos    pdb2   pd     vss
stage2.xpdp       pmos    pdb2   pd     vdd
stage2.xclamp     pmos    v2     pdb2   vdd
stage3.xcsen      pmos    cs3    park3  vdd
stage3.xcs        pmos    mir    v2     cs3
stage3.xmd        nmos    mir    mir    vss
stage3.xout       nmos    vout   mir    vss
stage3.xrefen     nmos    lg     abb3   rd3
stage3.xref       nmos    rd3    vbn    vss
stage3.xld        pmos    lg     lg     vdd
stage3.xloaden    pmos    ls3    park3  vdd
stage3.xload      pmos    vout   lg     ls3
stage3.xloaden2   pmos    ls3ab  park3ab vdd
stage3.xload2     pmos    vout   lg     ls3ab
stage3.xfolen     pmos    fd3    park3  vdd
stage3.xfol       nmos    fd3    v2     vf
stage3.xsink      nmos    vf     vbn    vss
stage3.xpdn       nmos    pdb3   pd     vss
stage3.xpdp       pmos    pdb3   pd     vdd
stage3.xnorp1     pmos    norm3  pd     vdd
stage3.xnorp2     pmos    run3   trim   norm3
stage3.xnorn1     nmos    run3   pd     vss
stage3.xnorn2     nmos    run3   trim   vss
stage3.xparkn     nmos    park3  run3   vss
stage3.xparkp     pmos    park3  run3   vdd
stage3.xpabn1     nmos    park3ab run3  pab3
stage3.xpabn2     nmos    pab3   ab     vss
stage3.xpabp1     pmos    park3ab run3  vdd
stage3.xpabp2     pmos    park3ab ab    vdd
stage3.xclm       nmos    mir    park3  vss
stage3.xclf       nmos    vf     park3  vfrep
stage3.xcll       pmos    lg     pdb3   vdd
stage3.xabn       nmos    abb3   ab     vss
stage3.xabp       pmos    abb3   ab     vdd
comp.xs1a         nmos    c1     trimb  m1
comp.xs1b         nmos    m1     trimb  v1
comp.xs2a         nmos    c2     trimb  m2
comp.xs2b         nmos    m2     trimb  v1
comp.xs3a         nmos    c1b    tab    m3
comp.xs3b         nmos    m3     tab    v1
comp.xdummy1      nmos    v1     trimd  v1
comp.xdummy2      nmos    v1     trimd  v1
comp.xdummy3      nmos    v1     trimd  v1
comp.xdummy4      nmos    v1     trimd  v1
comp.xdummy5      nmos    v1     tabb   v1
comp.xdummy6      nmos    v1     tabb   v1
comp.xh1          nmos    m1     trim   rep
comp.xh2          nmos    m2     trim   rep
comp.xg1          nmos    c1     trim   rep
comp.xg2          nmos    c2     trim   rep
comp.xh3          nmos    m3     tabb   rep
comp.xg3          nmos    c1b    trimab rep
comp.xg4          nmos    c1b    abb    vout
comp.xrs          pmos    rep    vbp    vdd
comp.xrd          nmos    rep    rep    vss
comp.xinn         nmos    trimb  trim   vss
comp.xinp         pmos    trimb  trim   vdd
comp.xdn          nmos    trimd  trimb  vss
comp.xdp          pmos    trimd  trimb  vdd
comp.xtn1         nmos    tabb   ab     t1
comp.xtn2         nmos    t1     trimb  vss
comp.xtp1         pmos    tabb   ab     vdd
comp.xtp2         pmos    tabb   trimb  vdd
comp.xtin         nmos    tab    tabb   vss
comp.xtip         pmos    tab    tabb   vdd
comp.xan1         nmos    trimabb ab    t2
comp.xan2         nmos    t2     trim   vss
comp.xap1         pmos    trimabb ab    vdd
comp.xap2         pmos    trimabb trim  vdd
comp.xain         nmos    trimab trimabb vss
comp.xaip         pmos    trimab trimabb vdd
comp.xabn         nmos    abb    ab     vss
comp.xabp         pmos    abb    ab     vdd
comp.xcc1         cmim    vout   c1
comp.xcc1b        cmim    vout   c1b
comp.xcc1c        cmim    vout   c1b
replica.xcsen     pmos    rcs    rtrimn vdd
replica.xcs       pmos    rmir   v2     rcs
replica.xmd       nmos    rmir   rmir   vss
replica.xout      nmos    vrep   rmir   vss
replica.xref      nmos    rlg    vbn    renable
replica.xld       pmos    rlg    rlg    vdd
replica.xloaden   pmos    rls    rtrimn vdd
replica.xload     pmos    vrep   rlg    rls
replica.xv2       pmos    v2rep  v2rep  vdd
replica.xv2ref    nmos    v2rep  vbn    renable
replica.xvf       nmos    vdd    v2rep  vfrep
replica.xvfsink   nmos    vfrep  vbn    renable
replica.xrefen    nmos    renable trim  vss
replica.xinvn     nmos    rtrimn trim   vss
replica.xinvp     pmos    rtrimn trim   vdd
replica.xclamp    nmos    vrep   rtrimn vss
replica.xlgoff    pmos    rlg    trim   vdd
replica.xv2off    pmos    v2rep  trim   vdd
replica.xlsoff    pmos    rls    trim   vdd
comp.xcc2         cmim    vf     c2
abdrive.xab       nmos    abpa   v2     abvs
abdrive.xpa       pmos    abpa   abpa   vdd
abdrive.xpb       pmos    abna   abpa   vdd
abdrive.xna       nmos    abna   abna   vss
abdrive.xnb       nmos    ablg1  abna   vss
abdrive.xcut      nmos    lg     abrun  ablg1
abdrive.xqen      pmos    abqs   abrunn vdd
abdrive.xq        pmos    abvq   abvq   abqs
abdrive.xqref     nmos    abvq   vbn    abren
abdrive.xabr      nmos    abpr   abvq   abvs
abdrive.xpr       pmos    abpr   abpr   vdd
abdrive.xpm       pmos    aber   abpr   vdd
abdrive.xeref     nmos    aber   vbn    abren
abdrive.xpc       pmos    abnd   aber   vdd
abdrive.xnd       nmos    abnd   abnd   vss
abdrive.xns       nmos    abvs   abnd   vss
abdrive.xren      nmos    abren  abrun  vss
abdrive.xcer      cmim    aber   vdd
abdrive.xcvs      cmim    abvs   vss
abdrive.xeoff     pmos    aber   abrun  vdd
abdrive.xndoff    nmos    abnd   abrunn vss
abdrive.xlgoff    pmos    lg     abclamp vdd
abdrive.xtn       nmos    abtrimb trim  vss
abdrive.xtp       pmos    abtrimb trim  vdd
abdrive.xa1n      nmos    abrunn ab     aba1
abdrive.xa2n      nmos    aba1   armed  aba2
abdrive.xa3n      nmos    aba2   abtrimb vss
abdrive.xa1p      pmos    abrunn ab     vdd
abdrive.xa2p      pmos    abrunn armed  vdd
abdrive.xa3p      pmos    abrunn abtrimb vdd
abdrive.xrn       nmos    abrun  abrunn vss
abdrive.xrp       pmos    abrun  abrunn vdd
abdrive.xc1n      nmos    abclamp ab    abc1
abdrive.xc2n      nmos    abc1   abrunn vss
abdrive.xc1p      pmos    abclamp ab    vdd
abdrive.xc2p      pmos    abclamp abrunn vdd
"""

# rows from the bottom up; NAME/k is one of k equal parts of a device, and dummy:NAME is
# one finger of NAME with every terminal on the row's rail
ROWS = [
    ("nmos", ["abdrive.xqref/2", "abdrive.xeref/2"]),
    ("nmos", ["abdrive.xeref/2", "abdrive.xqref/2"]),
    ("nmos", ["abdrive.xab", "abdrive.xabr", "abdrive.xns", "abdrive.xnd", "abdrive.xna", "abdrive.xnb", "abdrive.xcut", "abdrive.xren", "abdrive.xndoff", "abdrive.xtn", "abdrive.xa1n", "abdrive.xa2n", "abdrive.xa3n", "abdrive.xrn", "abdrive.xc1n", "abdrive.xc2n"]),
    ("nmos", ["stage3.xout", "stage3.xmd", "stage3.xclm", "stage3.xclf", "stage3.xpdn", "stage2.xpdn", "stage3.xnorn1", "stage3.xnorn2", "stage3.xparkn", "stage3.xabn", "stage3.xpabn1", "stage3.xpabn2"]),
    ("nmos", ["stage3.xref", "stage3.xrefen", "comp.xg2", "comp.xh1", "comp.xh2", "comp.xg1", "comp.xh3", "comp.xg3", "comp.xg4", "replica.xrefen", "replica.xinvn", "replica.xclamp"]),
    ("nmos", ["replica.xmd", "replica.xout", "replica.xref", "replica.xv2ref", "replica.xvf", "replica.xvfsink"]),
    ("nmos", ["dummy:stage1.xmd", "stage1.xmd/2", "stage1.xmo/2", "dummy:stage1.xmo", "stage3.xsink/3"]),
    ("nmos", ["dummy:stage1.xmo", "stage1.xmo/2", "stage1.xmd/2", "dummy:stage1.xmd", "stage3.xsink/3"]),
    ("nmos", ["stage3.xsink/3", "comp.xrd", "comp.xinn", "comp.xdn", "stage1.xeq", "stage1.xpd", "comp.xtn1", "comp.xtn2", "comp.xtin", "comp.xan1", "comp.xan2", "comp.xain", "comp.xabn"]),
    ("nmos", ["stage1.xsh"]),
    ("nmos", ["comp.xs1a", "comp.xs1b", "comp.xs2b", "comp.xs2a", "comp.xs3a", "comp.xs3b", "comp.xdummy1", "comp.xdummy2", "comp.xdummy3", "comp.xdummy4", "comp.xdummy5", "comp.xdummy6", "stage3.xfol", "stage2.xin"]),
    ("pmos", ["dummy:stage1.xinp1", "stage1.xinp1", "stage1.xinn1", "dummy:stage1.xinn1", "stage1.xtail", "comp.xrs"]),
    ("pmos", ["dummy:stage1.xinn2", "stage1.xinn2", "stage1.xinp2", "dummy:stage1.xinp2", "stage2.xload/3", "comp.xinp", "comp.xdp", "comp.xtp1", "comp.xtp2", "comp.xtip", "comp.xap1", "comp.xap2", "comp.xaip", "comp.xabp"]),
    ("pmos", ["stage2.xload/3", "stage2.xload/3", "stage3.xcsen", "abdrive.xqen", "stage3.xloaden", "stage3.xloaden2"]),
    ("pmos", ["stage3.xload/2", "stage3.xload/2", "stage3.xcs", "abdrive.xq", "stage3.xld", "stage3.xload2/2", "stage3.xload2/2"]),
    ("pmos", ["stage3.xcll", "stage3.xpdp", "stage2.xpdp", "stage2.xclamp", "stage3.xnorp1", "stage3.xnorp2", "stage3.xparkp", "stage3.xfolen", "stage3.xabp", "stage3.xpabp1", "stage3.xpabp2"]),
    ("pmos", ["replica.xcsen", "replica.xcs", "replica.xld", "replica.xloaden", "replica.xload", "replica.xv2", "replica.xinvp", "replica.xlgoff", "replica.xv2off", "replica.xlsoff"]),
    ("pmos", ["abdrive.xpa", "abdrive.xpr", "abdrive.xpm", "abdrive.xpb", "abdrive.xpc", "abdrive.xeoff", "abdrive.xlgoff", "abdrive.xtp", "abdrive.xa1p", "abdrive.xa2p", "abdrive.xa3p", "abdrive.xrp", "abdrive.xc1p", "abdrive.xc2p"]),
]

PORTS = "vdd vss pd ab armed eq trim inp inn vout vrep v1 d1 vbn vbp".split()
WIDTH = {"vdd": 0.6, "vss": 0.6, "vout": 0.6}   # the supplies and the 300 uA output
TRACK = 0.2   # metal3, 0.25 apart
COLUMN = ("comp.xcc1", "comp.xcc2", "abdrive.xcvs", "abdrive.xcer")
BELOW = ("comp.xcc1b", "comp.xcc1c")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

WIRE = 0.3    # metal2 to metal4
STRAP = 0.26  # metal1, kept under the 0.3 um of the wide-metal spacing
GAP = 0.6     # between device slots
LANE = 6.0    # one more wire per terminal for every 6 um of a slot

# klayout exits with status 0 after a SystemExit, so a failed build raises this instead
class LayoutError(Exception):
    pass


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hoylen_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(level, text, x, y):
    number = METAL[level][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def devices():
    found = {}
    for line in SIZES.strip().splitlines():
        name, w, l, *fingers = line.split()
        found[name] = dict(w=float(w), l=float(l), fingers=int(fingers[0]) if fingers else 1)
    for line in NETS.strip().splitlines():
        name, kind, *nets = line.split()
        if name not in found:
            raise LayoutError(f"{name} has no size")
        found[name].update(kind=kind, nets=nets)
    if missing := [name for name, device in found.items() if "kind" not in device]:
        raise LayoutError(f"{', '.join(missing)} not wired")
    return found


def pcell(kind, **sizes):
    cell = layout.create_cell(kind, "SG13_dev", {key: f"{value:g}u" if key in "wl" else value for key, value in sizes.items()})
    if cell is None:
        raise LayoutError(f"the PDK has no PCell {kind}: set KLAYOUT_PATH to its klayout folder")
    return cell


def boxes(cell, layer):
    found = {(one.left, one.bottom, one.right, one.top): one
             for one in (shape.dbox for shape in cell.each_shape(layout.layer(*layer)) if shape.is_box())}
    return sorted(found.values(), key=lambda one: one.left)


def parts(name, device, count):
    """Whole fingers where the count divides them, else narrower fingers."""
    w, fingers = device["w"] / count, device["fingers"]
    if fingers % count == 0:
        fingers //= count
    finger = w / fingers

    # the PCell silently draws a finger under 0.3 um off the 10 nm grid without contacts,
    # so every finger is held to that grid
    if finger < 0.15 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{name}: the PCell cannot draw a finger of {finger:.4f} um")
    return w, fingers


class Mos:
    """A kit transistor with its source strap below, drain strap above and gate strap on top."""

    def __init__(self, kind, w, l, fingers, nets):
        self.l, self.nets = l, dict(zip("dgs", nets))
        self.cell = pcell(kind, w=w, l=l, ng=fingers)
        self.columns = boxes(self.cell, METAL[1])
        self.gates = boxes(self.cell, POLY)
        self.active = pya.DBox()
        for one in boxes(self.cell, ACTIV):
            self.active += one
        self.finger = w / fingers

        # finger width and length as the PCell drew each gate
        poly, activ = (pya.Region(self.cell.begin_shapes_rec(layout.layer(*layer))) for layer in (POLY, ACTIV))
        gates = poly & activ
        self.gate_sizes = {(round(gate.bbox().height() * layout.dbu, 3), round(gate.bbox().width() * layout.dbu, 3))
                           for gate in gates.each()}

    def place(self, x, y, left, right):
        """Activ's lower left corner at (x, y), straps from left to right."""
        shift = pya.DVector(x - self.active.left, y - self.active.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(shift)))
        columns = [one.moved(shift) for one in self.columns]
        bottom = min(one.bottom for one in columns)
        high = max(one.top for one in columns)
        self.straps = {"s": bottom - 0.18 - STRAP / 2, "d": high + 0.18 + STRAP / 2, "g": high + 0.62 + STRAP / 2}

        # sources down, drains up
        for index, column in enumerate(columns):
            if index % 2 == 0:
                box(METAL[1], column.left, bottom - 0.18 - STRAP, column.right, column.bottom)
            else:
                box(METAL[1], column.left, column.top, column.right, high + 0.18 + STRAP)
        box(METAL[1], left, bottom - 0.18 - STRAP, right, bottom - 0.18)
        box(METAL[1], left, high + 0.18, right, high + 0.18 + STRAP)

        # gate fingers up to a contacted poly bar
        for gate in self.gates:
            gate = gate.moved(shift)
            box(POLY, gate.left, gate.top, gate.right, high + 0.62)
        box(POLY, left, high + 0.60, right, high + 0.90)
        box(METAL[1], left, high + 0.62, right, high + 0.88)
        count = int((right - left - 0.14 + 0.18) / 0.34)
        start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
        for k in range(count):
            box(CONT, start + k * 0.34, high + 0.67, start + k * 0.34 + 0.16, high + 0.83)
        return high + 0.90


def rail(kind):
    return "vdd" if kind == "pmos" else "vss"


def slots(kind, entries, table, drawn, placed):
    """[name, Mos, slot width] along a row, with each dummy left for dummies() to draw."""
    found = []
    for entry in entries:
        if entry.startswith("dummy:"):
            found.append([entry, None, 0])
            continue
        name, _, count = entry.partition("/")
        if name not in table:
            raise LayoutError(f"{entry} in a {kind} row has no size")
        device = table[name]
        w, fingers = parts(name, device, int(count or 1))
        drawn[name] = drawn.get(name, 0) + w
        mos = Mos(device["kind"], w, device["l"], fingers, device["nets"])
        found.append([name, mos, 0])
        placed.setdefault(name, []).append(mos)
    return found


def dummies(rows, table, placed):
    """Each dummy as one finger of the device that it names, beside that device."""
    for kind, row in rows:
        for index, one in enumerate(row):
            if one[1] is not None:
                continue
            name = one[0].removeprefix("dummy:")
            if name not in placed:
                raise LayoutError(f"{one[0]}: {name} is not drawn in any row")
            if table[name]["kind"] != kind:
                raise LayoutError(f"{one[0]}: {name} is {table[name]['kind']}, in a {kind} row")
            if not {row[k][0] for k in (index - 1, index + 1) if 0 <= k < len(row)} & {name, one[0]}:
                raise LayoutError(f"{one[0]} stands beside neither {name} nor another of its dummies")
            fingers = {(mos.finger, mos.l) for mos in placed[name]}
            if len(fingers) != 1:
                raise LayoutError(f"{one[0]}: the parts of {name} have different fingers")
            finger, length = fingers.pop()
            one[1] = Mos(kind, finger, length, 1, [rail(kind)] * 3)
        for one in row:
            one[2] = max(one[1].active.width() + 0.2, 1.8)


def spice_length(text, path):
    """A SPICE length in um."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise LayoutError(f"{path}: cannot read the length {text}")
    return float(match[1]) * {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}[match[2]]


def listed_dummies(path):
    """(kind, width, length) of each finger of a kit MOS in a schematic with every terminal on one net."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path) as file:
        text = file.read().replace("\n+", " ")
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise LayoutError(f"{path}: cannot read the instance {words[0]}")
        *nets, model = nodes
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if model not in MODELS or len(set(nets)) != 1:
            continue
        if len(nets) != 4 or "w" not in values or "l" not in values:
            raise LayoutError(f"{path}: cannot read the dummy {words[0]}")
        fingers = values.get("ng", "1")
        copies = values.get("m", "1")
        if not fingers.isdigit() or not copies.isdigit():
            raise LayoutError(f"{path}: cannot read the fingers of {words[0]}")
        width = round(spice_length(values["w"], path) / int(fingers), 3)
        found += [(MODELS[model], width, round(spice_length(values["l"], path), 3))] * (int(copies) * int(fingers))
    return found


def describe(fingers):
    return ", ".join(f"{fingers.count(one)} {one[0]} {one[1]:g}/{one[2]:g} um" for one in sorted(set(fingers))) or "none"


def check_dummies(rows, table, placed, circuits):
    """Every dummy has its device's own finger, and every block draws the dummies that its schematic lists."""
    drawn = {}
    for kind, row in rows:
        for name, mos, _ in row:
            if not name.startswith("dummy:"):
                continue
            device = name.removeprefix("dummy:")
            matched = set().union(*(part.gate_sizes for part in placed[device]))
            if len(mos.gate_sizes) != 1 or mos.gate_sizes != matched:
                raise LayoutError(f"{name} is drawn with w, l of {sorted(mos.gate_sizes)} um and {device} with {sorted(matched)} um")
            drawn.setdefault(device.partition(".")[0], []).append((kind, *next(iter(mos.gate_sizes))))

    for block in sorted({name.partition(".")[0] for name in table}):
        path = os.path.join(circuits, f"hoylen_{block}.sp")
        listed = listed_dummies(path)
        if sorted(listed) != sorted(drawn.get(block, [])):
            raise LayoutError(f"{block}: the rows draw dummies {describe(drawn.get(block, []))}, {path} lists {describe(listed)}")


def tap(kind, left, right, y):
    """Substrate or well tie along a row: activ, contacts and metal1."""
    box(ACTIV, left, y, right, y + 0.36)
    box(METAL[1], left, y + 0.05, right, y + 0.31)
    count = int((right - left - 0.2 + 0.2) / 0.36)
    start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
    for k in range(count):
        box(CONT, start + k * 0.36, y + 0.10, start + k * 0.36 + 0.16, y + 0.26)
    if kind == "nmos":
        box(PSD, left - 0.1, y - 0.1, right + 0.1, y + 0.46)


QUIET = {"vbn", "vbp", "v1", "v2", "vf", "d1", "inp", "inn"}


def pack(spans):
    """Nets of a row on as few tracks as their spans allow: ({net: track}, [track width])."""
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        width = WIDTH.get(net, TRACK)
        track = next((k for k, (end, wide) in enumerate(ends) if wide == width and end + 0.8 < left), len(ends))
        if track == len(ends):
            ends.append(None)
        ends[track] = (right, width)
        found[net] = track
    return found, [width for _, width in ends]


def main():
    table = devices()
    drawn, placed, tracks = {}, {}, {}
    rows = [(kind, slots(kind, entries, table, drawn, placed)) for kind, entries in ROWS]
    for name, device in table.items():
        if device["kind"] == "cmim":
            if name not in COLUMN + BELOW:
                raise LayoutError(f"{name} is placed in no capacitor group")
        elif abs(drawn.get(name, 0) - device["w"]) > 1e-6:
            raise LayoutError(f"{name}: the rows draw {drawn.get(name, 0):g} um of its {device['w']:g} um")
    dummies(rows, table, placed)
    check_dummies(rows, table, placed, globals().get("circuits", "circuits"))
    right = max(1.0 + sum(width + GAP for _, _, width in row) for _, row in rows)

    # metal4 spines at the right for nets of more than one row and the capacitor plates
    counts = {}
    for kind, row in rows:
        for net in dict.fromkeys([rail(kind)] + [net for _, mos, _ in row for net in mos.nets.values()]):
            counts[net] = counts.get(net, 0) + 1
    spines = [net for net in counts if counts[net] > 1] + [net for name in COLUMN + BELOW for net in table[name]["nets"]]
    centres, x = {}, right
    for net in dict.fromkeys(spines):
        width = WIDTH.get(net, WIRE)
        centres[net] = snap(x - width / 2)
        x -= width + 0.3

    # rows from the bottom up, each with its metal3 tracks over its devices
    y, previous = 0.0, None
    for kind, row in rows:
        if previous and previous != kind:
            y += 1.0
        previous = kind
        tap(kind, 0.0, right, y)
        base, x, high = y + 0.95, 1.0 + GAP, y + 1.0
        wires = [(rail(kind), 0.5, y + 0.18)]
        for name, mos, width in row:
            high = max(high, mos.place(x + 0.1, base, x, x + width))
            lanes = max(1, int(width / LANE))
            for lane in range(lanes):
                for order, terminal in enumerate("sdg"):
                    at = x + width * (lane + (order + 0.5) / 3) / lanes
                    wires.append((mos.nets[terminal], snap(at), mos.straps[terminal]))
            x += width + GAP

        # nets whose spans do not overlap share a track
        spans = {}
        for net, at, _ in wires:
            left, end = spans.get(net, (at, at))
            left, end = min(left, at, centres.get(net, at)), max(end, at, centres.get(net, at))
            spans[net] = (left, max(end, left + 0.6))
        lanes, widths = pack(spans)
        # a bias or high-impedance signal track keeps 1 um from its neighbours, since tracks
        # run the width of the core and 0.25 um gave up to 100 fF between v2 and vbp
        quiet = {lanes[net] for net in spans if net in QUIET}
        levels, level = [], y + 0.2
        for lane, width in enumerate(widths):
            if lane in quiet or lane - 1 in quiet:
                level += 0.75
            levels.append(snap(level + width / 2))
            level += width + 0.25
        for net, (left, end) in spans.items():
            centre, width = levels[lanes[net]], WIDTH.get(net, TRACK)
            box(METAL[3], left - 0.15, centre - width / 2, end + 0.15, centre + width / 2)
            tracks.setdefault(net, []).append(dict(y=centre, left=left))
        for net, at, strap in wires:
            centre = levels[lanes[net]]
            low = min(strap, centre) - 0.15
            box(METAL[2], at - WIRE / 2, low, at + WIRE / 2, max(strap, centre, low + 0.35) + 0.15)
            via(1, at, strap)
            via(2, at, centre)
        # the well runs over the row's tracks too, so that it meets the next row's well and
        # leaves no notch under NW.b
        if kind == "pmos":
            box(NWELL, -0.4, y - 0.4, right + 0.4, max(high, level) + 0.4)
        y = max(high, level) + 0.6

    # capacitors in a column to the right, their plates brought out on metal5
    plates = {}
    cap_left, bottom = right + 4.0, 0.0
    for name in COLUMN:
        device = table[name]
        cell = pcell("cmim", w=device["w"], l=device["l"])
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(cap_left + 0.6, bottom + 0.6))))
        upper, lower = device["nets"]

        # bottom plate: metal5 straight out of the plate
        middle = bottom + 0.6 + device["l"] * 0.3
        plates.setdefault(lower, []).append(middle)
        box(METAL[5], centres[lower] - 0.5, middle - 0.5, cap_left, middle + 0.5)

        # top plate: topmetal1 out past the bottom plate, then down to metal5
        middle = bottom + 0.6 + device["l"] * 0.7
        plates.setdefault(upper, []).append(middle)
        box(METAL[6], cap_left - 2.0, middle - 1.0, cap_left + 1.6, middle + 1.0)
        box(TOPVIA1, cap_left - 1.21, middle - 0.21, cap_left - 0.79, middle + 0.21)
        box(METAL[5], centres[upper] - 0.5, middle - 0.5, cap_left - 0.6, middle + 0.5)
        bottom += device["l"] + 4.2

    # cc1b's parts below the rows, two across, their plates joined to each neighbour and
    # led straight up to the spines from the top right part
    upper, lower = table[BELOW[0]]["nets"]
    if any(table[name]["nets"] != [upper, lower] for name in BELOW):
        raise LayoutError(f"{', '.join(BELOW)} do not share both plates")
    if len({(table[name]["w"], table[name]["l"]) for name in BELOW}) != 1:
        raise LayoutError(f"{', '.join(BELOW)} differ in size")
    near, far = sorted((centres[upper], centres[lower]))
    if far - near < 2.0:
        raise LayoutError(f"the {upper} and {lower} spines are {far - near:.2f} um apart, too close to lead both down")
    across, down = table[BELOW[0]]["w"] + 1.2, table[BELOW[0]]["l"] + 1.2
    edge, start = -4.0, min(near - 3.0, cap_left + table[COLUMN[0]]["w"] + 1.2 - across)
    if far + 3.0 > start + across:
        raise LayoutError(f"the {upper} and {lower} spines do not both stand over {BELOW[0]}")
    pieces = {}
    for index, name in enumerate(BELOW):
        column, row = index % 2, index // 2
        left, low = start - column * (across + 3.0), edge - down - row * (down + 3.0)
        cell = pcell("cmim", w=table[name]["w"], l=table[name]["l"])
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(left + 0.6, low + 0.6))))
        pieces[column, row] = (left, low)
    for (column, row), (left, low) in pieces.items():
        if (column + 1, row) in pieces:
            middle = low + down / 2
            box(METAL[5], left - 4.0, middle - 5.0, left + 1.0, middle + 5.0)
            box(METAL[6], left - 6.0, middle - 5.0, left + 3.0, middle + 5.0)
        if (column, row + 1) in pieces:
            middle = left + across / 2
            box(METAL[5], middle - 5.0, low - 4.0, middle + 5.0, low + 1.0)
            box(METAL[6], middle - 5.0, low - 6.0, middle + 5.0, low + 3.0)

    centre = centres[lower]
    box(METAL[5], centre - 0.5, edge - 1.0, centre + 0.5, -1.0)
    plates.setdefault(lower, []).append(-1.5)
    centre = centres[upper]
    box(METAL[6], centre - 1.0, edge - 1.6, centre + 1.0, edge + 2.0)
    box(TOPVIA1, centre - 0.21, edge + 0.79, centre + 0.21, edge + 1.21)
    box(METAL[5], centre - 0.5, edge + 0.6, centre + 0.5, -1.0)
    plates.setdefault(upper, []).append(-1.5)

    # spines
    for net, centre in centres.items():
        width = WIDTH.get(net, WIRE)
        heights = [track["y"] for track in tracks.get(net, [])] + plates.get(net, [])
        box(METAL[4], centre - width / 2, min(heights) - 0.5, centre + width / 2, max(heights) + 0.5)
        for track in tracks.get(net, []):
            via(3, centre, track["y"])
        for height in plates.get(net, []):
            via(4, centre, height)

    # port labels
    for port in PORTS:
        if port in centres:
            label(4, port, centres[port], tracks[port][0]["y"])
        else:
            label(3, port, tracks[port][0]["left"], tracks[port][0]["y"])

    # klayout -rd output=PATH
    output = globals().get("output", "build/hoylen_core.gds")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(centres)} spines")


main()
