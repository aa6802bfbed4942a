# ==============================================================================
# ramp_pair.py    layout of both ramp converters and level shifters
# ==============================================================================
# Run with:  klayout -zz -r layout/ramp_pair.py   (KLAYOUT_PATH set to the kit)
# Writes build/gds/ramp_pair.gds, or the path in $RAMP_PAIR_GDS.

import os
import pya

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYER = {
    "activ":   (1, 0),   "poly":    (5, 0),   "cont":    (6, 0),
    "m1":      (8, 0),   "psd":     (14, 0),  "nwell":   (31, 0),
    "tgo":     (44, 0),  "via1":    (19, 0),  "m2":      (10, 0),
    "via2":    (29, 0),  "m3":      (30, 0),  "via3":    (49, 0),
    "m4":      (50, 0),  "via4":    (66, 0),  "m5":      (67, 0),
    "topvia1": (125, 0), "tm1":     (126, 0), "m3pin":   (30, 2),
    "m3text":  (30, 25),
}

PITCH      = 0.42    # channel track pitch, Metal3
VIA        = 0.19
RING       = 0.36    # tap ring width
RING_GAP   = 1.2     # device edge to ring
DEVICE_GAP = 0.6
GROUP_GAP  = 6.5     # wells of different nets 1.8 apart, beyond both rings
TRACK0     = 2.0     # first track above the NMOS diffusion edge

PCELL = {"nh": "nmosHV", "ph": "pmosHV", "nl": "nmos", "pl": "pmos"}

# ------------------------------------------------------------------------------
# Device sizes: name, kind, w, l, drain, gate, source, parts
# ------------------------------------------------------------------------------
# Each block's sizes follow its schematic. parts > 1 draws the device as
# that many equal single-finger devices, which LVS merges again.
COMPARATOR = """
XMT1   ph  4    8     TS1   VBP   VDDA  1
XMTC1  ph  4    4     TAIL  VBPC  TS1   1
XMT2   ph  4    8     TS2   VBP   VDDA  1
XMTC2  ph  4    4     TAIL  VBPC  TS2   1
XMT3   ph  4    8     TS3   VBP   VDDA  1
XMTC3  ph  4    4     TAIL  VBPC  TS3   1
XMT4   ph  4    8     TS4   VBP   VDDA  1
XMTC4  ph  4    4     TAIL  VBPC  TS4   1
XMT5   ph  4    8     TS5   VBP   VDDA  1
XMTC5  ph  4    4     TAIL  VBPC  TS5   1
XMT6   ph  4    8     TS6   VBP   VDDA  1
XMTC6  ph  4    4     TAIL  VBPC  TS6   1
XMT7   ph  4    8     TS7   VBP   VDDA  1
XMTC7  ph  4    4     TAIL  VBPC  TS7   1
XM1    ph  4    0.5   D1    INP   TAIL  2
XM2    ph  4    0.5   D2    INN   TAIL  2
XM3A   nh  0.66 0.45  D1    D1    N3    1
XM3B   nh  0.66 0.45  N3    D1    VSS   1
XM4A   nh  0.66 0.45  D2    D2    N4    1
XM4B   nh  0.66 0.45  N4    D2    VSS   1
XM3XA  nh  0.4  0.45  D1    D2    N3X   1
XM3XB  nh  0.4  0.45  N3X   D2    VSS   1
XM4XA  nh  0.4  0.45  D2    D1    N4X   1
XM4XB  nh  0.4  0.45  N4X   D1    VSS   1
XM5    nh  0.33 0.45  P1    D1    VSS   1
XM6    nh  0.5  0.45  O2    D2    VSS   1
XM7    ph  0.3  0.45  P1    P1    VDDA  1
XM8    ph  0.45 0.45  O2    P1    VDDA  1
XMON   nh  0.3  0.45  CMP   O2    VSS   1
XMOP   ph  0.6  0.45  CMP   O2    VDDA  1
XMPD   ph  0.3  0.45  O2    RUNH  VDDA  1
"""

