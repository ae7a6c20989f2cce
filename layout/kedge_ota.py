"""kedge_ota of analog/kedge_ota.sp drawn on ihp sg13g2 with gdstk: python3 layout/kedge_ota.py OUT.gds

the devices stand in one column of rows, bottom to top: XMft, XMfr, the tail XM5 with XMfs at its
end (the same 10 um finger on vbn), the input pair, the fold sources, the fold cascodes XM3c and
XM4c, the stage-1 mirror, XM6, the stage-2 mirror, XM9, XM10, XM11 with XM11d at its end, and
XM11p. each row is one diffusion of equal fingers in its own tie ring, with metal1 on every
source/drain strip and a metal2 bus for each net over the row. every net leaves its row on a
straight metal2 line to the left, into a channel of metal3 tracks, one a net, where the ports are
labelled. the mim capacitors stand right of the rows, each beside the row of its top-plate net,
and reach their tracks on metal4.

the input pair (6 fingers each), the fold sources (10 each) and the stage-1 mirror (2 each) are
interdigitated abba in one row each. every such count is even, so the order is a palindrome and
the two centroids of each pair coincide. the stage-2 mirror has one finger a device, the two side
by side on their shared source strip, one finger pitch apart. every row but the fold cascodes,
whose wells sit on f1 and f2, ends in a dummy finger at each side on the row's supply, so every
end finger has poly beside it and no dummy loads a signal node.
layer numbers are the kit's sg13g2.lyp, rule values named after its klayout drc deck.
"""
import sys
from pathlib import Path

import gdstk

# device sizes: total w and l in um, ng fingers
W_FT, L_FT, NG_FT = 40, 0.5, 4            # XMft
W_FR, L_FR, NG_FR = 6, 3, 1               # XMfr
W_TAIL, L_TAIL, NG_TAIL = 210, 1, 21      # XM5
W_FSK, NG_FSK = 10, 1                     # XMfs (L as XM5)
W_PAIR, L_PAIR, NG_PAIR = 60, 1, 6        # XM1, XM2
W_FS, L_FS, NG_FS = 135, 1.5, 10          # XM3, XM4
W_CAS, L_CAS, NG_CAS = 60, 0.3, 6         # XM3c, XM4c
W_M7, L_M7, NG_M7 = 24, 2, 2              # XM7a, XM7b
W_M6, L_M6, NG_M6 = 20, 2, 2              # XM6
W_M8, L_M8, NG_M8 = 4, 0.5, 1             # XM8a, XM8b (each)
W_M9, L_M9, NG_M9 = 4, 3, 1               # XM9
W_M10, L_M10, NG_M10 = 240, 0.25, 24      # XM10
W_M11, L_M11, NG_M11 = 120, 0.5, 12       # XM11
W_M11D, NG_M11D = 10, 1                   # XM11d (L as XM11)
W_M11P, L_M11P, NG_M11P = 20, 1, 4        # XM11p
# capacitors, bottom to top: cap_cmim w and l, top plate net, bottom plate net, the row beside
CAPS = [("XCvbf", (26, 26), "vbf", "avss", "XMfr"),
        ("XCfs", (40, 40), "vbp", "avdd", "XM3/XM4"),
        ("XCm1", (27.4, 27.4), "s1", "out", "XM7a/XM7b"),
        ("XCm2", (13, 13), "s2", "out", "XM9"),
        ("XCnb3", (36, 36), "nb3", "avss", "XM11/XM11d")]
PORTS = "inp inn out avdd avss vbn vbnc vbp".split()

# gds layers (layer, datatype)
ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
LABEL3 = (30, 25)                         # Metal3 text layer

