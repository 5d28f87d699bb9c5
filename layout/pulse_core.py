# Pulse core layout

import os
import pya

# Device sizes, exactly as in circuits/pulse_core.spice
MOS = {
    # name: (pcell, w, l, ng)
    "XMP1": ("pmos", 6.75, 0.13, 3),
    "XMN1": ("nmos", 2.25, 0.13, 1),
    "XMP2": ("pmos", 20.0, 0.13, 8),
    "XMN2": ("nmos", 6.75, 0.13, 3),
    "XMP3": ("pmos", 60.0, 0.13, 24),
    "XMN3": ("nmos", 20.0, 0.13, 8),
    "XMNF": ("nmos", 2.0, 0.13, 1),
    "XMPD": ("pmos", 0.5, 4.0, 1),
    "XMPT": ("pmos", 5.0, 4.0, 1),
    "XMNG": ("nmos", 1.6, 22.0, 1),
    "XMNH": ("nmos", 1.6, 25.6, 1),
    "XMPLV": ("pmos", 2.0, 1.0, 1),
    "XMNLV": ("nmos", 2.0, 4.0, 1),
    "XMNLS": ("nmos", 0.5, 0.13, 1),
    "XMPFV": ("pmos", 30.0, 1.0, 5),
    "XMPG": ("pmos", 5.0, 1.0, 1),
    "XMPP": ("pmos", 1.0, 0.13, 1),
    "XMPU": ("pmos", 0.5, 0.13, 1),
    "XMPI": ("pmos", 0.5, 0.5, 1),
    "XMNI": ("nmos", 0.5, 0.5, 1),
    "XMPR1": ("pmos", 1.0, 4.0, 1),
    "XMPR2": ("pmos", 1.0, 4.0, 1),
    "XMPL": ("pmos", 8.0, 2.0, 1),
    "XMNL": ("nmos", 2.0, 4.0, 1),
    "XMPS": ("pmos", 1.0, 4.0, 1),
    "XMNS": ("nmos", 2.0, 4.0, 1),
    "XMPF": ("pmos", 36.0, 2.0, 6),
    "XMPFS": ("pmos", 1.25, 1.0, 1),
    "XMPB": ("pmos", 1.0, 4.0, 1),
    "XMNBD": ("nmos", 10.0, 1.0, 4),
    "XMNB": ("nmos", 9.0, 1.0, 3),
    "XMPBS": ("pmos", 2.0, 0.13, 1),
    "XMND1": ("nmos", 2.0, 0.13, 1),
    "XMND2": ("nmos", 0.5, 0.13, 1),
    "XMND3": ("nmos", 0.5, 0.13, 1),
}
# HBT rows: each instance is a separate npn13G2 of Nx emitters
HBT_ROWS = {"XQC": ["XQC"], "XQ1": ["XQ1A", "XQ1B", "XQ1C", "XQ1D"],
            "XQR": ["XQRA", "XQRB", "XQRC", "XQRD"]}
HBT_NX = {"XQC": 1, "XQ1": 2, "XQR": 2}
RPPD = {"XRD": (1.0, 1.0), "XRE": (44.0, 1.0)}
# MIM plates: (w, l, top plate net, bottom plate net)
MIM = {
    "XCD": (18.0, 18.0, "base", "drive"),
    "XCG": (52.0, 52.0, "vreg", "vss"),
    "XCB": (80.0, 80.0, "prebias", "vss"),
    "XCV": (36.5, 36.5, "vdd", "vss"),
}
# Split XCB into plates side by side, since MIM.g allows 5625 um2 a device; LVS adds them back
PLATES = {"XCB": 2}
PLATE_GAP = 2.0

# Sheet and via resistances from the kit's typical interconnect file
# (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ and RPV)
SHEET = {"Metal1": 0.110, "Metal2": 0.088}
VIA1_OHM = 9.0

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pulse_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*PIN_TEXT[layer])).insert(pya.DText(text, x, y))


