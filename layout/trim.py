# ==============================================================================
# trim.py    layout of the PTAT copies, strings and tap trees
# ==============================================================================
# Run with:  klayout -zz -r layout/trim.py   (KLAYOUT_PATH set to the kit)
# Writes build/gds/trim.gds, or the path in $TRIM_GDS.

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
BLOCK_GAP  = 8.0
TRACK0     = 2.0     # first track above the NMOS diffusion edge
HEAD       = 0.61    # rppd head beyond the body, as the PCell draws it
STEP_GAP   = 1.16    # body to body of neighbouring steps, implants merged
STRIPE_GAP = 1.0     # long stripes, implant to implant

PCELL = {"nh": "nmosHV", "ph": "pmosHV"}

SCHEMATIC = "blocks/trim.spice"

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
# Devices and sizes are read from the block's own netlist, so the drawing can't
# drift from it. Only the placement is written here.
def schematic():
    devices = {}
    with open(SCHEMATIC) as netlist:
        for text in netlist:
            fields = text.split()
            if not fields or not fields[0].startswith("X"):
                continue
            name = fields[0]
            size = dict(re.findall(r"(\w+)=([\d.]+)u", text))
            if "sg13_hv_nmos" in fields or "sg13_hv_pmos" in fields:
                kind = "nh" if "sg13_hv_nmos" in fields else "ph"
                d, g, s = fields[1:4]
                devices[name] = dict(kind=kind, w=float(size["w"]), l=float(size["l"]), d=d, g=g, s=s)
            elif "rppd" in fields:
                devices[name] = dict(kind="rppd", w=float(size["w"]), l=float(size["l"]),
                                     a=fields[1], b=fields[2])
    return devices


DEVICES = schematic()

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LI = {key: layout.layer(*value) for key, value in LAYER.items()}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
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


def contacts(cell, x0, y0, x1, y1):
    """A row or column of contacts along the long side of a tap strip."""
    horizontal = x1 - x0 > y1 - y0
    c0, c1 = (x0, x1) if horizontal else (y0, y1)
    count = int((c1 - c0 - 0.16) // 0.36)
    first = snap(c0 + (c1 - c0 - (count - 1) * 0.36) / 2)
    for k in range(count):
        at = first + k * 0.36
        if horizontal:
            square(cell, "cont", at, (y0 + y1) / 2, 0.08)
        else:
            square(cell, "cont", (x0 + x1) / 2, at, 0.08)


def ring(cell, x0, y0, x1, y1, nwell=False):
    """Tap ring whose inner edge is the box given; returns its outer box."""
    x_lo, x_hi, y_lo, y_hi = x0 - RING, x1 + RING, y0 - RING, y1 + RING
    sides = [(x_lo, y_lo, x_hi, y0, x_lo, x_hi), (x_lo, y1, x_hi, y_hi, x_lo, x_hi),
             (x_lo, y_lo, x0, y_hi, y0 + 0.2, y1 - 0.2), (x1, y_lo, x_hi, y_hi, y0 + 0.2, y1 - 0.2)]
    for sx0, sy0, sx1, sy1, c0, c1 in sides:
        box(cell, "activ", sx0, sy0, sx1, sy1)
        box(cell, "m1", sx0, sy0, sx1, sy1)
        if not nwell:
            box(cell, "psd", sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
        if sy1 - sy0 < sx1 - sx0:
            contacts(cell, c0, sy0, c1, sy1)
        else:
            contacts(cell, sx0, c0, sx1, c1)
    if nwell:
        box(cell, "nwell", x_lo - 0.4, y_lo - 0.4, x_hi + 0.4, y_hi + 0.4)
    return x_lo, y_lo, x_hi, y_hi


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
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans(0.0, -w)))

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
        box(cell, "m1", x - 0.145, 0.19, x + 0.145, 0.52)
        square(cell, "via1", x, 0.32, VIA / 2)
        terminals.append(("g", x, 0.32))

    bbox = cell.dbbox()
    active = [b.moved(0, -w) for b in shapes_of(kit, "activ")]
    left = min(min(b.left for b in active), min(t[1] for t in terminals) - 0.21)
    right = max(max(b.right for b in active), max(t[1] for t in terminals) + 0.21)
    DEVICE_CACHE[key] = dict(cell=cell, terminals=terminals, left=left, right=right,
                             bottom=bbox.bottom, top=0.52, w=w)
    return DEVICE_CACHE[key]


DEVICE_CACHE = {}