# rule values (um)
CNT = 0.16          # Cnt.a contact size; Cnt.b space 0.18
CNT_PITCH = 0.34
CNT_ACT = 0.07      # Cnt.c Activ enclosure of Cont; Cnt.d GatPoly enclosure of Cont
SD = 0.40           # source/drain strip length: contact + 2 x 0.12 (Cnt.f contact to gate 0.11)
VIA1 = 0.19         # V1.a / Vn.a via size; V1.b space 0.22
MEND = 0.05         # M1.c1 / M2.c1 metal endcap over Cont or Via
M1W = 0.26          # Metal1 strip over a contact column (contact + 2 x 0.05)
M2W = 0.30          # Metal2 bus width (under 0.39 um: no wide-line spacing, Mn.e)
M3W = 0.50          # Metal3 track width
TRACK = 1.20        # Metal3 track pitch
RING = 0.30         # tie ring Activ width (contact + 2 x Cnt.c)
RING_GAP_X = 0.60   # row Activ to ring Activ, left and right (Act.b 0.21, pSD.d1, NW rules)
HEAD_IN = 0.30      # gate contact edge to Activ edge (Cnt.e 0.14; leaves 0.18+ of Metal1 space)
HEAD_OFF = 0.10     # a gate's widened contact head starts this far beyond Activ (Gat.d 0.07)
RING_GAP_Y = 0.76   # row Activ to ring Activ, top and bottom (beyond the gate contact bars)
DUMMY_GAP = 0.30    # a dummy's diffusion to the row's diffusion (Act.b 0.21)
PSD_PFET = 0.30     # pSD.i enclosure of a PFET gate; pSD.c1 0.03 around a p+ tap
NW_TAP = 0.24       # NW.e NWell enclosure of the n+ tie
ROW_GAP = 2.5       # ring to ring (NW.b1: 1.8 um of PWell between wells of different nets)
CAP_GAP = 3.0       # between capacitors (MIM.b 0.6, Metal5 and TopMetal1 spaces)
G = 0.005           # drawing grid


def snap(v):
    return round(round(v / G) * G, 3)


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(name)
        self.points = {}          # net -> list of (y, layer 2 or 4) where it meets its track

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))), *layer))

    def square(self, layer, x, y, a):
        self.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def via_stack(self, x, y, lo, hi, n=1):
        """Vias from Metal lo up to Metal hi at (x, y), n x n of them, with metal pads."""
        pitch = VIA1 + 0.22
        span = (n - 1) * pitch
        for m in range(lo, hi):
            for i in range(n):
                for j in range(n):
                    self.square(VIA[m], x - span / 2 + i * pitch, y - span / 2 + j * pitch, VIA1)
        for m in range(lo, hi + 1):
            self.square(METAL[m], x, y, span + VIA1 + 2 * MEND)

    def contacts(self, x0, x1, y, cx=True):
        """A row of contacts centred between x0 and x1 (or, with cx False, a column in y)."""
        n = max(1, int((x1 - x0 - 2 * CNT_ACT - CNT) / CNT_PITCH) + 1)
        start = (x0 + x1) / 2 - (n - 1) * CNT_PITCH / 2
        centres = [snap(start + i * CNT_PITCH) for i in range(n)]
        for c in centres:
            self.square(CONT, c, y, CNT) if cx else self.square(CONT, y, c, CNT)
        return centres

    def strap(self, net, y, x_from, layer=2):
        """A straight Metal2 (or Metal4) line from x_from left to the channel, at height y."""
        self.rect(METAL[layer], x_from, y - M2W / 2, CHANNEL_RIGHT, y + M2W / 2)
        self.points.setdefault(net, []).append((y, layer))


def chain(first, devices, order):
    """Source/drain nets and gate nets of a row of single fingers. order: one letter a finger;
    devices: letter -> (gate, source, drain). Each finger's left strip is its left neighbour's
    right strip, so neighbours share a diffusion strip."""
    strips, gates = [first], []
    for c in order:
        left = strips[-1]
        g, s, d = devices[c]
        assert left in (s, d), f"finger {c} cannot follow net {left}"
        gates.append(g)
        strips.append(d if left == s else s)
    return strips, gates


def gate(lay, gx, l, ya, yb, side):
    """A gate finger at gx from ya - 0.2 to yb + 0.2, with its contact head on side 'b' or 't'.
    Returns the head's contact centres and their height."""
    hw = max(l, CNT + 2 * CNT_ACT)
    lay.rect(GATPOLY, gx, ya - 0.20, gx + l, yb + 0.20)
    if side == "b":
        yc = ya - HEAD_IN - CNT / 2
        lay.rect(GATPOLY, gx + l / 2 - hw / 2, yc - CNT / 2 - CNT_ACT, gx + l / 2 + hw / 2, ya - HEAD_OFF)
    else:
        yc = yb + HEAD_IN + CNT / 2
        lay.rect(GATPOLY, gx + l / 2 - hw / 2, yb + HEAD_OFF, gx + l / 2 + hw / 2, yc + CNT / 2 + CNT_ACT)
    return lay.contacts(gx + l / 2 - hw / 2, gx + l / 2 + hw / 2, yc), yc


def sd_strip(lay, sx, ya, yb):
    """A source/drain contact column at sx with its Metal1 strip; returns the strip's y span."""
    cs = lay.contacts(ya, yb, sx, cx=False)
    y0, y1 = cs[0] - CNT / 2 - MEND, cs[-1] + CNT / 2 + MEND
    lay.rect(METAL[1], sx - M1W / 2, y0, sx + M1W / 2, y1)
    return y0, y1


