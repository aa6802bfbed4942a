# ==============================================================================
# bandgap.py    layout of the PTAT core with start-up
# ==============================================================================
# Run with:  klayout -zz -r layout/bandgap.py   (KLAYOUT_PATH set to the kit)
# Writes build/gds/bandgap.gds, or the path in $BANDGAP_GDS.

import os
import re
import pya

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYER = {
    "activ":   (1, 0),   "poly":    (5, 0),   "cont":    (6, 0),
    "m1":      (8, 0),   "psd":     (14, 0),  "nwell":   (31, 0),
    "tgo":     (44, 0),  "via1":    (19, 0),  "m2":      (10, 0),
    "via2":    (29, 0),  "m3":      (30, 0),  "via3":    (49, 0),
    "m4":      (50, 0),  "m3pin":   (30, 2),  "m3text":  (30, 25),
}

PITCH      = 0.42    # channel track pitch, Metal3
VIA        = 0.19
RING       = 0.36    # tap ring width
RING_GAP   = 1.2     # device edge to ring
DEVICE_GAP = 0.6
GROUP_GAP  = 6.5     # wells of different nets 1.8 apart, beyond both rings
TRACK0     = 2.0     # first track above the NMOS diffusion edge
TIE_DEPTH  = 20.0    # NMOS diffusion deeper than this gets tie strips (below)
TIE_W      = 0.30    # tie strip Activ: a 0.16 contact with 0.07 on each side
TIE_GAP    = 0.82    # device to device with a strip: its pSD 0.1 beyond the
                     # Activ and 0.22 short of the N+ Activ, which lies 0.06
                     # inside each device's extent

PCELL = {"nh": "nmosHV", "ph": "pmosHV"}

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blocks", "bandgap.spice")

# ------------------------------------------------------------------------------
# Device sizes: name, kind, w, l, drain, gate, source, parts
# ------------------------------------------------------------------------------
# Sizes follow blocks/bandgap.spice. parts > 1 draws the device as that many
# equal single-finger devices, which LVS merges again.
DEVICES = """
XMP1   ph  64   16    P1    VBP   VDDA  8
XMP2   ph  8    16    P2    VBP   VDDA  1
XMPC1  ph  64   8     VBNC  VBPC  P1    8
XMPC2  ph  8    8     VBP   VBPC  P2    1
XMNC1  nh  64   4     VBN   VBNC  N1    8
XMNC2  nh  8    4     VBPC  VBNC  N2    1
XMN1   nh  320  20    N1    VBN   VBE1  8
XMN2   nh  40   20    N2    VBN   X2    1
XMSS   ph  1    8     SU    VBP   VDDA  1
XPSK   ph  1    0.45  KT    PDH   SU    1
XMSI   ph  2    1     VBN   SU    VDDA  1
XMSN   nh  0.5  0.45  SUN   SU    VSS   1
XMSM   ph  1    0.45  SUN   SU    VDDA  1
XMSP   nh  0.5  4     VBPC  SUN   VSS   1
XNDA   nh  2    0.5   PDLB  PD    VSS   1
XNDB   nh  2    0.5   PDL   VDDD  PD    1
XPDA   ph  0.5  2     PDLB  PDL   VDDA  1
XPDB   ph  0.5  2     PDL   PDLB  VDDA  1
XNDH   nh  0.5  0.45  PDH   PDLB  VSS   1
XPDH   ph  1    0.45  PDH   PDLB  VDDA  1
XNDL   nh  0.5  0.45  PDHB  PDH   VSS   1
XPDL   ph  1    0.45  PDHB  PDH   VDDA  1
XPVBP  ph  1    1     VBP   PDHB  VDDA  1
XPVBC  ph  1    1     VBPC  PDHB  VDDA  1
XPVSU  ph  1    1     SU    PDHB  VDDA  1
XNVBN  nh  1    1     VBN   PDH   VSS   1
XNVBC  nh  1    1     VBNC  PDH   VSS   1
"""

# keeper stack XMSK1 (top, drain KT) to XMSK8 (bottom, source VSS)
KEEPER = ["KT", "K1", "K2", "K3", "K4", "K5", "K6", "K7", "VSS"]