def resistor(w, l):
    """rppd PCell, straight, body from (0, 0) to (w, l), heads at both ends."""
    key = ("rppd", w, l)
    if key not in DEVICE_CACHE:
        DEVICE_CACHE[key] = pcell("rppd", w=um(w), l=um(l), b=0)
    return DEVICE_CACHE[key]


# ------------------------------------------------------------------------------
# Block: one NMOS row, a channel of Metal3 tracks, one upper row
# ------------------------------------------------------------------------------
class Block:
    """Devices in two rows facing one channel.

    Every terminal is joined to its net's track by a straight stub: Metal2 up
    from below the channel, Metal4 down from above it, so stubs from the two
    sides never meet. Tracks are drawn by the top cell from the stub ends.
    """

    def __init__(self, name, ptop):
        self.cell = layout.create_cell(name)
        self.ptop = ptop
        self.stubs = []       # (net, x, y) at the track

    def stub(self, net, x, y, upper):
        cell, top = self.cell, track_y(net)
        if not upper:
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

    def row(self, tie, names, pmos, x=0.0, pitch=None):
        """names: device names, or '~name' for a dummy tied to the tie net.

        With a pitch, device k has its left edge at x + k * pitch.
        """
        base = self.ptop if pmos else 0.0
        placed, start = [], x
        for index, entry in enumerate(names):
            dummy = entry.startswith("~")
            spec = DEVICES[entry.lstrip("~")]
            dev = device(spec["kind"], spec["w"], spec["l"])
            if pitch is not None:
                x = start + index * pitch
            elif placed:
                x += DEVICE_GAP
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
        return x

    def wells(self, placed, tie, pmos, base, x0, x1):
        cell = self.cell
        depth = max(-dev["bottom"] for dev, _ in placed) + 0.4
        sign = 1 if pmos else -1
        near = base - sign * RING_GAP
        far = base + sign * (depth + RING_GAP - 0.8)
        lo, hi = min(near, far), max(near, far)

        # thick oxide over the row, implant over the PMOS
        box(cell, "tgo", x0, lo + 0.3, x1, hi - 0.3)
        if pmos:
            box(cell, "psd", x0 - 0.2, lo + 0.55, x1 + 0.2, hi - 0.55)
        x_lo, y_lo, x_hi, y_hi = ring(cell, x0 - RING_GAP, lo, x1 + RING_GAP, hi, nwell=pmos)
        self.tie(tie, x_lo, x_hi, (lo - RING / 2) if pmos else (hi + RING / 2), pmos)

    def tie(self, net, x_lo, x_hi, ring_y, upper):
        """ring ties at both ends of the channel side"""
        for tie_x in (x_lo + RING / 2, x_hi - RING / 2):
            box(self.cell, "m1", tie_x - 0.145, ring_y - 0.105, tie_x + 0.145, ring_y + 0.105)
            square(self.cell, "via1", tie_x, ring_y, VIA / 2)
            self.stub(net, tie_x, ring_y, upper)

    def steps(self, names, x):
        """Short string segments side by side above the channel, in series.

        Each segment lies across the row (current along x), so every node
        between two segments faces the channel and goes straight to its track.
        Neighbouring heads overlap in their implant, which the kit's rules
        want either merged or 0.31 um apart. A dummy segment tied to VSS
        closes each end. Returns the x of every node.
        """
        specs = [DEVICES[name] for name in names]
        w = specs[0]["w"]
        bottom = self.ptop + 0.4
        joined = {}
        left = x
        for index, spec in enumerate([None] + specs + [None]):
            l = spec["l"] if spec else specs[0]["l"]
            right = snap(left + l)
            # R90 turns the PCell's upper head to the left
            cell = resistor(w, l)
            self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1, False, right, bottom)))
            heads = (left - 0.28, right + 0.28)
            if spec is None:
                outer = heads[1] if index else heads[0]
                box(self.cell, "m1", heads[0] - 0.15, bottom + 0.02, heads[1] + 0.15, bottom + 0.3)
                square(self.cell, "via1", outer, bottom + 0.3, VIA / 2)
                self.stub("VSS", outer, bottom + 0.3, True)
            else:
                joined.setdefault(spec["b"], []).append(heads[0])
                joined.setdefault(spec["a"], []).append(heads[1])
            left = snap(right + STEP_GAP)

        # segments in series share a node where they meet
        nodes = []
        for net, xs in joined.items():
            lo, hi = min(xs), max(xs)
            box(self.cell, "m1", lo - 0.15, bottom + 0.02, hi + 0.15, bottom + w - 0.02)
            middle = snap((lo + hi) / 2)
            square(self.cell, "via1", middle, bottom + 0.3, VIA / 2)
            self.stub(net, middle, bottom + 0.3, True)
            nodes.append(middle)

        x0, x1 = x - HEAD, left - STEP_GAP + HEAD
        x_lo, y_lo, x_hi, y_hi = ring(self.cell, x0 - RING_GAP, bottom - 0.2 - RING_GAP,
                                      x1 + RING_GAP, bottom + w + 0.2 + RING_GAP)
        self.tie("VSS", x_lo, x_hi, y_lo + RING / 2, True)
        return sorted(nodes)