CONVERTER = """
XMC    ph  8.2  16    CS     VBP    VDDA   2
XMCC   ph  8.2  8     CHARGE VBPC   CS     2
XSA    ph  1    1     RAMPA  STEERA CHARGE 1
XSB    ph  1    1     RAMPB  STEERB CHARGE 1
XRA    nh  0.5  0.45  RAMPA  RESETA VSS    1
XRB    nh  0.5  0.45  RAMPB  RESETB VSS    1
XTAN   nh  0.6  0.45  INP    SEL0   RAMPA  1
XTAP   ph  0.6  0.45  INP    SEL0B  RAMPA  1
XTVNN  nh  0.6  0.45  INN    SEL0   VIN    1
XTVNP  ph  0.6  0.45  INN    SEL0B  VIN    1
XTBN   nh  0.6  0.45  INN    SEL1   RAMPB  1
XTBP   ph  0.6  0.45  INN    SEL1B  RAMPB  1
XTVPN  nh  0.6  0.45  INP    SEL1   VIN    1
XTVPP  ph  0.6  0.45  INP    SEL1B  VIN    1
XDNN   nh  0.3  0.45  VIN    SEL0B  VIN    1
XDNP   ph  0.3  0.45  VIN    SEL0   VIN    1
XDPN   nh  0.3  0.45  VIN    SEL1B  VIN    1
XDPP   ph  0.3  0.45  VIN    SEL1   VIN    1
"""

# gates of the phase driver: transistor, kind, w, l, drain, gate, source
GATE = {
    "inv": """
MN  nh 0.5 0.45  Y A VSS
MP  ph 1   0.45  Y A VDDA
""",
    "slow_inv": """
MN  nh 0.3 2     Y A VSS
MP  ph 0.6 2     Y A VDDA
""",
    "nand2": """
MNA nh 1   0.45  Y A X
MNB nh 1   0.45  X B VSS
MPA ph 1   0.45  Y A VDDA
MPB ph 1   0.45  Y B VDDA
""",
    "nor2": """
MNA nh 0.5 0.45  Y A VSS
MNB nh 0.5 0.45  Y B VSS
MPA ph 2   0.45  X A VDDA
MPB ph 2   0.45  Y B X
""",
}

# phase driver instances: name, gate, Y, A, B
PHASE_DRIVER = """
XPH1  nand2     PHASEB  CMP     RUNH
XPH2  inv       PHASE   PHASEB  -
XDL1  slow_inv  DL1     PHASE   -
XDL2  slow_inv  DELAYED DL1     -
XSA1  nand2     AON     PHASE   DELAYED
XSA2  inv       STEERA  AON     -
XRA1  nand2     RESETA  AON     RUNH
XSB1  nor2      STEERB  PHASE   DELAYED
XRB1  nor2      RESETB  PHASE   DELAYED
XSW0  inv       PHB     PHASE   -
XSW1  nor2      SEL0    PHASE   SEL1D
XSW2  nor2      SEL1    PHB     SEL0D
XSW3  inv       SEL0X   SEL0    -
XSW4  inv       SEL0D   SEL0X   -
XSW5  inv       SEL1X   SEL1    -
XSW6  inv       SEL1D   SEL1X   -
XSW7  inv       SEL0B   SEL0    -
XSW8  inv       SEL1B   SEL1    -
"""

# level shifters of ramp_pair
RUN_SHIFTER = """
XNUA   nh  2    0.5   RUNLB  RUN    VSS   1
XNUB   nh  2    0.5   RUNL   VDDD   RUN   1
XPUA   ph  0.5  2     RUNLB  RUNL   VDDA  1
XPUB   ph  0.5  2     RUNL   RUNLB  VDDA  1
XRUNN  nh  0.5  0.45  RUNH   RUNLB  VSS   1
XRUNP  ph  1    0.45  RUNH   RUNLB  VDDA  1
"""

PHASE_SHIFTER = """
XB1N   nh  0.5  0.45  TB     PHASE  VSS   1
XB1P   ph  1    0.45  TB     PHASE  VDDA  1
XN2    nh  0.5  0.45  TD     TB     VSS   1
XP2    ph  2    0.45  TD     TB     VDDD  1
XN3    nl  0.74 0.13  TE     TD     VSS   1
XP3    pl  1.12 0.13  TE     TD     VDDD  1
XN4    nl  0.74 0.13  OSC    TE     VSS   1
XP4    pl  1.12 0.13  OSC    TE     VDDD  1
"""