# rppd stripes in series: name, w, l of one stripe, stripes, first net, last net
# Every resistor has an even number of stripes, so both ends face the channel.
RESISTORS = """
XR1  2  87.125  4  X2    VBE2
XRB  1  96      4  VBP   VBPC
XRN  1  24      2  VBNC  VBN
"""


def table(text):
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, d, g, s, parts = line.split()
        devices[name] = dict(kind=kind, w=float(w), l=float(l), d=d, g=g, s=s, parts=int(parts))
    return devices


def resistor_table(text):
    found = []
    for line in text.strip().splitlines():
        name, w, l, stripes, first, last = line.split()
        found.append(dict(name=name, w=float(w), l=float(l), stripes=int(stripes), nets=(first, last)))
    return found


def schematic_units(prefixes):
    """Collector nets of the npn13G2 units with these prefixes, in netlist order.

    The array takes its common-centroid order from the schematic itself, so
    the two cannot drift apart.
    """
    nets = []
    with open(SCHEMATIC) as handle:
        for line in handle:
            match = re.match(r"(XQ\d)_\d+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+npn13G2", line)
            if match and match.group(1) in prefixes:
                nets.append(match.group(2))
    return nets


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


def ring(cell, x0, y0, x1, y1, pmos):
    """Tap ring whose inner edge is the box given."""
    x_lo, x_hi, y_lo, y_hi = x0 - RING, x1 + RING, y0 - RING, y1 + RING
    sides = [(x_lo, y_lo, x_hi, y0, x_lo, x_hi), (x_lo, y1, x_hi, y_hi, x_lo, x_hi),
             (x_lo, y_lo, x0, y_hi, y0 + 0.2, y1 - 0.2),
             (x1, y_lo, x_hi, y_hi, y0 + 0.2, y1 - 0.2)]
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
    return x_lo, y_lo, x_hi, y_hi