# ------------------------------------------------------------------------------
# Tracks, bottom to top
# ------------------------------------------------------------------------------
# The VPTAT and VREF trees lie on either side of the level-up, so the nets of
# one tree level share a track with the same nets of the other tree. Inner taps
# alternate between two tracks.
TRACKS = ("VSS TAP0 TAP1 SEL0N SEL0 SEL1N SEL1 SEL2N SEL2 SEL3N SEL3 SEL4N SEL4 "
          + " ".join("L1_%02d" % j for j in range(16)) + " "
          + " ".join("L2_%02d" % j for j in range(8)) + " "
          + " ".join("L3_%02d" % j for j in range(4)) + " "
          + "L4_00 L4_01 OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDD "
          + "R00 T00 E3 R31 T31 REFS1 REFS2 REFS3 REFS4 PTS1 PTS2 PTS3 PTS4 VBP VBPC VDDA").split()
INDEX = {net: index for index, net in enumerate(TRACKS)}
PTOP = TRACK0 + PITCH * (len(TRACKS) - 1) + 2.0


def track_of(net):
    tap = re.fullmatch(r"[RT](\d\d)", net)
    if tap and net not in INDEX:
        return INDEX["TAP%d" % (int(tap.group(1)) % 2)]
    level = re.fullmatch(r"[NM](\d)_(\d\d)", net)
    if level:
        return INDEX["L%s_%s" % level.groups()]
    if net in ("VREF", "VPTAT"):
        return INDEX["OUT"]
    return INDEX[net]


def track_y(net):
    return TRACK0 + PITCH * track_of(net)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def leaves_block(name, switch, step):
    """Level 0 of one tap tree under the 31 steps of its string."""
    block = Block(name, PTOP)
    steps = ["%s%02d" % (step, k) for k in range(1, 32)]
    spec = DEVICES[switch + "0_00"]
    leaf = device("nh", spec["w"], spec["l"])
    nodes = block.steps(steps, 4.0)

    # leaf k has its source, the first strip, near node k
    pitch = round((nodes[-1] - nodes[0]) / 31, 2)
    if pitch < leaf["right"] - leaf["left"] + DEVICE_GAP:
        raise SystemExit("%s: steps too short for the leaves" % name)
    source = min(tx for terminal, tx, ty in leaf["terminals"] if terminal == "s")
    block.row("VSS", ["%s0_%02d" % (switch, k) for k in range(32)], pmos=False,
              x=snap(nodes[0] - (source - leaf["left"])), pitch=pitch)
    return block


def tree_block(name, switch):
    """Levels 1 to 4 of one tap tree."""
    block = Block(name, PTOP)
    names = ["%s%d_%02d" % (switch, level, k) for level in range(1, 5) for k in range(2 ** (5 - level))]
    block.row("VSS", names, pmos=False)
    return block


def latch_block():
    block = Block("level_up", PTOP)
    block.row("VSS", ["XNL%d%s" % (b, side) for b in range(5) for side in "AB"], pmos=False)
    block.row("VDDA", ["XPL%d%s" % (b, side) for b in range(5) for side in "AB"], pmos=True)
    return block


def copies_block():
    """PTAT copies, VREF (A) and VPTAT (B) in the order ABBA ABBA, dummies at the ends."""
    block = Block("ptat_copies", PTOP)
    order = "XMPREF1 XMPPT1 XMPPT2 XMPREF2 XMPREF3 XMPPT3 XMPPT4 XMPREF4".split()
    cascodes = [name.replace("XMP", "XMPC") for name in order]
    block.row("VDDA", ["~XMPREF1"] + order + ["~XMPREF1", "~XMPCREF1"] + cascodes + ["~XMPCREF1"],
              pmos=True)
    return block