# bias decoupling, gate to VDDA
CENTRE = """
XDBP   ph  10   10    VDDA   VBP    VDDA  1
XDBC   ph  10   10    VDDA   VBPC   VDDA  1
"""

RAMP_CAP  = (31.6, 31.6)
INPUT_CAP = (58.0, 58.0)


def table(text):
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, d, g, s, parts = line.split()
        devices[name] = dict(kind=kind, w=float(w), l=float(l), d=d, g=g, s=s, parts=int(parts))
    return devices


def phase_driver():
    devices = {}
    for line in PHASE_DRIVER.strip().splitlines():
        inst, gate, y, a, b = line.split()
        pins = {"Y": y, "A": a, "B": b, "X": inst + "_X", "VSS": "VSS", "VDDA": "VDDA"}
        for row in GATE[gate].strip().splitlines():
            name, kind, w, l, d, g, s = row.split()
            devices[inst + "_" + name] = dict(kind=kind, w=float(w), l=float(l),
                                               d=pins[d], g=pins[g], s=pins[s], parts=1)
    return devices


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LI = {key: layout.layer(*value) for key, value in LAYER.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LI[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def um(value):
    return "%gu" % round(value, 3)


def shapes_of(cell, layer):
    found = []
    for it in cell.begin_shapes_rec(LI[layer]):
        if it.shape().is_box():
            found.append(it.shape().dbox.transformed(it.dtrans()))
    return found


# ------------------------------------------------------------------------------
# One transistor with contacts facing the channel
# ------------------------------------------------------------------------------
# The diffusion edge that faces the channel is at y = 0 of the device frame, the
# diffusion lies below it and the gate contacts above it. Every terminal ends in
# a Via1 with its net, and the block takes each one to its track.
def device(kind, w, l):
    key = (kind, w, l)
    if key in DEVICE_CACHE:
        return DEVICE_CACHE[key]
    cell = layout.create_cell("%s_w%g_l%g" % (PCELL[kind], w, l))
    kit = pcell(PCELL[kind], w=um(w), l=um(l), ng=1)
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans(0, -w)))

    # terminals as the PCell drew them
    strip_x = sorted(set(round(b.center().x, 3) for b in shapes_of(kit, "m1") if b.width() < 0.2))
    gate_x = sorted(set(round(b.center().x, 3) for b in shapes_of(kit, "poly")))
    terminals = []

    for index, x in enumerate(strip_x):
        box(cell, "m1", x - 0.105, -0.45, x + 0.105, 0)
        square(cell, "via1", x, -0.145, VIA / 2)
        terminals.append(("s" if index % 2 == 0 else "d", x, -0.145))

    for x in gate_x:
        half = max(l, 0.3) / 2
        box(cell, "poly", x - half, 0.12, x + half, 0.47)
        box(cell, "poly", x - l / 2, 0, x + l / 2, 0.47)
        square(cell, "cont", x, 0.32, 0.08)
        via_x = x
        if l < 0.45:
            # short gates leave no room for a stub between the strips: the
            # gate contact is taken sideways past the drain
            via_x = strip_x[-1] + 0.415
        box(cell, "m1", min(x, via_x) - 0.145, 0.19, max(x, via_x) + 0.145, 0.52)
        square(cell, "via1", via_x, 0.32, VIA / 2)
        terminals.append(("g", via_x, 0.32))

    bbox = cell.dbbox()
    active = [b.moved(0, -w) for b in shapes_of(kit, "activ")]
    left = min(min(b.left for b in active), min(t[1] for t in terminals) - 0.21)
    right = max(max(b.right for b in active), max(t[1] for t in terminals) + 0.21)
    DEVICE_CACHE[key] = dict(cell=cell, terminals=terminals, left=left, right=right,
                             bottom=bbox.bottom, top=0.52, w=w, hv=kind in ("nh", "ph"))
    return DEVICE_CACHE[key]


DEVICE_CACHE = {}