def tie_strip(cell, x, y0, y1, ring_lo, ring_hi):
    """Substrate tie between two NMOS devices, on Metal1 to the ring at both ends.

    Where the diffusion is deeper than TIE_DEPTH, its middle would lie farther
    from the ring than the 20 um that LU.b of the kit's design rules allows
    between N+ Activ and a substrate tie. A strip between every two devices
    puts each part of them about half a device length from a tie. Its Activ
    stays 0.3 inside the thick-oxide box (y0 to y1), and its pSD and Metal1
    run on to the ring.
    """
    half = TIE_W / 2
    box(cell, "activ", x - half, y0, x + half, y1)
    box(cell, "psd", x - half - 0.1, ring_lo, x + half + 0.1, ring_hi)
    box(cell, "m1", x - half, ring_lo, x + half, ring_hi)
    count = int((y1 - y0 - 0.16) // 0.36)
    for k in range(count):
        square(cell, "cont", x, y0 + (y1 - y0 - (count - 1) * 0.36) / 2 + k * 0.36, 0.08)


# ------------------------------------------------------------------------------
# One transistor with contacts facing the channel
# ------------------------------------------------------------------------------
# The diffusion edge that faces the channel is at y = 0 of the device frame, the
# diffusion lies below it and the gate contacts above it. Every terminal ends in
# a Via1, and the block takes each one to its track.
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
            via_x = strip_x[-1] + 0.415
        box(cell, "m1", min(x, via_x) - 0.145, 0.19, max(x, via_x) + 0.145, 0.52)
        square(cell, "via1", via_x, 0.32, VIA / 2)
        terminals.append(("g", via_x, 0.32))

    bbox = cell.dbbox()
    active = [b.moved(0, -w) for b in shapes_of(kit, "activ")]
    left = min(min(b.left for b in active), min(t[1] for t in terminals) - 0.21)
    right = max(max(b.right for b in active), max(t[1] for t in terminals) + 0.21)
    DEVICE_CACHE[key] = dict(cell=cell, terminals=terminals, left=left, right=right,
                             bottom=bbox.bottom, top=0.52, w=w)
    return DEVICE_CACHE[key]


DEVICE_CACHE = {}


# ------------------------------------------------------------------------------
# Core: one NMOS row, a channel of Metal3 tracks, one PMOS row
# ------------------------------------------------------------------------------
class Core:
    """Devices in two rows facing one channel.

    Every terminal is joined to its net's track by a straight stub: Metal2 up
    from the NMOS row, Metal4 down from the PMOS row, so stubs from the two
    rows never meet. The bipolar arrays and the resistors sit in the NMOS row
    and reach the channel in the same way.
    """

    def __init__(self, name, devices, tracks):
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.tracks = {net: index for index, net in enumerate(tracks)}
        self.ptop = TRACK0 + PITCH * (len(tracks) - 1) + 2.0
        self.stubs = []

    def track_y(self, net):
        return TRACK0 + PITCH * self.tracks[net]

    def stub(self, net, x, y, pmos=False):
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

    # MOS groups ----------------------------------------------------------------
    def row(self, groups, pmos, x=0.0):
        """groups: (tie net, [device names, or '~name' for a dummy tied to tie net])."""
        base = self.ptop if pmos else 0.0
        for tie, names in groups:
            placed, start, strips = [], x, []
            specs = [self.devices[entry.lstrip("~")] for entry in names]
            ties = not pmos and max(spec["w"] / spec["parts"] for spec in specs) > TIE_DEPTH
            for entry in names:
                dummy = entry.startswith("~")
                spec = self.devices[entry.lstrip("~")]
                parts = spec["parts"]
                dev = device(spec["kind"], round(spec["w"] / parts, 3), spec["l"])
                if placed:
                    x += TIE_GAP if ties else DEVICE_GAP
                    if ties:
                        strips.append(x - TIE_GAP / 2)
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
            self.wells(placed, tie, pmos, base, start, x, strips)
            x += GROUP_GAP
        return x

    def wells(self, placed, tie, pmos, base, x0, x1, strips=()):
        cell = self.cell
        depth = max(-dev["bottom"] for dev, _ in placed) + 0.4
        sign = 1 if pmos else -1
        near = base - sign * RING_GAP
        far = base + sign * (depth + RING_GAP - 0.8)
        lo, hi = min(near, far), max(near, far)
        box(cell, "tgo", placed[0][1] + placed[0][0]["left"], lo + 0.3,
            placed[-1][1] + placed[-1][0]["right"], hi - 0.3)
        if pmos:
            box(cell, "psd", x0 - 0.2, lo + 0.55, x1 + 0.2, hi - 0.55)
        x_lo, y_lo, x_hi, y_hi = ring(cell, x0 - RING_GAP, lo, x1 + RING_GAP, hi, pmos)
        self.tie_ring(tie, x_lo, x_hi, (lo - RING / 2) if pmos else (hi + RING / 2), pmos)
        for sx in strips:
            tie_strip(cell, sx, lo + 0.6, hi - 0.6, lo, hi)

    def tie_ring(self, tie, x_lo, x_hi, ring_y, pmos):
        """Ring ties at both ends of the channel side."""
        for tie_x in (x_lo + RING / 2, x_hi - RING / 2):
            box(self.cell, "m1", tie_x - 0.145, ring_y - 0.105, tie_x + 0.145, ring_y + 0.105)
            square(self.cell, "via1", tie_x, ring_y, VIA / 2)
            self.stub(tie, tie_x, ring_y, pmos)

    # tracks and labels ---------------------------------------------------------
    def draw_tracks(self):
        spans = {}
        for net, x, y in self.stubs:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, (lo, hi) in spans.items():
            y = self.track_y(net)
            middle = (lo + hi) / 2
            lo, hi = min(lo, middle - 0.25), max(hi, middle + 0.25)
            box(self.cell, "m3", lo - 0.15, y - 0.1, hi + 0.15, y + 0.1)
        return spans

    def label(self, net, x, y):
        box(self.cell, "m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(LI["m3text"]).insert(pya.DText(net, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# npn13G2 arrays
# ------------------------------------------------------------------------------
# Units abut on their pSD frames. The emitter (Metal2) of every unit in a row
# lies on one Metal2 strip, which reaches a VSS bus on each side of the array.
# Collector and base are joined on Metal1 beside the emitter and drop to the
# Metal3 line of their net, one line for each net in every column; a dummy
# drops to its own emitter strip instead. The column lines end on Metal4 buses
# above the array, and the first, middle and last column lines of each net go
# on to the channel.
UNIT_X, UNIT_Y = 6.7, 7.11
UNIT_TOP       = 3.78      # pSD top above the unit origin
LINE_X         = (1.75, 2.35)
STRAP_X        = 1.35
ARRAY_TOP      = -RING_GAP - RING - 1.6


def npn_unit():
    if "unit" not in NPN_CACHE:
        cell = layout.create_cell("npn13G2_unit")
        kit = pcell("npn13G2", Nx=1)
        cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans()))
        box(cell, "m1", 0.9, 1.01, 2.5, 1.25)               # collector out
        box(cell, "m1", 0.9, -1.26, STRAP_X + 0.15, -1.02)  # base out
        box(cell, "m1", STRAP_X - 0.15, -1.26, STRAP_X + 0.15, 1.25)
        NPN_CACHE["unit"] = cell
    return NPN_CACHE["unit"]