def mos_row(lay, y0, kind, w, l, strips, gates, sides, ring_net, dummies):
    """One row: Activ with len(gates) fingers of width w and length l, its contacts, Metal1
    strips, gate bars, Metal2 buses and its tie ring; with dummies, a dummy finger on its own
    diffusion at each end, tied to the ring. Returns the ring's top and right edges."""
    pitch = SD + l
    dummy_len = 2 * SD + l
    x0 = dummy_len + DUMMY_GAP if dummies else 0.0
    x1 = x0 + len(gates) * pitch + SD
    x_end = x1 + DUMMY_GAP + dummy_len if dummies else x1
    ya, yb = y0, y0 + w
    lay.rect(ACTIV, x0, ya, x1, yb)
    r0 = (-RING_GAP_X - RING, ya - RING_GAP_Y - RING)
    r1 = (x_end + RING_GAP_X + RING, yb + RING_GAP_Y + RING)
    # gates and their contact bars, one Metal1 bar for each (net, side), strapped on Metal2
    bars = {}
    for side in "bt":
        assert len({n for n, s in zip(gates, sides) if s == side}) <= 1, "one gate net a side: straps would cross"
    for i, (net, side) in enumerate(zip(gates, sides)):
        cs, yc = gate(lay, x0 + SD + i * pitch, l, ya, yb, side)
        bars.setdefault((net, side), []).extend((c, yc) for c in cs)
    for (net, side), heads in bars.items():
        xs = [x for x, _ in heads]
        yc = heads[0][1]
        lay.rect(METAL[1], min(xs) - VIA1 / 2 - MEND, yc - M1W / 2, max(xs) + VIA1 / 2 + MEND, yc + M1W / 2)
        lay.via_stack(min(xs), yc, 1, 2)
        lay.strap(net, yc, min(xs))
    # source/drain strips: a contact column and Metal1 each, joined by a Metal2 bus per net
    nets = list(dict.fromkeys(strips))
    bus_y = {n: snap(ya + w * (k + 0.5) / len(nets)) for k, n in enumerate(nets)}
    for i, net in enumerate(strips):
        sx = x0 + SD / 2 + i * pitch
        sd_strip(lay, sx, ya, yb)
        lay.via_stack(sx, bus_y[net], 1, 2)
    for net in nets:
        last = max(x0 + SD / 2 + i * pitch for i, n in enumerate(strips) if n == net)
        lay.strap(net, bus_y[net], last + VIA1 / 2 + MEND)
    # dummies: strip, gate, strip on their own diffusion, all three on one Metal1 bar above the
    # diffusion that runs out to the ring's side
    if dummies:
        for dx, ring_x in ((0.0, r0[0] + RING / 2), (x1 + DUMMY_GAP, r1[0] - RING / 2)):
            lay.rect(ACTIV, dx, ya, dx + dummy_len, yb)
            cs, yc = gate(lay, dx + SD, l, ya, yb, "t")
            for sx in (dx + SD / 2, dx + dummy_len - SD / 2):
                s0, _ = sd_strip(lay, sx, ya, yb)
                lay.rect(METAL[1], sx - M1W / 2, s0, sx + M1W / 2, yc)
            lay.rect(METAL[1], min(ring_x, dx + SD / 2) - M1W / 2, yc - M1W / 2,
                     max(ring_x, dx + dummy_len - SD / 2) + M1W / 2, yc + M1W / 2)
    # implants, tie ring and well
    for (a0, b0, a1, b1) in [(r0[0], r0[1], r1[0], r0[1] + RING), (r0[0], r1[1] - RING, r1[0], r1[1]),
                             (r0[0], r0[1], r0[0] + RING, r1[1]), (r1[0] - RING, r0[1], r1[0], r1[1])]:
        lay.rect(ACTIV, a0, b0, a1, b1)
        if kind == "n":
            lay.rect(PSD, a0 - 0.03, b0 - 0.03, a1 + 0.03, b1 + 0.03)
    for y in (r0[1] + RING / 2, r1[1] - RING / 2):      # bottom and top sides
        cs = lay.contacts(r0[0], r1[0], y)
    lay.rect(METAL[1], cs[0] - CNT / 2 - MEND, r0[1] + (RING - M1W) / 2, cs[-1] + CNT / 2 + MEND, r0[1] + (RING + M1W) / 2)
    lay.rect(METAL[1], cs[0] - CNT / 2 - MEND, r1[1] - (RING + M1W) / 2, cs[-1] + CNT / 2 + MEND, r1[1] - (RING - M1W) / 2)
    for x in (r0[0] + RING / 2, r1[0] - RING / 2):      # left and right sides
        lay.contacts(r0[1] + RING + 0.11, r1[1] - RING - 0.11, x, cx=False)
        lay.rect(METAL[1], x - M1W / 2, r0[1] + (RING - M1W) / 2, x + M1W / 2, r1[1] - (RING - M1W) / 2)
    lay.via_stack(r0[0] + RING / 2, r0[1] + RING / 2, 1, 2)
    lay.strap(ring_net, r0[1] + RING / 2, r0[0] + RING / 2)
    if kind == "p":
        lay.rect(PSD, -PSD_PFET, ya - PSD_PFET, x_end + PSD_PFET, yb + PSD_PFET)
        lay.rect(NWELL, r0[0] - NW_TAP, r0[1] - NW_TAP, r1[0] + NW_TAP, r1[1] + NW_TAP)
    return r1[1], r1[0]