# ------------------------------------------------------------------------------
# Block: one NMOS row, a channel of Metal3 tracks, one PMOS row
# ------------------------------------------------------------------------------
class Block:
    """Devices in two rows facing one channel.

    Every terminal is joined to its net's track by a straight stub: Metal2 up
    from the NMOS row, Metal4 down from the PMOS row, so stubs from the two
    rows never meet. Tracks are drawn by the top cell from the stub ends.
    """

    def __init__(self, name, devices, tracks, ptop):
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.tracks = tracks
        self.ptop = ptop
        self.stubs = []       # (net, x, y) at the track

    def track_y(self, net):
        return TRACK0 + PITCH * self.tracks[net]

    def stub(self, net, x, y, pmos):
        cell, top = self.cell, self.track_y(net)
        if not pmos:
            box(cell, "m2", x - 0.1, y - 0.145, x + 0.1, top + 0.145)
            square(cell, "via2", x, top, VIA / 2)
        else:
            box(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.575)
            box(cell, "m3", x - 0.1, y - 0.145, x + 0.1, y + 0.575)
            square(cell, "via2", x, y, VIA / 2)
            square(cell, "via3", x, y, VIA / 2)
            box(cell, "m4", x - 0.1, top - 0.145, x + 0.1, y + 0.145)
            square(cell, "via3", x, top, VIA / 2)
        self.stubs.append((net, x, top))

    def row(self, groups, pmos, x=0.0):
        """groups: (tie net, [device names, or '~name' for a dummy tied to tie net])."""
        base = self.ptop if pmos else 0.0
        for tie, names in groups:
            placed, start = [], x
            for entry in names:
                dummy = entry.startswith("~")
                spec = self.devices[entry.lstrip("~")]
                parts = spec["parts"]
                dev = device(spec["kind"], round(spec["w"] / parts, 3), spec["l"])
                if placed:
                    gap = DEVICE_GAP if dev["hv"] == placed[-1][0]["hv"] else 1.6
                    x += gap
                origin = x - dev["left"]
                trans = pya.DTrans(pya.DTrans.M0, origin, base) if pmos else pya.DTrans(origin, base)
                self.cell.insert(pya.DCellInstArray(dev["cell"].cell_index(), trans))
                nets = {"d": spec["d"], "g": spec["g"], "s": spec["s"]}
                for terminal, tx, ty in dev["terminals"]:
                    net = tie if dummy else nets[terminal]
                    y = base - ty if pmos else base + ty
                    self.stub(net, origin + tx, y, pmos)
                placed.append((dev, origin))
                x = origin + dev["right"]
            self.wells(placed, tie, pmos, base, start, x)
            x += GROUP_GAP
        return x

    def wells(self, placed, tie, pmos, base, x0, x1):
        cell = self.cell
        depth = max(-dev["bottom"] for dev, _ in placed) + 0.4
        inner = (x0 - RING_GAP, x1 + RING_GAP)
        sign = 1 if pmos else -1
        near = base - sign * RING_GAP
        far = base + sign * (depth + RING_GAP - 0.8)
        lo, hi = min(near, far), max(near, far)

        # thick oxide over each run of hv devices, implant over the PMOS
        runs = []
        for dev, origin in placed:
            if dev["hv"] and runs and runs[-1][2]:
                runs[-1][1] = origin + dev["right"]
            else:
                runs.append([origin + dev["left"], origin + dev["right"], dev["hv"]])
        for run_x0, run_x1, hv in runs:
            if hv:
                box(cell, "tgo", run_x0, lo + 0.3, run_x1, hi - 0.3)
        if pmos:
            box(cell, "psd", x0 - 0.2, lo + 0.55, x1 + 0.2, hi - 0.55)

        # tap ring
        x_lo, x_hi = inner[0] - RING, inner[1] + RING
        y_lo, y_hi = lo - RING, hi + RING
        sides = [(x_lo, y_lo, x_hi, lo, x_lo, x_hi), (x_lo, hi, x_hi, y_hi, x_lo, x_hi),
                 (x_lo, y_lo, inner[0], y_hi, lo + 0.2, hi - 0.2),
                 (inner[1], y_lo, x_hi, y_hi, lo + 0.2, hi - 0.2)]
        for sx0, sy0, sx1, sy1, c0, c1 in sides:
            box(cell, "activ", sx0, sy0, sx1, sy1)
            box(cell, "m1", sx0, sy0, sx1, sy1)
            if not pmos:
                box(cell, "psd", sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
            count = int((c1 - c0 - 0.16) // 0.36)
            for k in range(count):
                at = c0 + (c1 - c0 - (count - 1) * 0.36) / 2 + k * 0.36
                if sy1 - sy0 < sx1 - sx0:
                    square(cell, "cont", at, (sy0 + sy1) / 2, 0.08)
                else:
                    square(cell, "cont", (sx0 + sx1) / 2, at, 0.08)
        if pmos:
            box(cell, "nwell", x_lo - 0.4, y_lo - 0.4, x_hi + 0.4, y_hi + 0.4)

        # ring ties at both ends of the channel side
        ring_y = (lo - RING / 2) if pmos else (hi + RING / 2)
        for tie_x in (x_lo + RING / 2, x_hi - RING / 2):
            box(cell, "m1", tie_x - 0.145, ring_y - 0.105, tie_x + 0.145, ring_y + 0.105)
            square(cell, "via1", tie_x, ring_y, VIA / 2)
            self.stub(tie, tie_x, ring_y, pmos)


# ------------------------------------------------------------------------------
# Top cell: blocks side by side, tracks joined by name
# ------------------------------------------------------------------------------
class Top:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.points = []      # (net, x, y)
        self.m4 = []

    def place(self, block, x, mirror, names):
        """names maps the block's nets to the top cell's."""
        bbox = block.cell.dbbox()
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, x + bbox.right + bbox.left, 0)
        else:
            trans = pya.DTrans(x, 0)
        self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        for net, sx, sy in block.stubs:
            point = trans * pya.DPoint(sx, sy)
            self.points.append((names(net), point.x, point.y))
        return trans * bbox

    def track_y(self, index):
        return TRACK0 + PITCH * index

    def join(self, net, x, *indices):
        """Metal4 jog at x between tracks of one net."""
        ys = [self.track_y(i) for i in indices]
        box(self.cell, "m4", x - 0.1, min(ys) - 0.2, x + 0.1, max(ys) + 0.2)
        for y in ys:
            square(self.cell, "via3", x, y, VIA / 2)
            self.points.append((net, x, y))

    def reach(self, net, x, index):
        self.points.append((net, x, self.track_y(index)))

    def tracks(self):
        spans = {}
        for net, x, y in self.points:
            key = (net, round(y, 3))
            lo, hi = spans.get(key, (x, x))
            spans[key] = (min(lo, x), max(hi, x))
        by_y = {}
        for (net, y), (lo, hi) in spans.items():
            # a lone stub still needs the Metal3 minimum area
            middle = (lo + hi) / 2
            lo, hi = min(lo, middle - 0.25), max(hi, middle + 0.25)
            box(self.cell, "m3", lo - 0.15, y - 0.1, hi + 0.15, y + 0.1)
            by_y.setdefault(y, []).append((lo - 0.15, hi + 0.15, net))
        for y, segments in by_y.items():
            segments.sort()
            for (a0, a1, an), (b0, b1, bn) in zip(segments, segments[1:]):
                if b0 - a1 < 0.21:
                    raise SystemExit("tracks of %s and %s meet at y = %.3f" % (an, bn, y))
        return spans

    def label(self, net, x, y, layer="m3"):
        box(self.cell, layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(LI[layer + "text"]).insert(pya.DText(net, pya.DTrans(x, y)))

    def name(self, net, x, y, layer="m3"):
        """Text alone, so the net keeps its schematic name but is no port."""
        self.cell.shapes(LI[layer + "text"]).insert(pya.DText(net, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# The top plate leaves the capacitor on a TopMetal1 tab and comes down to
# Metal4 beside the bottom plate. A dummy ties its tab to its own bottom plate.
def capacitor(cell, x, y, w, l, tab_x, dummy=False):
    kit = pcell("cmim", w=um(w), l=um(l))
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans(x, y)))
    tx, top = x + tab_x, y + l
    box(cell, "tm1", tx - 0.9, top - 1.0, tx + 0.9, top + 3.2)
    box(cell, "m5", tx - 0.5, top + 1.6, tx + 0.5, top + 2.8)
    square(cell, "topvia1", tx, top + 2.4, 0.21)
    if dummy:
        box(cell, "m5", tx - 0.5, top, tx + 0.5, top + 2.8)
        return None
    square(cell, "via4", tx, top + 1.85, VIA / 2)
    box(cell, "m4", tx - 0.1, top + 1.6, tx + 0.1, top + 2.1)
    return (tx, top + 1.85)


def line(top, net, x, y, index):
    """Metal4 from a via at (x, y) up to a channel track."""
    track = top.track_y(index)
    box(top.cell, "m4", x - 0.1, y - 0.145, x + 0.1, track + 0.145)
    square(top.cell, "via3", x, track, VIA / 2)
    top.points.append((net, x, track))


# ------------------------------------------------------------------------------
# Channel tracks, bottom to top
# ------------------------------------------------------------------------------
# Ramp and input nets sit at the bottom beside VSS, the phase and switch nets
# at the top beyond the bias and VDDA tracks, so VIN never runs beside a
# switching net. The four ramp nets meet in the centre, so VSS shields run
# between them along the whole block. O2, the comparator's slow node, has
# quiet cascode nodes on both sides, because a neighbour that switches with
# it (P1, CMP) adds Miller capacitance and delay.
TRACKS = """
RAMPA SHIELD1 RAMPB SHIELD2 D1 SHIELD3 D2 VSS VIN INP INN CHARGE TAIL P1 TS1 TS2 O2
TS3 TS4 CMP TS5 TS6 TS7
VBP VBPC VDDA RESETA RESETB STEERA STEERB SEL0 SEL0B SEL1 SEL1B PHASE PHASEB
DL1 DELAYED AON PHB SEL0X SEL0D SEL1X SEL1D XPH1_X XSA1_X XRA1_X XSB1_X
XRB1_X XSW1_X XSW2_X RUNH VDDD
""".split()
INDEX = {net: index for index, net in enumerate(TRACKS)}
PTOP = TRACK0 + PITCH * (len(TRACKS) - 1) + 2.0

# centre and shifter nets reuse tracks that are free in their own span
SHIELDS = [INDEX[name] for name in ("SHIELD1", "SHIELD2", "SHIELD3")]
CENTRE_TRACKS = dict(INDEX, **{"P.RAMPA": INDEX["RAMPA"], "P.RAMPB": INDEX["RAMPB"],
                               "R.RAMPA": INDEX["D1"], "R.RAMPB": INDEX["D2"],
                               "P.CHARGE": INDEX["CHARGE"], "R.CHARGE": INDEX["TS2"],
                               "P.CS": INDEX["P1"], "R.CS": INDEX["TS4"]})
# The tail source tracks end before the loads, whose series nodes reuse them.
CONVERTER_TRACKS = dict(INDEX, N3=INDEX["TS3"], N4=INDEX["TS4"], N3X=INDEX["TS5"], N4X=INDEX["TS6"])
SHIFTER_TRACKS = dict(INDEX, TB=INDEX["TAIL"], TD=INDEX["P1"], TE=INDEX["O2"], OSC=INDEX["CMP"],
                      RUN=INDEX["TAIL"], RUNL=INDEX["P1"], RUNLB=INDEX["O2"])


def converter_block():
    devices = table(CONVERTER)
    del devices["XMC"], devices["XMCC"]
    devices.update(table(COMPARATOR))
    logic = phase_driver()
    devices.update(logic)
    block = Block("converter", devices, CONVERTER_TRACKS, PTOP)

    tails = [name for name in devices if name.startswith("XMT")]
    order = "XPH1 XPH2 XSA1 XSA2 XRA1 XSB1 XRB1 XDL1 XDL2 XSW0 XSW1 XSW2 XSW7 XSW8 XSW3 XSW4 XSW5 XSW6"
    logic = [name for gate in order.split() for name in logic if name.startswith(gate + "_")]
    nmos_logic = [name for name in logic if devices[name]["kind"] == "nh"]
    pmos_logic = [name for name in logic if devices[name]["kind"] == "ph"]

    # tails beside the centre, then the comparator core, the switches and the
    # phase driver, so that every switch drive stays short
    x = block.row([("VDDA", tails)], pmos=True)
    # Loads in one common centroid, upper halves left and lower halves right.
    loads = ["XM3A", "XM4A", "XM3XA", "XM4XA", "XM4XB", "XM3XB", "XM4B", "XM3B"]
    nmos_end = block.row([("VSS", ["~XM3A"] + loads + ["~XM3B",
                                   "XM5", "XM6", "XMON",
                                   "XTAN", "XTVPN", "XDNN", "XDPN", "XTVNN", "XTBN",
                                   "XRA", "XRB"])], pmos=False, x=x)
    pmos_end = block.row([("TAIL", ["~XM1", "XM1", "XM2", "XM2", "XM1", "~XM1"]),
                          ("VDDA", ["XM7", "XM8", "XMPD", "XMOP",
                                    "XTAP", "XTVPP", "XDNP", "XDPP", "XTVNP", "XTBP",
                                    "XSA", "XSB"])], pmos=True, x=x)
    x = max(nmos_end, pmos_end)
    block.row([("VSS", nmos_logic)], pmos=False, x=x)
    block.row([("VDDA", pmos_logic)], pmos=True, x=x)
    return block


def centre_block():
    converter = table(CONVERTER)
    devices = table(CENTRE)
    for side in "PR":
        devices["XMC" + side] = dict(converter["XMC"], d=side + ".CS")
        devices["XMCC" + side] = dict(converter["XMCC"], d=side + ".CHARGE", s=side + ".CS")
    devices["XMC"], devices["XMCC"] = converter["XMC"], converter["XMCC"]
    block = Block("charge_mirrors", devices, CENTRE_TRACKS, PTOP)
    block.row([("VDDA", ["~XMC", "XMCP", "XMCR", "XMCR", "XMCP", "~XMC"]),
               ("VDDA", ["~XMCC", "XMCCP", "XMCCR", "XMCCR", "XMCCP", "~XMCC"]),
               ("VDDA", ["XDBP", "XDBC"])], pmos=True)
    return block


def phase_shifter_block():
    block = Block("phase_shifter", table(PHASE_SHIFTER), SHIFTER_TRACKS, PTOP)
    block.row([("VSS", ["XB1N", "XN2", "XN3", "XN4"])], pmos=False)
    block.row([("VDDA", ["XB1P"]), ("VDDD", ["XP2", "XP3", "XP4"])], pmos=True)
    return block


def run_shifter_block():
    block = Block("run_shifter", table(RUN_SHIFTER), SHIFTER_TRACKS, PTOP)
    block.row([("VSS", ["XNUA", "XNUB", "XRUNN"])], pmos=False)
    block.row([("VDDA", ["XPUA", "XPUB", "XRUNP"])], pmos=True)
    return block


# ------------------------------------------------------------------------------
# ramp_pair
# ------------------------------------------------------------------------------
SHARED = {"VSS", "VDDA", "VDDD", "VBP", "VBPC", "RUNH"}
GAP = 8.0


def side_names(side, vin, osc):
    def names(net):
        if net in SHARED:
            return net
        return {"VIN": vin, "OSC": osc}.get(net, side + "." + net)
    return names


def main():
    top = Top("ramp_pair")
    converter, centre = converter_block(), centre_block()
    phase_shifter, run_shifter = phase_shifter_block(), run_shifter_block()

    # blocks, left to right
    x = 0.0
    area = top.place(run_shifter, x, False, lambda net: net)
    area = top.place(phase_shifter, area.right + GAP, True, side_names("P", "VPTAT", "OSC_PTAT"))
    area = top.place(converter, area.right + GAP, True, side_names("P", "VPTAT", "OSC_PTAT"))
    gap_left = area.right + GAP / 2
    area = top.place(centre, area.right + GAP, False, lambda net: net)
    centre_area = area
    gap_right = area.right + GAP / 2
    area = top.place(converter, area.right + GAP, False, side_names("R", "VREF", "OSC_REF"))
    area = top.place(phase_shifter, area.right + GAP, False, side_names("R", "VREF", "OSC_REF"))

    # right converter's ramp and charge nets step over to their centre tracks
    top.join("R.RAMPA", gap_right - 1.5, INDEX["D1"], INDEX["RAMPA"])
    top.join("R.RAMPB", gap_right - 0.5, INDEX["D2"], INDEX["RAMPB"])
    top.join("R.CHARGE", gap_right + 0.5, INDEX["TS2"], INDEX["CHARGE"])

    # shields over the whole width, tied to VSS in both gaps
    for x in (gap_left + 1.5, gap_right + 3.0):
        top.join("VSS", x, INDEX["VSS"], *SHIELDS)
    for index in SHIELDS:
        top.reach("VSS", 0.0, index)
        top.reach("VSS", area.right, index)

    # ramp capacitors: common centroid, a dummy column at each end
    w, l = RAMP_CAP
    column, row = w + 3.0, l + 5.0
    middle = (centre_area.left + centre_area.right) / 2
    array_x = middle - 2 * column + 1.5
    mim_top = -15.0
    array_y = mim_top - l - row
    order = [[None, "R.RAMPB", "P.RAMPB", None], [None, "P.RAMPA", "R.RAMPA", None]]
    ends = {}
    for r, nets in enumerate(order):
        for c, net in enumerate(nets):
            tab = w / 2 + (3.0 if r == 1 else -3.0 if net else 0.0)
            via = capacitor(top.cell, array_x + c * column, array_y + r * row, w, l, tab,
                            dummy=net is None)
            if via:
                line(top, net, via[0], via[1], CENTRE_TRACKS[net])
                ends[net] = via[0]
        box(top.cell, "m5", array_x, array_y + r * row + l / 2 - 1,
            array_x + 3 * column + w, array_y + r * row + l / 2 + 1)
    for c in (0, 3):
        box(top.cell, "m5", array_x + c * column, array_y, array_x + c * column + w, mim_top)

    # P.RAMPA, the lowest track, gets a VSS line below it across the centre.
    # Every ramp track there then runs between two VSS lines, so both
    # converters carry the same ramp wiring and the period ratio keeps its gain.
    top.join("VSS", gap_left + 1.5, -1, SHIELDS[0])
    top.reach("VSS", ends["P.RAMPA"], -1)

    # bottom plates to VSS
    vss_x, vss_y = array_x + column + 1.0, mim_top + 0.3
    square(top.cell, "via4", vss_x, vss_y, VIA / 2)
    box(top.cell, "m4", vss_x - 0.3, vss_y - 0.3, vss_x + 0.3, vss_y + 0.3)
    line(top, "VSS", vss_x, vss_y, INDEX["VSS"])

    # input decoupling beside the array, its top plate taken to the gap
    w, l = INPUT_CAP
    cy = mim_top - l
    for net, cx, tab, gap_x in (("VPTAT", array_x - 6.0 - w, w - 2.0, gap_left),
                                ("VREF", array_x + 4 * column + 3.0, 2.0, gap_right + 2.0)):
        tx, ty = capacitor(top.cell, cx, cy, w, l, tab)
        bend = mim_top + 4.0
        box(top.cell, "m4", tx - 0.1, ty - 0.145, tx + 0.1, bend + 0.1)
        box(top.cell, "m4", min(tx, gap_x) - 0.1, bend - 0.1, max(tx, gap_x) + 0.1, bend + 0.1)
        box(top.cell, "m4", gap_x - 0.1, bend - 0.1, gap_x + 0.1, bend + 0.145)
        line(top, net, gap_x, bend, INDEX["VIN"])
        reach = array_x if cx < array_x else array_x + 3 * column + RAMP_CAP[0]
        box(top.cell, "m5", cx + w / 2, cy + l / 2 - 1, reach, cy + l / 2 + 1)

    # tracks and port labels
    spans = top.tracks()
    for port in ("VDDA", "VDDD", "VSS", "VBP", "VBPC", "VPTAT", "VREF", "RUN", "OSC_PTAT", "OSC_REF"):
        (net, y), (lo, hi) = next(item for item in spans.items() if item[0][0] == port)
        top.label(port, (lo + hi) / 2, y)

    # Under a layout fault the extraction matches nothing, and a bench reaches an
    # inner net only by a name in the top cell. The power-down bench holds O2.
    for net, text in (("P.O2", "XCONVP/XCMP/O2"), ("R.O2", "XCONVR/XCMP/O2")):
        (net, y), (lo, hi) = next(item for item in spans.items() if item[0][0] == net)
        top.name(text, (lo + hi) / 2, y)

    path = os.environ.get("RAMP_PAIR_GDS", "build/gds/ramp_pair.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    top.cell.write(path)
    bbox = top.cell.dbbox()
    print("ramp_pair: %.1f x %.1f um, %s" % (bbox.width(), bbox.height(), path))


if __name__ == "__main__":
    main()