NPN_CACHE = {}


def npn_array(core, x0, top, grid, nets):
    """grid: rows of net names (None for a dummy), top row nearest the channel."""
    cell, unit = core.cell, npn_unit()
    rows, columns = len(grid), len(grid[0])
    left, right = x0, x0 + columns * UNIT_X
    bottom = top - rows * UNIT_Y
    bus_y = {net: top + RING_GAP + RING + 0.6 + 0.5 * k for k, net in enumerate(nets)}

    for r, names in enumerate(grid):
        cy = top - UNIT_TOP - r * UNIT_Y
        box(cell, "m2", left - 0.8, cy - 0.3, right + 0.8, cy + 0.3)
        for c, net in enumerate(names):
            cx = left + UNIT_X / 2 + c * UNIT_X
            cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(cx, cy)))
            if net is None:
                square(cell, "via1", cx + STRAP_X, cy, VIA / 2)
                continue
            lx = cx + LINE_X[nets.index(net)]
            square(cell, "via1", lx, cy + 1.13, VIA / 2)
            box(cell, "m2", lx - 0.145, cy + 0.88, lx + 0.145, cy + 1.38)
            square(cell, "via2", lx, cy + 1.13, VIA / 2)

    # column lines and buses
    for c in range(columns):
        cx = left + UNIT_X / 2 + c * UNIT_X
        for k, net in enumerate(nets):
            lx = cx + LINE_X[k]
            box(cell, "m3", lx - 0.1, bottom + 1.0, lx + 0.1, bus_y[net] + 0.145)
            square(cell, "via3", lx, bus_y[net], VIA / 2)
    for k, net in enumerate(nets):
        first = left + UNIT_X / 2 + LINE_X[k]
        last = left + UNIT_X / 2 + (columns - 1) * UNIT_X + LINE_X[k]
        box(cell, "m4", first - 0.145, bus_y[net] - 0.145, last + 0.145, bus_y[net] + 0.145)
        for c in (0, columns // 2, columns - 1):
            lx = left + UNIT_X / 2 + c * UNIT_X + LINE_X[k]
            square(cell, "via2", lx, bus_y[net], VIA / 2)
            core.stub(net, lx, bus_y[net])

    # VSS buses at both sides, the guard ring and its ties
    x_lo, y_lo, x_hi, y_hi = ring(cell, left - 1.6, bottom - RING_GAP, right + 1.6, top + RING_GAP, False)
    for bx in (left - 0.6, right + 0.6):
        box(cell, "m2", bx - 0.2, bottom + 1.0, bx + 0.2, y_hi - RING / 2 + 0.2)
        square(cell, "via1", bx, y_hi - RING / 2, VIA / 2)
        core.stub("VSS", bx, y_hi - RING / 2)
    for bx in (x_lo + RING / 2, x_hi - RING / 2):
        box(cell, "m1", bx - 0.145, y_hi - RING / 2 - 0.105, bx + 0.145, y_hi - RING / 2 + 0.105)
        square(cell, "via1", bx, y_hi - RING / 2, VIA / 2)
        core.stub("VSS", bx, y_hi - RING / 2)
    return x_hi, y_lo


def with_dummy_ring(units, columns):
    grid = [units[k:k + columns] for k in range(0, len(units), columns)]
    return ([[None] * (columns + 2)] + [[None] + row + [None] for row in grid]
            + [[None] * (columns + 2)])


# ------------------------------------------------------------------------------
# rppd stripes
# ------------------------------------------------------------------------------
# Stripes stand side by side with their heads level, joined head to head on
# Metal1 in turn at the far and the near end. A dummy stripe of the same size
# closes each resistor at both sides, both heads tied to VSS by one Metal2 line.
STRIPE_GAP = 1.0


def resistor_group(core, x0, top, spec):
    cell = core.cell
    w, l = spec["w"], spec["l"]
    kit = pcell("rppd", w=um(w), l=um(l))
    roles = ["dummy"] + list(range(spec["stripes"])) + ["dummy"]
    body_top = top - 0.61
    near_y, far_y = body_top + 0.28, body_top - l - 0.28
    x = x0
    heads = []
    for role in roles:
        cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans(x, body_top - l)))
        heads.append((role, x + w / 2))
        x += w + STRIPE_GAP
    for index, (role, cx) in enumerate(heads):
        if role == "dummy":
            square(cell, "via1", cx, near_y, VIA / 2)
            square(cell, "via1", cx, far_y, VIA / 2)
            box(cell, "m2", cx - 0.2, far_y - 0.145, cx + 0.2, near_y + 0.145)
            core.stub("VSS", cx, near_y)
            continue
        if role == 0:
            square(cell, "via1", cx, near_y, VIA / 2)
            core.stub(spec["nets"][0], cx, near_y)
        if role == spec["stripes"] - 1:
            square(cell, "via1", cx, near_y, VIA / 2)
            core.stub(spec["nets"][1], cx, near_y)
        else:
            join_y = far_y if role % 2 == 0 else near_y
            next_x = heads[index + 1][1]
            box(cell, "m1", cx, join_y - 0.15, next_x, join_y + 0.15)
    return x - STRIPE_GAP, body_top - l - 0.61