def mim(lay, x0, y0, w, l):
    """A cap_cmim: MIM w x l at (x0, y0), Vmim array and TopMetal1 plate over it (MIM.d 0.36,
    TV1.a/b 0.42, TV1.d 0.42), and its Metal5 bottom plate (MIM.c 0.6)."""
    lay.rect(MIM, x0, y0, x0 + w, y0 + l)
    n = [int((a - 2 * 0.36 - 0.42) / 1.26) + 1 for a in (w, l)]
    ox, oy = [(a - (k - 1) * 1.26 - 0.42) / 2 for a, k in zip((w, l), n)]
    for i in range(n[0]):
        for j in range(n[1]):
            lay.square(VMIM, x0 + ox + 0.21 + i * 1.26, y0 + oy + 0.21 + j * 1.26, 0.42)
    lay.rect(TOPMETAL1, x0 + ox - 0.42, y0 + oy - 0.42, x0 + w - ox + 0.42, y0 + l - oy + 0.42)
    lay.rect(METAL[5], x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + l + 0.6)


def top_plate_strap(lay, net, x_plate, y, x_pad):
    """TopMetal1 from a top plate's left edge to a pad at x_pad, TopVia1 down to a Metal5 island,
    and Via4 to a Metal4 line into the channel."""
    lay.rect(TOPMETAL1, x_pad - 0.82, y - 1.1, x_plate + 1.0, y + 1.1)
    for dy in (-0.42, 0.42):
        lay.square(TOPVIA1, x_pad, y + dy, 0.42)
    lay.rect(METAL[5], x_pad - 0.82, y - 0.82, x_pad + 0.82, y + 0.82)
    lay.via_stack(x_pad, y, 4, 5, n=2)
    lay.strap(net, y, x_pad, layer=4)


def bottom_plate_strap(lay, net, x_plate, y, x_pad):
    """A Metal5 tab from a bottom plate's left edge to a Via4 pair and a Metal4 line."""
    lay.rect(METAL[5], x_pad - 0.82, y - 0.8, x_plate, y + 0.8)
    lay.via_stack(x_pad, y, 4, 5, n=2)
    lay.strap(net, y, x_pad, layer=4)


# the rows, bottom to top: name, kind, finger w, l, first strip net, devices (letter: gate,
# source, drain), finger order, ring net, dummies
def abba(ng):
    return ("ABBA" * ng)[:2 * ng]