def long_block(name, stripes, first, last, top_y):
    """Long string segment as straight stripes stacked below the channel.

    The stripes lie along x and are joined at alternate ends, so an even count
    brings both ends of the segment to the left. The lower end steps out on a
    Metal1 tab, so the two Metal2 lines up to the channel run side by side. A
    dummy stripe tied to the ring closes the stack above and below.
    """
    block = Block(name, PTOP)
    specs = [DEVICES[s] for s in stripes]
    w, l = specs[0]["w"], specs[0]["l"]
    pitch = w + 2 * 0.2 + STRIPE_GAP
    count = len(specs)
    bottoms = [top_y - w - index * pitch for index in range(count + 2)]
    for y in bottoms:
        block.cell.insert(pya.DCellInstArray(resistor(w, l).cell_index(), pya.DTrans(1, False, l, y)))
    left, right = -0.28, l + 0.28

    # dummies, both heads on the ring
    x_lo = -HEAD - RING_GAP - 0.8
    x_hi = l + HEAD + RING_GAP
    for y in (bottoms[0], bottoms[-1]):
        box(block.cell, "m1", x_lo - RING / 2, y + w / 2 - 0.15, left, y + w / 2 + 0.15)
        box(block.cell, "m1", right, y + w / 2 - 0.15, x_hi + RING / 2, y + w / 2 + 0.15)

    # serpentine, right end joins first
    for index in range(1, count):
        hx = right if index % 2 else left
        box(block.cell, "m1", hx - 0.15, bottoms[index + 1] + 0.02, hx + 0.15, bottoms[index] + w - 0.02)

    # segment ends
    y = bottoms[1] + w - 0.3
    square(block.cell, "via1", left, y, VIA / 2)
    block.stub(first, left, y, False)
    y, tab = bottoms[count] + w / 2, left - 0.7
    box(block.cell, "m1", tab - 0.15, y - 0.15, left, y + 0.15)
    square(block.cell, "via1", tab, y, VIA / 2)
    block.stub(last, tab, y, False)

    x_lo, y_lo, x_hi, y_hi = ring(block.cell, x_lo, bottoms[-1] - 0.2 - RING_GAP,
                                  x_hi, top_y + 0.2 + RING_GAP)
    block.tie("VSS", x_lo, x_hi, y_hi - RING / 2, False)
    return block


# ------------------------------------------------------------------------------
# Top cell: blocks side by side, tracks joined by name
# ------------------------------------------------------------------------------
class Top:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.points = []      # (net, x, y)

    def place(self, block, x, mirror=False):
        bbox = block.cell.dbbox()
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, snap(x + bbox.right + bbox.left), 0.0)
        else:
            trans = pya.DTrans(snap(x - bbox.left), 0.0)
        self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        for net, sx, sy in block.stubs:
            point = trans * pya.DPoint(sx, sy)
            self.points.append((net, point.x, point.y))
        return trans * bbox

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

    def label(self, net, x, y):
        box(self.cell, "m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(LI["m3text"]).insert(pya.DText(net, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# trim
# ------------------------------------------------------------------------------
PORTS = "VDDA VDDD VSS VBP VBPC E3 VREF VPTAT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0".split()


def stripes_of(prefix):
    return sorted(name for name in DEVICES if re.fullmatch(prefix + r"00[A-Z]?", name))


def main():
    top = Top("trim")

    # blocks, left to right
    area = top.place(leaves_block("vptat_leaves", "XSW", "XRT"), 0.0)
    area = top.place(tree_block("vptat_tree", "XSW"), area.right + BLOCK_GAP)
    area = top.place(latch_block(), area.right + BLOCK_GAP)
    area = top.place(tree_block("vref_tree", "XSR"), area.right + BLOCK_GAP)
    area = top.place(leaves_block("vref_leaves", "XSR", "XRR"), area.right + BLOCK_GAP)
    copies = top.place(copies_block(), area.right + BLOCK_GAP)

    # long segments below the copies, which have no NMOS row, in rings of the
    # same net and so close together
    ref, ptat = stripes_of("XRR"), stripes_of("XRT")
    top_y = -3.0
    x = area.right + 2.0
    block = long_block("vref_long", ref, DEVICES[ref[0]]["b"], DEVICES[ref[-1]]["a"], top_y)
    area = top.place(block, x)
    x = area.right + 2.0
    block = long_block("vptat_long", ptat, DEVICES[ptat[0]]["b"], DEVICES[ptat[-1]]["a"], top_y)
    top.place(block, x)

    # tracks and port labels
    spans = top.tracks()
    for port in PORTS:
        (net, y), (lo, hi) = next(item for item in spans.items() if item[0][0] == port)
        top.label(port, (lo + hi) / 2, y)

    path = os.environ.get("TRIM_GDS", "build/gds/trim.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    top.cell.write(path)
    bbox = top.cell.dbbox()
    print("trim: %.1f x %.1f um, %s" % (bbox.width(), bbox.height(), path))


if __name__ == "__main__":
    main()