def resistors(core, x0, top, specs):
    x, bottom = x0 + RING_GAP + RING, top
    for spec in specs:
        x, low = resistor_group(core, x, top - RING_GAP - RING, spec)
        bottom = min(bottom, low)
        x += 2.0
    x -= 2.0
    x_lo, y_lo, x_hi, y_hi = ring(core.cell, x0 + RING, bottom - RING_GAP, x + RING_GAP, top - RING, False)
    core.tie_ring("VSS", x_lo, x_hi, y_hi - RING / 2, False)
    return x_hi, y_lo


# ------------------------------------------------------------------------------
# Keeper stack
# ------------------------------------------------------------------------------
# The eight 50 um keepers would fill 400 um of the row, so they are stacked
# one above the other and chained at alternate ends on Metal2. Only the drain
# of the top device (KT) and the gates (VDDA) reach the channel; the source of
# the bottom device drops to the ring on Metal1.
KEEPER_PITCH = 1.5


def keeper_stack(core, x0, top):
    cell = core.cell
    dev = device("nh", 0.3, 50.0)
    origin = x0 + RING_GAP + RING - dev["left"]
    ends, gates = [], []
    for k in range(len(KEEPER) - 1):
        y = top - RING_GAP - RING - 0.52 - k * KEEPER_PITCH
        cell.insert(pya.DCellInstArray(dev["cell"].cell_index(), pya.DTrans(origin, y)))
        strips = [(origin + tx, y + ty) for kind, tx, ty in dev["terminals"] if kind != "g"]
        gates += [(origin + tx, y + ty) for kind, tx, ty in dev["terminals"] if kind == "g"]
        ends.append(strips)
    bottom = top - RING_GAP - RING - 0.52 - (len(KEEPER) - 2) * KEEPER_PITCH - 0.8

    # chain: the right ends join below even devices, the left ends below odd ones
    for k in range(len(ends) - 1):
        side = 1 if k % 2 == 0 else 0
        (ax, ay), (bx, by) = ends[k][side], ends[k + 1][side]
        box(cell, "m2", ax - 0.1, by - 0.145, ax + 0.1, ay + 0.145)
    core.stub(KEEPER[0], *ends[0][0])
    gx = gates[0][0]
    box(cell, "m2", gx - 0.1, gates[-1][1] - 0.145, gx + 0.1, gates[0][1] + 0.145)
    core.stub("VDDA", *gates[0])

    # bottom source to the ring
    last_x, last_y = ends[-1][0]
    box(cell, "m2", last_x - 0.145, last_y - 0.3, last_x + 0.145, last_y + 0.3)
    x1 = origin + dev["right"]
    box(cell, "tgo", origin + dev["left"] - 0.3, bottom, x1 + 0.3, top - RING_GAP - RING + 0.3)
    x_lo, y_lo, x_hi, y_hi = ring(cell, x0 + RING, bottom - RING_GAP,
                                  x1 + RING_GAP, top - RING, False)
    box(cell, "m1", last_x - 0.105, y_lo, last_x + 0.105, last_y)
    core.tie_ring("VSS", x_lo, x_hi, y_hi - RING / 2, False)
    return x_hi, y_lo