ROWS = [
    ("XMft", "n", W_FT / NG_FT, L_FT, "avdd", {"A": ("inp", "m1", "avdd")}, "A" * NG_FT, "avss", True),
    ("XMfr", "n", W_FR / NG_FR, L_FR, "m1", {"A": ("inp", "vbf", "m1")}, "A" * NG_FR, "avss", True),
    ("XM5/XMfs", "n", W_TAIL / NG_TAIL, L_TAIL, "s", {"A": ("vbn", "avss", "s"), "S": ("vbn", "avss", "vbf")},
     "A" * NG_TAIL + "S" * NG_FSK, "avss", True),
    ("XM1/XM2", "n", W_PAIR / NG_PAIR, L_PAIR, "f1", {"A": ("inn", "s", "f1"), "B": ("inp", "s", "f2")},
     abba(NG_PAIR), "avss", True),
    ("XM3/XM4", "p", W_FS / NG_FS, L_FS, "f1", {"A": ("vbp", "avdd", "f1"), "B": ("vbp", "avdd", "f2")},
     abba(NG_FS), "avdd", True),
    ("XM3c", "p", W_CAS / NG_CAS, L_CAS, "g1", {"A": ("vbf", "f1", "g1")}, "A" * NG_CAS, "f1", False),
    ("XM4c", "p", W_CAS / NG_CAS, L_CAS, "f2", {"A": ("vbf", "f2", "s1")}, "A" * NG_CAS, "f2", False),
    ("XM7a/XM7b", "n", W_M7 / NG_M7, L_M7, "g1", {"A": ("g1", "avss", "g1"), "B": ("g1", "avss", "s1")},
     abba(NG_M7), "avss", True),
    ("XM6", "n", W_M6 / NG_M6, L_M6, "avss", {"A": ("s1", "avss", "h")}, "A" * NG_M6, "avss", True),
    ("XM8a/XM8b", "p", W_M8 / NG_M8, L_M8, "h", {"a": ("h", "avdd", "h"), "b": ("h", "avdd", "s2")},
     abba(NG_M8).replace("A", "a").replace("B", "b"), "avdd", True),
    ("XM9", "n", W_M9 / NG_M9, L_M9, "s2", {"A": ("vbnc", "avss", "s2")}, "A" * NG_M9, "avss", True),
    ("XM10", "p", W_M10 / NG_M10, L_M10, "avdd", {"A": ("s2", "avdd", "out")}, "A" * NG_M10, "avdd", True),
    ("XM11/XM11d", "n", W_M11 / NG_M11, L_M11, "avss", {"A": ("nb3", "avss", "out"), "D": ("nb3", "avss", "nb3")},
     "A" * NG_M11 + "D" * NG_M11D, "avss", True),
    ("XM11p", "p", W_M11P / NG_M11P, L_M11P, "avdd", {"A": ("vbp", "avdd", "nb3")}, "A" * NG_M11P, "avdd", True),
]
assert W_FSK / NG_FSK == W_TAIL / NG_TAIL and W_M11D / NG_M11D == W_M11 / NG_M11, "a shared row needs one finger width"
TOP_SIDE = {("XM1/XM2", "A")}             # gates contacted above the row (the rest below)
# Metal3 tracks, nearest the rows first: the inputs (short stubs), the signal nets, then bias and
# supply; a net that is neither drawn nor a port gets no track, a drawn net not named here goes last
TRACK_ORDER = "inn inp s1 s2 out f1 f2 g1 h s nb3 vbf m1 vbn vbnc vbp avdd avss".split()
CHANNEL_RIGHT = -2.0                      # the Metal2/Metal4 lines end on their track's via


def build(path):
    lay = Layout("kedge_ota")
    y, right, centre = 0.0, 0.0, {}
    for name, kind, w, l, first, devices, order, ring, dummies in ROWS:
        strips, gates = chain(first, devices, order)
        sides = ["t" if (name, c) in TOP_SIDE else "b" for c in order]
        y0 = y + RING + RING_GAP_Y + HEAD_IN + CNT + 0.2
        top, r = mos_row(lay, y0, kind, w, l, strips, gates, sides, ring, dummies)
        centre[name] = y0 + w / 2
        y, right = top + ROW_GAP, max(right, r)
    # capacitors right of the rows, each centred on the row it stands beside where room allows
    xc, pad, floor = right + 6.0, right + 2.5, 0.0
    for _, (w, l), top_net, bottom_net, beside in CAPS:
        y0 = max(floor, centre[beside] - l / 2)
        mim(lay, xc, y0, w, l)
        top_plate_strap(lay, top_net, xc, y0 + l / 2, pad)
        bottom_plate_strap(lay, bottom_net, xc - 0.6, y0 - 0.6 + 0.8, pad)
        floor = y0 + l + CAP_GAP
    # channel: one Metal3 track a net, vias from each Metal2/Metal4 line, port labels on top
    tracks = [n for n in TRACK_ORDER if n in lay.points or n in PORTS]
    tracks += sorted(set(lay.points) - set(tracks)) + [n for n in PORTS if n not in tracks]
    for k, net in enumerate(tracks):
        x = CHANNEL_RIGHT - 0.5 - k * TRACK
        pts = lay.points.get(net, [])
        ys = [p for p, _ in pts] or [-1.0]
        lay.rect(METAL[3], x - M3W / 2, min(ys) - 0.5, x + M3W / 2, max(ys) + 0.5)
        for py, layer in pts:
            lay.rect(METAL[layer], x - VIA1 / 2 - MEND, py - M2W / 2, CHANNEL_RIGHT, py + M2W / 2)
            lay.via_stack(x, py, 2, 3) if layer == 2 else lay.via_stack(x, py, 3, 4)
        if net in PORTS:
            lay.top.add(gdstk.Label(net, (x, max(ys) + 0.3), layer=LABEL3[0], texttype=LABEL3[1]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/kedge_ota.py OUT.gds")
    build(sys.argv[1])