def cut_array(cut, x1, y1, x2, y2):
    if cut == "TopVia1":
        size, space, enclosure = 0.42, 0.42, 0.42
    else:
        size, space, enclosure = 0.19, 0.29, 0.05
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cut, x, y, x + size, y + size)
    return columns * rows


def stack(bottom, upper, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cut_array(CUTS[index], x1, y1, x2, y2)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("SG13_dev has no PCell " + name)
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def um(value):
    return "%gu" % value


class Mos:
    """Outer strips run away from the channel to a rail or an outer bar. Inner strips
    cross the gate bar to the inner bar. The gate contact sits left of the inner bar."""

    def __init__(self, name, x, y, mirror, outer_reach, diode=False):
        kind, w, l, ng = MOS[name]
        cell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": ng})
        self.trans = pya.DCplxTrans(1.0, 0, mirror, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        pitch = l + 0.38
        wf = w / ng
        self.right = x + ng * pitch + 0.3
        strips = [0.07 + k * pitch for k in range(ng + 1)]
        inner = strips[1::2]
        outer = strips[0::2]

        # join the gates
        for k in range(ng):
            self.draw("GatPoly", 0.34 + k * pitch, wf, 0.34 + k * pitch + l, wf + 0.48)
        self.draw("GatPoly", -0.65, wf + 0.18, 0.34 + (ng - 1) * pitch + l, wf + 0.48)
        self.draw("Cont", -0.53, wf + 0.25, -0.37, wf + 0.41)
        self.gate = self.draw("Metal1", -0.65, wf + 0.13, -0.25, wf + 0.6)
        self.gate_x = x - 0.45

        # join the inner strips
        for strip in inner:
            self.draw("Metal1", strip, wf, strip + 0.16, wf + 1.1)
        right = max(inner[-1] + 0.16, inner[0] + 0.33)
        self.inner = self.draw("Metal1", inner[0] - 0.17, wf + 0.7, right, wf + 1.1)
        self.inner_x = x + inner[0] + 0.08
        self.inner_strip = x + inner[0]
        if diode:
            self.draw("Metal1", -0.65, wf + 0.13, -0.25, wf + 1.1)
            self.draw("Metal1", -0.65, wf + 0.7, right, wf + 1.1)

        # join the outer strips
        for strip in outer:
            self.draw("Metal1", strip, -outer_reach, strip + 0.16, 0)
        outer_x = (strips[0] + strips[1]) / 2 + 0.08
        right = max(outer[-1] + 0.16, outer_x + 0.25)
        self.outer = self.draw("Metal1", outer[0] - 0.09, -outer_reach - 0.4, right, -outer_reach)
        self.outer_x = x + outer_x

    def draw(self, layer, x1, y1, x2, y2):
        shape = self.trans * pya.DBox(x1, y1, x2, y2)
        box(layer, shape.left, shape.bottom, shape.right, shape.top)
        return shape


def centre_y(shape):
    return (shape.bottom + shape.top) / 2


def via1(x, y):
    box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stub(x, y, track_y):
    """Via1 at a terminal pad and a Metal2 drop to the track on Metal3."""
    via1(x, y)
    box("Metal2", x - 0.2, min(y, track_y) - 0.2, x + 0.2, max(y, track_y) + 0.2)
    box("Via2", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
    box("Metal3", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)


def riser(x, y):
    """Via3 from a Metal4 column down to a Metal3 track."""
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Floor plan
RAIL_VDD = (47.0, 48.5)
STRAP = (61.0, 64.0)
CELL_RIGHT = 181.0
VSS_EDGE_X = 173.0
# Keep vbp between quiet nets: a pd track beside it coupled the oscillator's edges onto the
# mirror gates through about 6 fF. vreg and prebias run left under the drive stack, so they
# stay below it.
TRACK = {"vreg": 51.3, "pdb": 52.0, "pd": 52.7, "prebias": 53.4, "vref": 54.1, "vbp": 54.8,
         "rep": 55.5, "gref": 56.2, "sink": 56.9, "shift": 57.6, "boost": 58.3, "bsw": 59.0,
         "lvs": 59.7}
# drive reaches XMPD at the left end of the PMOS row, clear of the other tracks
DRIVE_TRACK = 57.6
CHAIN_BAR = 52.7
# XMP3's well is on vreg, so it stands apart from the vdd wells by NW.b1 and NBL.d
XMP3_GAP = 3.0
BIAS_P_Y = 49.5
BIAS_N_TOP = 59.5
BIAS_P_LEFT = 32.0
MIM_TOP = 44.0
HBT_Y = 71.0
EMITTER_PITCH = 1.85
DEVICE_PITCH = 9.55
HBT_X = {"XQC": 23.0, "XQ1": 33.0, "XQR": 72.2}
REFERENCE_Y = 66.0
PREBIAS_X = HBT_X["XQC"] + 0.8
CLAMP_X = HBT_X["XQC"] - 3.6


def row_right(name):
    """Last emitter of an HBT row."""
    devices = len(HBT_ROWS[name])
    return HBT_X[name] + (devices - 1) * DEVICE_PITCH + (HBT_NX[name] - 1) * EMITTER_PITCH


REPLICA_X = row_right("XQR") + 1.55

print("pulse_core: placing the MIMs")
mims = {}
for name, origin in {"XCG": (2.0, MIM_TOP - MIM["XCG"][1]),
                     "XCB": (57.0, MIM_TOP - MIM["XCB"][1]),
                     "XCV": (142.0, MIM_TOP - MIM["XCV"][1]), "XCD": (0.5, 68.0)}.items():
    w, l, top_net, bottom_net = MIM[name]
    plates = PLATES.get(name, 1)
    for plate in range(plates):
        plate_x = origin[0] + plate * (w / plates + PLATE_GAP)
        pcell("cmim", {"w": um(w / plates), "l": um(l)}, plate_x, origin[1])
    mims[name] = origin

# join the split plates across their gaps
for name, plates in PLATES.items():
    w, l = MIM[name][:2]
    x0, y0 = mims[name]
    for plate in range(1, plates):
        gap = x0 + plate * (w / plates + PLATE_GAP) - PLATE_GAP
        box("TopMetal1", gap - 1.0, y0 + l / 2 - 2.0, gap + PLATE_GAP + 1.0, y0 + l / 2 + 2.0)
        box("Metal5", gap, y0, gap + PLATE_GAP, y0 + l)

print("pulse_core: placing the inverter chain")
chain = [("XMP1", "XMN1"), ("XMP2", "XMN2"), ("XMP3", "XMN3")]
x = 4.0
stages = []
for p_name, n_name in chain:
    p_finger = MOS[p_name][1] / MOS[p_name][3]
    n_finger = MOS[n_name][1] / MOS[n_name][3]
    p_y = CHAIN_BAR - 0.7 - p_finger
    n_y = CHAIN_BAR + 1.1 + n_finger
    pmos = Mos(p_name, x, p_y, False, p_y - RAIL_VDD[1])
    nmos = Mos(n_name, x, n_y, True, 56.7 - n_y)
    box("Metal1", x - 0.65, pmos.gate.bottom, x - 0.25, nmos.gate.top)
    stages.append((x, pmos, nmos))
    x = max(pmos.right, nmos.right) + (XMP3_GAP if p_name == "XMP2" else 1.6)
chain_right = max(stages[-1][1].right, stages[-1][2].right)
xmp2 = stages[1][1]
xmp3_x, xmp3, _ = stages[-1]
box("NWell", 3.0, RAIL_VDD[0] - 0.1, xmp2.right + 0.31, CHAIN_BAR - 0.7)
box("NWell", xmp3_x - 0.31, RAIL_VDD[0] - 0.1, chain_right + 0.31, CHAIN_BAR - 0.7)
# XMN3's sources stay off the strap, since they go to the footer
box("Metal1", 3.9, 56.6, stages[-1][0] - 1.2, STRAP[0])

# join each output to the next input
for (x1, pmos, nmos), (x2, _, _) in zip(stages, stages[1:]):
    box("Metal1", pmos.inner.left, CHAIN_BAR, x2 - 0.25, CHAIN_BAR + 0.4)
box("Metal1", 0.3, CHAIN_BAR, stages[0][0] - 0.25, CHAIN_BAR + 0.4)
label("Metal1", "edge", 1.0, CHAIN_BAR + 0.2)

print("pulse_core: placing the footer")
# XMNF stands on XMN3's source bar, its drain strip down onto the bar and its source up to the strap
xmn3 = stages[-1][2]
footer_y = xmn3.outer.top + 0.6
footer = Mos("XMNF", xmn3.outer.left + 0.8, footer_y, False, 0.6)
box("Metal1", footer.inner.left, footer.inner.bottom, footer.inner.right, STRAP[0])

print("pulse_core: drawing the rails")
# The rail under XMP3 is cut out and carries vreg to its sources and to its own well's tap
box("Metal1", 0.0, RAIL_VDD[0], xmp3_x - 0.6, RAIL_VDD[1])
box("Metal1", xmp3_x - 0.2, RAIL_VDD[0], xmp3.right, RAIL_VDD[1])
box("Metal1", xmp3.right + 0.4, RAIL_VDD[0], CELL_RIGHT, RAIL_VDD[1])

# join the vdd pieces below the cut
box("Metal1", 10.0, RAIL_VDD[0] - 2.0, xmp3.right + 1.4, RAIL_VDD[0] - 1.0)
box("Metal1", 10.0, RAIL_VDD[0] - 2.0, 11.0, RAIL_VDD[0])
box("Metal1", xmp3.right + 0.4, RAIL_VDD[0] - 2.0, xmp3.right + 1.4, RAIL_VDD[0])

# vss strap
box("Metal1", 0.0, STRAP[0], CELL_RIGHT, STRAP[1])
box("Metal2", 0.0, STRAP[0], CELL_RIGHT, STRAP[1])
for x1, x2 in [(4.0, VSS_EDGE_X - 0.5), (VSS_EDGE_X + 2.5, CELL_RIGHT - 2.0)]:
    cut_array("Via1", x1, STRAP[0], x2, STRAP[1] - 0.8)
label("Metal1", "vdd", 10.0, sum(RAIL_VDD) / 2)

print("pulse_core: drawing the drive node")
drive_x = (chain_right + 0.6, chain_right + 1.6)
box("Metal1", xmp3.inner.left, CHAIN_BAR, drive_x[1], CHAIN_BAR + 0.4)
box("Metal1", drive_x[0], CHAIN_BAR, drive_x[1], 58.0)
stack("Metal1", "Metal5", drive_x[0], 56.6, drive_x[1], 58.0)
box("Metal5", drive_x[0], 56.6, drive_x[1], 66.7)
box("Metal5", 15.0, 65.5, drive_x[1], 66.7)
box("Metal5", 15.0, 65.5, 17.0, 68.0)

print("pulse_core: placing the bias devices")
# name, outer strips on the rail, diode
BIAS_P = [("XMPD", False, False), ("XMPI", True, False), ("XMPP", True, False), ("XMPU", True, False),
          ("XMPFV", False, False), ("XMPG", True, False), ("XMPT", True, False),
          ("XMPLV", False, True), ("XMPR1", True, False), ("XMPR2", True, False),
          ("XMPL", False, True), ("XMPF", False, False), ("XMPFS", True, False),
          ("XMPB", True, False), ("XMPS", True, False), ("XMPBS", True, False)]
BIAS_N = [("XMNI", True, False), ("XMND1", True, False), ("XMNB", False, False),
          ("XMNBD", False, True), ("XMND2", True, False), ("XMNL", True, False),
          ("XMNS", True, True), ("XMND3", True, False), ("XMNLV", False, False),
          ("XMNLS", True, False)]


def row(devices, x, y, mirror, rail_reach, free_reach):
    placed = {}
    for name, to_rail, diode in devices:
        x += 0.65
        placed[name] = Mos(name, x, y, mirror, rail_reach if to_rail else free_reach, diode)
        x = placed[name].right + 1.0
    return placed, x


# Free outer bars stop 0.3 um off the rail and 0.6 um off the strap. The NMOS row starts
# right of the PMOS row, so no stub of one row runs into a stub of the other.
bias_p, p_right = row(BIAS_P, BIAS_P_LEFT, BIAS_P_Y, False, BIAS_P_Y - RAIL_VDD[1], 0.3)
bias_n, n_right = row(BIAS_N, p_right + 1.7, BIAS_N_TOP, True, STRAP[0] - BIAS_N_TOP + 0.1, 0.5)
box("NWell", BIAS_P_LEFT - 1.0, RAIL_VDD[0] - 0.1, p_right - 0.5, BIAS_P_Y + 1.0)
assert n_right < CELL_RIGHT - 1.0

print("pulse_core: placing the reference diodes")
# XMNH's drain strip is on its right, next to XMNG's source strip, so mid joins on Metal1
reference_x = REPLICA_X + 4.0
xmnh = Mos("XMNH", reference_x, REFERENCE_Y, False, REFERENCE_Y - STRAP[1] + 0.1, diode=True)
xmng = Mos("XMNG", xmnh.right + 1.65, REFERENCE_Y, False, 0.5, diode=True)
box("Metal1", xmnh.inner_strip, xmng.outer.bottom, xmnh.inner_strip + 0.16, REFERENCE_Y + 0.2)
box("Metal1", xmnh.inner_strip, xmng.outer.bottom, xmng.outer.right, xmng.outer.top)
vref_x = xmng.inner_x

# tap the substrate and the wells
# Leave 2 um between the ntap1 pieces, which keeps their nBuLay 1.5 um apart (NBL.b)
for x1 in range(4, int(CELL_RIGHT) - 4, 32):
    pcell("ptap1", {"w": um(min(30.0, CELL_RIGHT - 3.0 - x1)), "l": um(1.0)}, x1, 62.0)
ntaps = [(4.0, 10.0), (xmp3_x + 0.5, xmp3.right - 0.5)]
x1 = BIAS_P_LEFT
while x1 < p_right - 3.0:
    ntaps.append((x1, min(x1 + 20.0, p_right - 1.0)))
    x1 += 22.0
for x1, x2 in ntaps:
    pcell("ntap1", {"w": um(x2 - x1), "l": um(1.0)}, x1, 47.25)

# route the bias nets on the Metal3 tracks
taps = {
    "vreg": [(bias_p["XMPP"], "inner"), (bias_p["XMPG"], "inner"), (bias_p["XMPFV"], "inner"),
             (bias_p["XMPD"], "outer")],
    "pd": [(bias_p["XMPI"], "gate"), (bias_p["XMPBS"], "gate")] + [(bias_n[name], "gate")
                                        for name in ("XMNI", "XMND1", "XMND2", "XMND3")],
    "vbp": [(bias_p[name], "gate")
            for name in ("XMPT", "XMPG", "XMPR1", "XMPR2", "XMPFS", "XMPB", "XMPS")],
    "rep": [(bias_p["XMPR1"], "inner"), (bias_p["XMPR2"], "inner"), (bias_p["XMPL"], "outer"),
            (bias_n["XMNBD"], "outer")],
    "prebias": [(bias_p["XMPF"], "inner"), (bias_p["XMPFS"], "inner"), (bias_n["XMND1"], "inner"),
                (bias_n["XMNB"], "inner")],
    "sink": [(bias_p["XMPS"], "inner"), (bias_n["XMNL"], "gate"), (bias_n["XMNS"], "inner"),
             (bias_n["XMND3"], "inner"), (bias_n["XMNLV"], "gate")],
    "shift": [(bias_p["XMPL"], "gate"), (bias_p["XMPF"], "gate"), (bias_n["XMNL"], "inner")],
    "boost": [(bias_p["XMPB"], "inner"), (bias_n["XMNB"], "gate"), (bias_n["XMNBD"], "inner"),
              (bias_n["XMND2"], "inner")],
    "pdb": [(bias_p["XMPI"], "inner"), (bias_p["XMPP"], "gate"), (bias_p["XMPU"], "gate"),
            (bias_p["XMPD"], "gate"), (bias_n["XMNI"], "inner"), (bias_n["XMNLS"], "gate"),
            (footer, "gate")],
    "bsw": [(bias_n["XMNB"], "outer"), (bias_p["XMPBS"], "inner")],
    "lvs": [(bias_n["XMNLV"], "outer"), (bias_n["XMNLS"], "inner")],
    "vref": [(bias_p["XMPT"], "inner"), (bias_p["XMPLV"], "outer")],
    "gref": [(bias_p["XMPLV"], "gate"), (bias_p["XMPU"], "inner"), (bias_p["XMPFV"], "gate"),
             (bias_n["XMNLV"], "inner")],
}
# Metal4 columns land on their tracks through Via3
BYPASS_X = bias_p["XMPL"].inner_x
risers = {"vreg": [CLAMP_X], "prebias": [BYPASS_X], "rep": [REPLICA_X], "vref": [vref_x]}
for net, terminals in taps.items():
    xs = []
    for device, terminal in terminals:
        pad = getattr(device, terminal)
        x = getattr(device, terminal + "_x")
        stub(x, centre_y(pad), TRACK[net])
        xs.append(x)
    for x in risers.get(net, []):
        riser(x, TRACK[net])
        xs.append(x)
    if net == "prebias":
        xs.append(PREBIAS_X)
    box("Metal3", min(xs) - 0.2, TRACK[net] - 0.2, max(xs) + 0.2, TRACK[net] + 0.2)
label("Metal2", "vbp", bias_p["XMPR1"].gate_x, TRACK["vbp"])
label("Metal2", "pd", bias_n["XMND1"].gate_x, TRACK["pd"])

# Take the follower drains up to the strap on Metal4, since Metal2 there would run into the
# stubs beside them.
for name in ("XMPF", "XMPFV"):
    follower = bias_p[name]
    stack("Metal1", "Metal4", follower.outer_x - 0.2, centre_y(follower.outer) - 0.2,
          follower.outer_x + 0.2, centre_y(follower.outer) + 0.2)
    box("Metal4", follower.outer_x - 0.2, centre_y(follower.outer), follower.outer_x + 0.2, 62.7)
    stack("Metal2", "Metal4", follower.outer_x - 0.2, 62.3, follower.outer_x + 0.2, 62.7)

# take drive over to XMPD
xmpd = bias_p["XMPD"]
stub(xmpd.inner_x, centre_y(xmpd.inner), DRIVE_TRACK)
box("Metal3", drive_x[0], DRIVE_TRACK - 0.2, xmpd.inner_x + 0.2, DRIVE_TRACK + 0.2)

# take vref down from XMNG to its track
stack("Metal1", "Metal4", vref_x - 0.2, centre_y(xmng.inner) - 0.2,
      vref_x + 0.2, centre_y(xmng.inner) + 0.2)
box("Metal4", vref_x - 0.2, TRACK["vref"], vref_x + 0.2, centre_y(xmng.inner))

print("pulse_core: placing the impulse stage")
for group, devices in HBT_ROWS.items():
    for index, name in enumerate(devices):
        pcell("npn13G2", {"Nx": HBT_NX[group]}, HBT_X[group] + index * DEVICE_PITCH, HBT_Y)
q1 = HBT_X["XQ1"]
qr = HBT_X["XQR"]
qc = HBT_X["XQC"]
q1_right = row_right("XQ1")

# join the bases and the collectors of each row across its gaps
for group in ("XQ1", "XQR"):
    box("Metal1", HBT_X[group] - 0.975, HBT_Y - 1.26, row_right(group) + 0.975, HBT_Y - 1.02)
    box("Metal1", HBT_X[group] - 0.925, HBT_Y + 1.02, row_right(group) + 0.925, HBT_Y + 1.46)

# R_E under the emitters, its low end in the strap
# R_D's clearance fixes R_E's left end, so R_E runs past XQ1 to the right, toward XQR.
re_w, re_l = RPPD["XRE"]
re_x = q1 - 6.525
re_y = STRAP[1] + 0.3
pcell("rppd", {"w": um(re_w), "l": um(re_l), "b": 0}, re_x, re_y)
assert re_x + re_w + 0.5 < qr - 0.925
pad = (re_x + 0.02, re_y + re_l + 0.13, re_x + re_w - 0.02, 67.4)
box("Metal1", *pad)
vias = cut_array("Via1", *pad)
box("Metal2", *pad)
sheet = (q1 - 0.925, pad[1], q1_right + 0.925, HBT_Y + 0.77)
box("Metal2", *sheet)

# sum the emitter path
# The sheet is taken at the emitters' own width over its whole length, although it spans the
# gaps between the devices too, so the Metal2 term is an upper bound.
emitter_width = len(HBT_ROWS["XQ1"]) * HBT_NX["XQ1"] * EMITTER_PITCH
emitter_centre = HBT_Y
via_centre = (pad[1] + pad[3]) / 2
pin_centre = re_y + re_l + 0.28
low_pin_centre = re_y - 0.28
vss_label_y = sum(STRAP) / 2
path = [
    ("Metal2 sheet", SHEET["Metal2"] * (emitter_centre - via_centre) / emitter_width),
    ("%d Via1" % vias, VIA1_OHM / vias),
    ("Metal1 pad", SHEET["Metal1"] * (via_centre - pin_centre) / (pad[2] - pad[0])),
    ("Metal1 strap", SHEET["Metal1"] * (low_pin_centre - vss_label_y) / (pad[2] - pad[0])),
]
for part, ohm in path:
    print("pulse_core: emitter path %-14s %.4f ohm" % (part, ohm))
print("pulse_core: emitter path resistance, R_E excluded: %.3f ohm" % sum(ohm for _, ohm in path))
label("Metal1", "vss", re_x + re_w / 2, vss_label_y)

# collector short, out on the collector bar
box("Metal2", q1 - 0.925, HBT_Y + 1.02, q1_right + 0.925, HBT_Y + 1.46)
cut_array("Via1", q1 - 0.925, HBT_Y + 1.02 - 0.025, q1_right + 0.925, HBT_Y + 1.46 + 0.025)
label("Metal1", "out", (q1 + q1_right) / 2, HBT_Y + 1.24)

print("pulse_core: drawing the replica")
qr_right = row_right("XQR")
box("Metal2", qr - 0.925, STRAP[1] - 0.5, qr_right + 0.925, HBT_Y + 0.77)
box("Metal1", qr_right + 0.925, HBT_Y - 1.26, qr_right + 1.9, HBT_Y - 1.02)
box("Metal1", qr_right + 0.875, HBT_Y + 1.02, qr_right + 1.9, HBT_Y + 1.46)
box("Metal1", qr_right + 1.2, HBT_Y - 1.26, qr_right + 1.9, HBT_Y + 1.46)
stack("Metal1", "Metal4", REPLICA_X - 0.35, HBT_Y - 0.6, REPLICA_X + 0.35, HBT_Y + 0.6)
box("Metal4", REPLICA_X - 0.35, TRACK["rep"] - 0.2, REPLICA_X + 0.35, HBT_Y + 0.6)

print("pulse_core: drawing the base node")
# XQ1 base out to the left, into the Metal2 patch that holds the clamp emitter
box("Metal1", q1 - 2.3, HBT_Y - 1.26, q1 - 0.975, HBT_Y - 1.02)
box("Metal1", q1 - 2.3, HBT_Y - 1.5, q1 - 1.3, HBT_Y - 0.4)
cut_array("Via1", q1 - 2.3, HBT_Y - 1.5, q1 - 1.3, HBT_Y - 0.4)
patch = (qc + 0.5, HBT_Y - 1.5, q1 - 1.3, HBT_Y + 0.77)
box("Metal2", *patch)
base_stack = (q1 - 5.7, HBT_Y - 1.5, q1 - 3.3, HBT_Y + 0.9)
stack("Metal2", "TopMetal1", *base_stack)
cd_x, cd_y = mims["XCD"]
box("TopMetal1", cd_x + 7.0, base_stack[1], base_stack[2], base_stack[3])

# R_D across under the clamp, base on its right end, pre-bias on its left
# Keep R_D's implant 0.6 um clear of R_E, which is wider than XQ1
rd_w, rd_l = RPPD["XRD"]
rd_x, rd_y = q1 - 7.9, STRAP[1] + 1.5
pcell("rppd", {"w": um(rd_w), "l": um(rd_l), "b": 0}, rd_x, rd_y, 90)
rd_base_x = rd_x + 0.28
rd_pre_x = rd_x - rd_l - 0.28
box("Metal2", rd_base_x - 0.2, rd_y + 0.1, rd_base_x + 0.2, patch[1] + 0.1)
box("Metal1", rd_base_x - 0.2, rd_y + 0.1, rd_base_x + 0.2, rd_y + 0.9)
cut_array("Via1", rd_base_x - 0.2, rd_y + 0.1, rd_base_x + 0.2, rd_y + 0.9)

print("pulse_core: drawing the pre-bias node")
box("Metal1", rd_pre_x - 0.25, rd_y + 0.1, rd_pre_x + 0.25, HBT_Y - 1.02)
stack("Metal1", "Metal3", PREBIAS_X - 0.35, rd_y + 1.2, PREBIAS_X + 0.35, rd_y + 2.4)
box("Metal3", PREBIAS_X - 0.25, TRACK["prebias"] - 0.2, PREBIAS_X + 0.25, rd_y + 2.4)

print("pulse_core: tying the clamp collector to vreg")
assert xmp3_x + 0.4 < CLAMP_X < xmp3.right - 0.6
clamp = (CLAMP_X - 0.6, CLAMP_X + 0.6)
box("Metal1", clamp[0], HBT_Y + 1.01, qc, HBT_Y + 1.25)
stack("Metal1", "Metal4", clamp[0], HBT_Y + 0.5, clamp[1], HBT_Y + 1.7)
box("Metal4", clamp[0], RAIL_VDD[0], clamp[1], HBT_Y + 1.7)
stack("Metal1", "Metal4", clamp[0], RAIL_VDD[0], clamp[1], RAIL_VDD[1])

print("pulse_core: joining the MIM plates")
# top plates out on TopMetal1, down through a stack
box("TopMetal1", 16.0, MIM_TOP - 4.0, 18.0, RAIL_VDD[1])
stack("Metal1", "TopMetal1", 16.0, 46.4, 18.0, RAIL_VDD[1])
box("TopMetal1", BYPASS_X - 1.0, MIM_TOP - 4.0, BYPASS_X + 1.0, 46.8)
stack("Metal4", "TopMetal1", BYPASS_X - 1.0, 45.0, BYPASS_X + 1.0, 46.8)
box("Metal4", BYPASS_X - 0.2, 45.0, BYPASS_X + 0.2, TRACK["prebias"])
xcv_x = mims["XCV"][0]
box("TopMetal1", xcv_x + 12.0, MIM_TOP - 2.5, xcv_x + 14.0, RAIL_VDD[1])
stack("Metal1", "TopMetal1", xcv_x + 12.0, 46.4, xcv_x + 14.0, RAIL_VDD[1])

# bottom plates joined on Metal5 and up to the strap at both edges
for name in ("XCG", "XCB"):
    right = mims[name][0] + MIM[name][0] + (PLATES.get(name, 1) - 1) * PLATE_GAP
    box("Metal5", right, 10.0, right + 3.0, 30.0)
for x1 in (1.4, VSS_EDGE_X):
    box("Metal5", x1, 38.0, x1 + 2.0, STRAP[1] - 0.5)
    stack("Metal2", "Metal5", x1, STRAP[0] + 0.5, x1 + 2.0, STRAP[1] - 0.5)
    cut_array("Via1", x1, STRAP[0] + 0.5, x1 + 2.0, STRAP[1] - 0.5)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/pulse_core.gds")
print("pulse_core: wrote build/gds/pulse_core.gds")