# ------------------------------------------------------------------------------
# Channel tracks, bottom to top
# ------------------------------------------------------------------------------
TRACKS = """
VSS N1 N2 VBE1 X2 VBE2 E3 VBN VBNC KT SUN SU PD PDLB PDL PDH PDHB VDDD
VBPC VBP P1 P2 VDDA
""".split()


def interdigitated(unit, single, dummy):
    """Eight parts of unit around one single, a dummy at each end."""
    return ["~" + dummy] + [unit] * 4 + [single] + [unit] * 4 + ["~" + dummy]


def main():
    devices = table(DEVICES)
    core = Core("bandgap", devices, TRACKS)

    # NMOS row: arrays and resistors, then the pair, its cascodes and the
    # start-up, power-down and keeper devices
    pair = with_dummy_ring(schematic_units(("XQ1", "XQ2")), 12)
    x, _ = npn_array(core, 0.0, ARRAY_TOP, pair, ["VBE1", "VBE2"])
    single = with_dummy_ring(schematic_units(("XQ3",)), 4)
    x, _ = npn_array(core, x + GROUP_GAP + 1.6, ARRAY_TOP, single, ["E3"])
    x, _ = resistors(core, x + GROUP_GAP, 0.0, resistor_table(RESISTORS))
    nmos_start = x + GROUP_GAP + RING_GAP + RING
    x = core.row([("VSS", interdigitated("XMN1", "XMN2", "XMN1")),
                  ("VSS", interdigitated("XMNC1", "XMNC2", "XMNC1")),
                  ("VSS", ["XMSN", "XMSP", "XNVBN", "XNVBC", "XNDH", "XNDL", "XNDA", "XNDB"])],
                 pmos=False, x=nmos_start)
    keeper_stack(core, x - RING_GAP - RING, 0.0)

    # PMOS row above the pair
    core.row([("VDDA", interdigitated("XMP1", "XMP2", "XMP1")),
              ("VDDA", interdigitated("XMPC1", "XMPC2", "XMPC1")),
              ("VDDA", ["XMSS", "XMSI", "XPSK", "XMSM", "XPVSU", "XPVBP", "XPVBC",
                        "XPDH", "XPDL", "XPDA", "XPDB"])],
             pmos=True, x=nmos_start)

    # tracks and port labels
    spans = core.draw_tracks()
    for port in ("VDDA", "VDDD", "VSS", "PD", "VBP", "VBPC", "E3"):
        lo, hi = spans[port]
        core.label(port, (lo + hi) / 2, core.track_y(port))

    path = os.environ.get("BANDGAP_GDS", "build/gds/bandgap.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.cell.write(path)
    bbox = core.cell.dbbox()
    print("bandgap: %.1f x %.1f um, %s" % (bbox.width(), bbox.height(), path))


if __name__ == "__main__":
    main()
