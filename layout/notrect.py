import itertools
import math
import os
from types import SimpleNamespace

import klayout.db as db

import fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, and the enclosure used on both metals of a via stack
CUTS = {"li": ("mcon", 0.17, 0.19, 0.06), "met1": ("via", 0.15, 0.17, 0.085),
        "met2": ("via2", 0.2, 0.2, 0.085), "met3": ("via3", 0.2, 0.2, 0.1)}
STACK = ["li", "met1", "met2", "met3", "met4"]

SD = 0.29        # contacted source or drain strip, one licon column
TOOTH = 0.26     # met1 over a strip, wide enough for a via
BAR = 0.33       # poly gate bar under one licon row
BAR_GAP = 0.24   # diffusion edge to bar licon, keeps npc off the gate and licon off psdm
BAR_STEP = 0.54  # between stacked bar levels

# kit values for the resistance table, typical corner:
# sky130A/libs.tech/magic/sky130A.tech (extract style ngspice, "resist" in mOhm/sq, "contact" in mOhm per cut)
# and sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (RPERSQ, via RESISTANCE)
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CONTACT = {"ndiff": 185.0, "pdiff": 585.0, "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41}
CONTACTS = os.path.join(ROOT, "build", "contacts.txt")
CONTACT_CELLS = os.path.join(ROOT, "build", "simulated", "notrect_contacts.spice")


def snap(value):
    return round(value * 200) / 200


def dbu(value):
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.labels = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        nx = int(math.floor((x1 - x0 + space) / pitch + 1e-6))
        ny = int(math.floor((y1 - y0 + space) / pitch + 1e-6))
        if nx < 1 or ny < 1:
            return []
        left = snap((x0 + x1 - (nx * pitch - space)) / 2)
        bottom = snap((y0 + y1 - (ny * pitch - space)) / 2)
        centres = []
        for i in range(nx):
            for j in range(ny):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
                centres.append((x + size / 2, y + size / 2))
        return centres


def via_stack(sheet, x0, y0, x1, y1, bottom="met1", top="met3"):
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in levels:
        sheet.box(layer, x0, y0, x1, y1)
    counts = {}
    for layer in levels[:-1]:
        cut, size, space, inset = CUTS[layer]
        counts[cut] = len(sheet.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space))
    return counts


def strap(sheet, xc, y0, y1):
    """a column of mcons on the li at xc between y0 and y1, under a met1 tooth"""
    centres = sheet.cuts("mcon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.19)
    top = max(y for _, y in centres) + 0.145
    low = min(y for _, y in centres) - 0.145
    if top - low < 0.33:
        low, top = (low + top) / 2 - 0.165, (low + top) / 2 + 0.165
    sheet.box("met1", xc - TOOTH / 2, snap(low), xc + TOOTH / 2, snap(top))
    return SimpleNamespace(mcons=centres, y0=snap(low), y1=snap(top))


def contact_column(sheet, xc, y0, y1):
    """licons in a 0.17 column between y0 and y1, li over them with 0.08 at the ends"""
    centres = sheet.cuts("licon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.17)
    low = min(y for _, y in centres) - 0.165
    top = max(y for _, y in centres) + 0.165
    if top - low < 0.36:
        low, top = (low + top) / 2 - 0.18, (low + top) / 2 + 0.18
    sheet.box("li", xc - 0.085, snap(low), xc + 0.085, snap(top))
    return SimpleNamespace(licons=centres, y0=snap(low), y1=snap(top))


def mosfet(sheet, x, y, kind, w, l, nf=1, lvt=False, dummies=0, bar="top", level=0, joined=True):
    """Fingered nfet or pfet with vertical fingers; x, y is the diffusion's lower left corner.

    l is one length or one per real gate. bar is "top", "bottom", None, or one entry per real gate
    ("top" or ("top", level)), so that interdigitated devices take their gates out on separate bars.
    Neighbouring gates with the same entry share a bar, and bars of one side and level are joined in li.
    Dummy gates are padded on the side away from their neighbour's bar and tied to both their strips.
    """
    finger = snap(w / nf)
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * nf
    lengths = [lengths[0]] * dummies + lengths + [lengths[-1]] * dummies
    gates = len(lengths)
    edges = [x]
    for length in lengths:
        edges.append(snap(edges[-1] + SD + length))
    right = snap(edges[-1] + SD)
    top = snap(y + finger)
    sheet.box("diff", x, y, right, top)
    sheet.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if lvt:
        sheet.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

    # source and drain strips
    strips = []
    for left in edges:
        xc = snap(left + SD / 2)
        column = contact_column(sheet, xc, y + 0.06, top - 0.06)
        tooth = strap(sheet, xc, column.y0, column.y1)
        strips.append(SimpleNamespace(x0=left, x1=left + SD, xc=xc, y0=tooth.y0, y1=tooth.y1,
                                      licons=[y for _, y in column.licons], mcons=[y for _, y in tooth.mcons],
                                      li=(column.y0, column.y1)))
    spans = [(snap(left + SD), snap(left + SD + length)) for left, length in zip(edges, lengths)]

    # gates and their bars
    real = spans[dummies:dummies + nf]
    sides = [bar] * nf if bar is None or isinstance(bar, str) else list(bar)
    sides = [(side, level) if side is None or isinstance(side, str) else tuple(side) for side in sides]
    bars, owner, first = [], [], 0
    for index in range(nf):
        if index + 1 == nf or sides[index + 1] != sides[index]:
            made = gate_bar(sheet, real[first][0], real[index][1], *sides[index], y, top)
            bars.append(made)
            owner += [made] * (index + 1 - first)
            first = index + 1
    for side in ("top", "bottom"):
        group = [b for b in bars if b is not None and b.side == side]
        if group:
            reach = (top + 0.14, max(b.poly[3] for b in group) + 0.02) if side == "top" else \
                (min(b.poly[1] for b in group) - 0.02, y - 0.14)
            sheet.box("npc", min(b.li[0] for b in group) - 0.02, reach[0],
                      max(b.li[2] for b in group) + 0.02, reach[1])
    for side in {b.side for b in bars if b is not None}:
        for rank in {b.level for b in bars if b is not None and b.side == side}:
            row = [b for b in bars if b is not None and b.side == side and b.level == rank]
            if len(row) > 1 and joined:
                sheet.box("li", row[0].li[0], row[0].li[1], row[-1].li[2], row[0].li[3])
    for (gx0, gx1), made in zip(real, owner):
        low = made.poly[1] if made and made.side == "bottom" else y - 0.13
        high = made.poly[3] if made and made.side == "top" else top + 0.13
        sheet.box("poly", gx0, low, gx1, high)

    # dummies, padded and tied to the strips on either side
    pads = []
    ends = [(spans[i], strips[i:i + 2], sides[0][0]) for i in range(dummies)] + \
        [(spans[i], strips[i:i + 2], sides[-1][0]) for i in range(dummies + nf, gates)]
    for (gx0, gx1), pair, near in ends:
        away = "top" if near == "bottom" else "bottom"
        pad = gate_bar(sheet, gx0, gx1, away, 0, y, top)
        sheet.box("poly", gx0, pad.poly[1] if away == "bottom" else y - 0.13, gx1,
                  top + 0.13 if away == "bottom" else pad.poly[3])
        sheet.box("li", pair[0].xc - 0.085, pad.li[1], pair[1].xc + 0.085, pad.li[3])
        for strip in pair:
            if away == "top":
                sheet.box("li", strip.xc - 0.085, strip.li[1] - 0.01, strip.xc + 0.085, pad.li[3])
            else:
                sheet.box("li", strip.xc - 0.085, pad.li[1], strip.xc + 0.085, strip.li[0] + 0.01)
        pads.append(pad)

    return SimpleNamespace(x0=x, x1=right, y0=y, y1=top, kind=kind, w=w, l=l, nf=nf, finger=finger,
                           strips=strips, gates=spans, bars=bars, owner=owner, pads=pads, dummies=dummies,
                           real=strips[dummies:dummies + nf + 1])


def gate_bar(sheet, x0, x1, side, level, y, top):
    """poly bar over x0..x1, with a licon row, npc and a li bar"""
    if side is None:
        return None
    if x1 - x0 < 0.27:
        middle = (x0 + x1) / 2
        x0, x1 = snap(middle - 0.135), snap(middle + 0.135)
    if side == "top":
        b0 = snap(top + BAR_GAP - 0.08 + level * BAR_STEP)
    else:
        b0 = snap(y - BAR_GAP + 0.08 - level * BAR_STEP - BAR)
    b1 = b0 + BAR
    sheet.box("poly", x0, b0, x1, b1)
    licons = sheet.cuts("licon", x0 + 0.05, b0 + 0.08, x1 - 0.05, b1 - 0.08, 0.17, 0.17)
    lx0 = min(cx for cx, _ in licons) - 0.165
    lx1 = max(cx for cx, _ in licons) + 0.165
    li = sheet.box("li", snap(lx0), b0 + 0.08, snap(lx1), b1 - 0.08)
    # npc reaches back to the diffusion edge so that stacked bar levels share one npc shape
    if side == "top":
        sheet.box("npc", lx0 - 0.02, top + 0.14, lx1 + 0.02, b1 + 0.02)
    else:
        sheet.box("npc", lx0 - 0.02, b0 - 0.02, lx1 + 0.02, y - 0.14)
    return SimpleNamespace(side=side, level=level, poly=(x0, b0, x1, b1), li=li, licons=len(licons),
                           y=snap((b0 + b1) / 2))


def tap(sheet, kind, x0, y0, x1, y1):
    """n-tap or p-tap strip, licons along its length and li over them"""
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 < y1 - y0:
        column = contact_column(sheet, snap((x0 + x1) / 2), y0 + 0.12, y1 - 0.12)
        return SimpleNamespace(licons=len(column.licons), li=(snap((x0 + x1) / 2) - 0.085, column.y0,
                                                              snap((x0 + x1) / 2) + 0.085, column.y1))
    yc = snap((y0 + y1) / 2)
    licons = sheet.cuts("licon", x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085, 0.17, 0.17)
    lx0 = snap(min(cx for cx, _ in licons) - 0.165)
    lx1 = snap(max(cx for cx, _ in licons) + 0.165)
    sheet.box("li", lx0, yc - 0.085, lx1, yc + 0.085)
    return SimpleNamespace(licons=len(licons), li=(lx0, yc - 0.085, lx1, yc + 0.085))


def tap_ring(sheet, kind, x0, y0, x1, y1, width=0.29):
    """closed tap ring of the given outer box; corners carry no licons"""
    sheet.box("tap", x0, y0, x1, y0 + width)
    sheet.box("tap", x0, y1 - width, x1, y1)
    sheet.box("tap", x0, y0, x0 + width, y1)
    sheet.box("tap", x1 - width, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    sheet.box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    sheet.box(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    half = snap(width / 2)
    inner = width + 0.1
    count = 0
    for yc in (y0 + half, y1 - half):
        count += len(sheet.cuts("licon", x0 + inner, yc - 0.085, x1 - inner, yc + 0.085, 0.17, 0.17))
        sheet.box("li", x0 + half - 0.085, yc - 0.085, x1 - half + 0.085, yc + 0.085)
    for xc in (x0 + half, x1 - half):
        count += len(sheet.cuts("licon", xc - 0.085, y0 + inner, xc + 0.085, y1 - inner, 0.17, 0.17))
        sheet.box("li", xc - 0.085, y0 + half - 0.085, xc + 0.085, y1 - half + 0.085)
    return SimpleNamespace(licons=count, centre=(x0 + half, y0 + half, x1 - half, y1 - half))


def poly_resistor(sheet, x, y, length):
    """res_high_po of 0.35 um width drawn as the kit's generator does, lying along x; x, y is the body's lower left"""
    width = 0.35
    head = 2.08
    right = snap(x + length)
    sheet.box("poly", x - head, y, right + head, y + width)
    sheet.box("polyres", x, y, right, y + width)
    sheet.box("npc", x - head - 0.095, y - 0.095, right + head + 0.095, y + width + 0.095)
    for implant in ("rpm", "psdm"):
        sheet.box(implant, x - head - 0.2, y - 0.46, right + head + 0.2, y + width + 0.46)
    ends = []
    for low, high in ((x - 2.0, x), (right, right + 2.0)):
        sheet.box("licon", low, y + 0.08, high, y + 0.27)
        sheet.box("li", low - 0.08, y, high + 0.08, y + width)
        mcons = [cx for cx, _ in sheet.cuts("mcon", low, y + 0.09, high, y + 0.26, 0.17, 0.19)]
        ends.append(sheet.box("met1", snap(min(mcons) - 0.145), y, snap(max(mcons) + 0.145), y + width))
    return SimpleNamespace(x0=x, x1=right, y0=y, y1=y + width, ends=ends, length=length)


def via(sheet, xc, yc, bottom="met1"):
    """one mcon, via or via2 at a point, enclosed for a vertical tooth"""
    if bottom == "li":
        sheet.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        sheet.box("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        sheet.box("met1", xc - 0.13, yc - 0.17, xc + 0.13, yc + 0.17)
    elif bottom == "met1":
        sheet.box("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        sheet.box("met1", xc - 0.13, yc - 0.17, xc + 0.13, yc + 0.17)
        sheet.box("met2", xc - 0.13, yc - 0.17, xc + 0.13, yc + 0.17)
    else:
        sheet.box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        sheet.box("met2", xc - 0.2, yc - 0.15, xc + 0.2, yc + 0.15)
        sheet.box("met3", xc - 0.165, yc - 0.2, xc + 0.165, yc + 0.2)


def tooth(sheet, strip, y):
    """extend a strip's met1 tooth to y"""
    sheet.box("met1", strip.xc - TOOTH / 2, min(strip.y0, y), strip.xc + TOOTH / 2, max(strip.y1, y))


class Channel:
    """met2 tracks at fixed heights, each drawn over the span of what lands on it"""

    def __init__(self, sheet, heights):
        self.sheet = sheet
        self.y = dict(heights)
        self.spans = {name: [] for name in heights}
        self.vias = {name: [] for name in heights}

    def land(self, name, x):
        near = [other for other in self.vias[name] if abs(other - x) < 0.45]
        if near:
            # a neighbouring via of the same net is joined in met1 rather than crowded by a second cut
            y = self.y[name]
            self.sheet.box("met1", min(x, near[0]) - 0.13, y - 0.17, max(x, near[0]) + 0.13, y + 0.17)
        else:
            via(self.sheet, x, self.y[name])
            self.vias[name].append(x)
        self.spans[name].append(x)

    def reach(self, name, x):
        self.spans[name].append(x)

    def draw(self):
        for name, spread in self.spans.items():
            if spread:
                self.sheet.box("met2", min(spread) - 0.2, self.y[name] - 0.15, max(spread) + 0.2, self.y[name] + 0.15)


def drop(sheet, channel, name, strip):
    """a strip's tooth down or up to a track"""
    tooth(sheet, strip, channel.y[name])
    channel.land(name, strip.xc)


def lead(sheet, channel, name, bar, x):
    """a gate bar to a track, from x along the bar (or past its end)"""
    y = channel.y[name]
    sheet.box("li", min(x - 0.085, bar.li[0]), bar.li[1], max(x + 0.085, bar.li[2]), bar.li[3])
    via(sheet, x, bar.y, bottom="li")
    sheet.box("met1", x - 0.13, min(bar.y, y), x + 0.13, max(bar.y, y))
    channel.land(name, x)


def link(sheet, x, *stops):
    """met3 riser at x joining tracks given as (channel, name)"""
    heights = [channel.y[name] for channel, name in stops]
    for channel, name in stops:
        via(sheet, x, channel.y[name], bottom="met2")
        channel.reach(name, x)
    sheet.box("met3", x - 0.165, min(heights) - 0.2, x + 0.165, max(heights) + 0.2)


def write(sheet):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, sheet.cell.name + ".gds")
    sheet.layout.write(path)
    box = sheet.cell.bbox()
    print(f"{sheet.cell.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {path}")


def bodybias():
    sheet = Sheet(db.Layout(), "notrect_bodybias")
    sheet.layout.dbu = 0.001

    # selector pair on one diffusion: ac | g=vrec | nw | g=ac | vrec
    xd, yd = 0.86, 1.9
    pair = mosfet(sheet, xd, yd, "p", 4, 0.15, nf=2, bar=["top", "bottom"])
    ac, nw, vrec = pair.strips
    well = tap(sheet, "n", xd - 0.56, yd, xd - 0.27, pair.y1)
    width = snap(pair.x1 + 0.3)
    sheet.box("nwell", 0, yd - 0.3, width, pair.y1 + 0.3)

    # cross-coupled gates in li
    top, bottom = pair.bars
    sheet.box("li", top.li[0], top.li[1], vrec.xc + 0.085, top.li[3])
    sheet.box("li", vrec.xc - 0.085, vrec.li[1], vrec.xc + 0.085, top.li[3])
    sheet.box("li", ac.xc - 0.085, bottom.li[1], bottom.li[2], bottom.li[3])
    sheet.box("li", ac.xc - 0.085, bottom.li[1], ac.xc + 0.085, ac.li[0])

    # rails
    rail_top = snap(top.poly[3] + 0.12)
    rail_bottom = snap(bottom.poly[1] - 0.12)
    sheet.box("met1", 0, rail_top, width, rail_top + 0.4)
    sheet.box("met1", 0, rail_bottom - 0.4, width, rail_bottom)
    tooth(sheet, vrec, rail_top)
    tooth(sheet, ac, rail_bottom)

    # well tie to the shared drain
    tie = snap(yd + 1.0)
    strap(sheet, snap(xd - 0.415), well.li[1], well.li[3])
    via(sheet, snap(xd - 0.415), tie)
    via(sheet, nw.xc, tie)
    sheet.box("met2", 0, tie - 0.17, nw.xc + 0.13, tie + 0.17)

    # substrate tie
    ground = snap(rail_bottom - 0.4 - 0.2)
    tap(sheet, "p", 0.3, ground - 0.49, width - 0.3, ground - 0.2)
    via_stack(sheet, 0, ground - 0.6, width, ground - 0.1, bottom="li", top="met1")

    sheet.label("met1", "vrec", width / 2, rail_top + 0.2)
    sheet.label("met1", "ac", width / 2, rail_bottom - 0.2)
    sheet.label("met2", "nw", 0.2, tie)
    sheet.label("met1", "vss", width / 2, ground - 0.35)
    write(sheet)
    return SimpleNamespace(sheet=sheet, width=width, ac=snap(rail_bottom - 0.2), nw=tie, vss=snap(ground - 0.35))


def buffer():
    sheet = Sheet(db.Layout(), "notrect_buffer")
    sheet.layout.dbu = 0.001

    # nmos row, tops aligned so that the gate bars line up
    row = 3.0
    x1, x4 = 0.6, 2.2
    m1 = mosfet(sheet, x1, row - 0.42, "n", 0.42, 0.15)
    m3 = mosfet(sheet, x4, row - 2.0, "n", 4, 0.15, nf=2)

    # xm1b under xm1, its gate bar brought round the left of xm1 to the in join
    m1b = mosfet(sheet, x1, 1.69, "n", 0.42, 0.5, lvt=True, bar="bottom")
    sheet.box("nsdm", x1 - 0.125, m1b.y0 - 0.125, x4, m1.y1 + 0.125)

    # pmos row, bottoms aligned, bars facing the nmos bars
    row_p = snap(m3.bars[0].poly[3] + 0.7 + BAR_GAP + 0.25)
    m2 = mosfet(sheet, x1, row_p, "p", 4, 0.15, nf=2, bar="bottom")
    m4 = mosfet(sheet, x4, row_p, "p", 8, 0.15, nf=4, bar="bottom")
    m4b = mosfet(sheet, snap(m4.x1 + 0.4), row_p, "p", 1, 0.35, lvt=True, bar="bottom")
    sheet.box("psdm", m2.x0 - 0.125, row_p - 0.125, m4b.x1 + 0.125, m4.y1 + 0.125)
    width = snap(m4b.x1 + 0.45)

    # gate joins
    low, high = m1.bars[0].li[3], m2.bars[0].li[1]
    track = snap((low + high) / 2)
    sheet.box("li", x1 - 0.05, low, m2.bars[0].li[0] + 0.17, high)
    sheet.box("li", x4 - 0.3, low, m3.bars[0].li[0] + 0.17, high)
    sheet.box("li", x4 - 0.3, m4.bars[0].li[1], m4.bars[0].li[0] + 0.17, high)
    sheet.box("mcon", x1 - 0.01, track - 0.085, x1 + 0.16, track + 0.085)
    sheet.box("mcon", x4 - 0.19, track - 0.085, x4 - 0.02, track + 0.085)
    sheet.box("li", m4.bars[0].li[2] - 0.1, m4.bars[0].li[1], m4b.bars[0].li[0] + 0.1, m4.bars[0].li[3])
    gate = m1b.bars[0].li
    sheet.box("li", x1 - 0.3, gate[1], gate[2], gate[3])
    sheet.box("li", x1 - 0.3, gate[1], x1 - 0.13, low)
    sheet.box("li", x1 - 0.3, low - 0.17, x1 + 0.25, low)

    # channel tracks: in, mid, out
    sheet.box("met1", 0, track - 0.13, x1 + 0.22, track + 0.13)
    mid = m1.strips[1]
    sheet.box("met1", mid.xc - 0.13, track - 0.13, x4 + 0.04, track + 0.13)
    tooth(sheet, mid, track)
    tooth(sheet, m2.strips[1], track)
    sheet.box("met1", mid.xc - 0.13, m1b.strips[1].y0, m1b.strips[1].xc + 0.13, mid.y1)
    out = [m3.strips[1], m4.strips[1], m4.strips[3], m4b.strips[1]]
    sheet.box("met1", out[0].xc - 0.13, track - 0.13, width, track + 0.13)
    for strip in out:
        tooth(sheet, strip, track)

    # rails over the taps
    ground = snap(m3.y0 - 0.35)
    supply = snap(m4.y1 + 0.35)
    sheet.box("met1", 0, ground - 0.5, width, ground)
    sheet.box("met1", 0, supply, width, supply + 0.5)
    for kind, y in (("p", ground - 0.25), ("n", supply + 0.25)):
        strip = tap(sheet, kind, 0.3, y - 0.145, width - 0.3, y + 0.145)
        sheet.cuts("mcon", strip.li[0], strip.li[1], strip.li[2], strip.li[3], 0.17, 0.19)
    for strip in (m1.strips[0], m1b.strips[0], m3.strips[0], m3.strips[2]):
        tooth(sheet, strip, ground)
    for strip in (m2.strips[0], m2.strips[2], m4.strips[0], m4.strips[2], m4.strips[4], m4b.strips[0]):
        tooth(sheet, strip, supply)
    sheet.box("nwell", 0, row_p - 0.3, width, supply + 0.7)

    sheet.label("met1", "in", 0.1, track)
    sheet.label("met1", "out", width - 0.1, track)
    sheet.label("met1", "vss", width / 2, ground - 0.25)
    sheet.label("met1", "vrec", width / 2, supply + 0.25)
    write(sheet)
    return SimpleNamespace(sheet=sheet, width=width, track=track, vss=snap(ground - 0.25), vrec=snap(supply + 0.25))


def sink_row(sheet, x, y, count, pitch, w, l):
    """current sinks turned on their side, one w wide diffusion column each and one poly gate across the row;
    the end columns are dummies with every terminal at vss, their gates contacted on the outer side"""
    drain_low = snap(y + SD + l)
    top = snap(drain_low + SD)
    columns = [snap(x + index * pitch) for index in range(count)]
    drains = []
    for index, x0 in enumerate(columns):
        sheet.box("diff", x0, y, x0 + w, top)
        strips = []
        for low in (y, drain_low):
            licons = sheet.cuts("licon", x0 + 0.06, low + 0.06, x0 + w - 0.06, low + SD - 0.06, 0.17, 0.17)
            yc = snap(low + SD / 2)
            li = sheet.box("li", snap(min(cx for cx, _ in licons) - 0.165), yc - 0.085,
                           snap(max(cx for cx, _ in licons) + 0.165), yc + 0.085)
            strips.append(li)
        source, drain = strips

        # source strip straight down to the ring
        mcons = sheet.cuts("mcon", source[0], source[1], source[2], source[3], 0.17, 0.19)
        sheet.box("met1", snap(min(cx for cx, _ in mcons) - 0.145), 0.3,
                  snap(max(cx for cx, _ in mcons) + 0.145), source[3] + 0.06)
        if index in (0, count - 1):
            outer = -1 if index == 0 else 1
            edge = x0 if index == 0 else x0 + w
            pad = (snap(edge + outer * 0.6), snap(edge + outer * 0.13))
            sheet.box("poly", min(pad[0], x0 - 0.13), y + SD, max(pad[0], x0 + w + 0.13), drain_low)
            xc = snap(edge + outer * 0.45)
            sheet.cuts("licon", xc - 0.085, y + SD + 0.1, xc + 0.085, drain_low - 0.1, 0.17, 0.17)
            sheet.box("npc", xc - 0.185, y + SD + 0.02, xc + 0.185, drain_low - 0.02)
            sheet.box("li", xc - 0.085, source[1], xc + 0.085, drain[3])
            sheet.box("li", min(xc - 0.085, source[0]), source[1], max(xc + 0.085, source[2]), source[3])
            sheet.box("li", min(xc - 0.085, drain[0]), drain[1], max(xc + 0.085, drain[2]), drain[3])
        else:
            drains.append(SimpleNamespace(x0=x0, li=drain))
    sheet.box("poly", columns[1] - 0.13, y + SD, columns[-2] + w + 0.13, drain_low)
    sheet.box("nsdm", columns[0] - 0.125, y - 0.125, columns[-1] + w + 0.125, top + 0.125)
    return SimpleNamespace(columns=columns, drains=drains, y0=y, y1=top, gate=(snap(y + SD), drain_low),
                           x1=columns[-1] + w)


def gate_contact(sheet, xc, yc):
    """licon on a wide poly gate outside the diffusion, taken up to met1"""
    sheet.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    sheet.box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    via(sheet, xc, yc, bottom="li")


def pair(sheet, x, y, n, p, levels=(0,), shift=0.0):
    """n device at y with its gates run straight up into a p device above, each gate on a bar of its own level
    between them; n and p are (finger width, length, lvt), and shift moves the p device along x"""
    nf = len(levels)
    lower = mosfet(sheet, x, y, "n", n[0] * nf, n[1], nf=nf, lvt=n[2], bar=[("top", level) for level in levels],
                   joined=False)
    low = snap(lower.y1 + BAR_GAP - 0.08 + max(levels) * BAR_STEP + BAR + BAR_GAP - 0.08)
    upper = mosfet(sheet, snap(x + shift), low, "p", p[0] * nf, p[1], nf=nf, lvt=p[2], bar=None)
    for (nx0, nx1), (px0, px1), bar in zip(lower.gates, upper.gates, lower.owner):
        sheet.box("poly", max(nx0, px0), lower.y1, min(nx1, px1), upper.y0)
        sheet.box("poly", min(nx0, px0), bar.poly[1], max(nx1, px1), bar.poly[3])
        sheet.box("poly", nx0, lower.y1, nx1, bar.poly[3])
        sheet.box("poly", px0, bar.poly[1], px1, upper.y0)
    return SimpleNamespace(n=lower, p=upper, bars=lower.bars)


def join(sheet, first, second):
    """met1 between two strips one above the other"""
    sheet.box("met1", min(first.xc, second.xc) - TOOTH / 2, min(first.y0, second.y0),
              max(first.xc, second.xc) + TOOTH / 2, max(first.y1, second.y1))


def place_mirror(diodes, shifts):
    """drain strip nets of a diode and shift mirror on one diffusion with shared drains: the end strips serve one
    finger each, the inner ones two; picks the arrangement whose shift fingers sit closest to the middle, then
    in the shortest runs, then spread over the row as the diode fingers are"""
    fingers = diodes + shifts
    drains = list(range(0, fingers + 1, 2))
    served = {s: [f for f in (s, s + 1) if 1 <= f <= fingers] for s in drains}
    best = None
    middle = (fingers + 1) / 2

    def moment(group):
        return sum((f - middle) ** 2 for f in group) / len(group)

    for count in range(1, len(drains) + 1):
        for choice in itertools.combinations(drains, count):
            taken = [f for s in choice for f in served[s]]
            if len(taken) != shifts:
                continue
            offset = abs(sum(taken) / len(taken) - middle)
            run = max(len(list(group)) for _, group in itertools.groupby(f - i for i, f in enumerate(taken)))
            rest = [f for f in range(1, fingers + 1) if f not in taken]
            spread = abs(moment(taken) - moment(rest))
            key = (round(offset, 6), run, round(spread, 6))
            if best is None or key < best[0]:
                best = (key, set(choice))
    if best is None:
        raise ValueError(f"no arrangement of {diodes} and {shifts} fingers on shared drains")
    return ["g1b" if s in best[1] else "g1" if s in served else "ref" for s in range(fingers + 1)]


def comparator():
    sheet = Sheet(db.Layout(), "notrect_comparator")
    sheet.layout.dbu = 0.001

    # sizes that may still move; every placement below follows from them
    diode_fingers = 13          # xmd1
    shift_fingers = 6           # xmf
    line_length = 0.7           # xmd1 and xmf
    input_length = 0.7          # xmi1
    discharge_fingers = 5       # xmt4, 4 um each
    discharge_length = 2
    hold_cap = 0.5              # xct1 and xct2, width and length
    shift_resistor = 76         # xr1
    bias_resistor_length = 42   # xrb
    units, gated = 22, 15
    left = 1.0

    # trim unit columns: A is the armed group, digits are the gated bits, placed about the middle of the row
    order = "A33A32A3210A123A23A33A"
    assert len(order) == units and order.count("A") == units - gated
    assert [order.count(str(bit)) for bit in range(4)] == [1, 2, 4, 8]

    # heights: sinks and their tracks, the switch band, the channels under the p row, then the rows above
    sink_y = 1.0
    below = {"e0": 1.7, "e1": 2.2, "e2": 2.7, "e3": 3.2, "armed": 3.7}
    band = snap(sink_y + 2 * SD + 4 + 0.32)
    band_p = snap(band + 0.42 + 0.65)
    well_top = snap(band_p + 0.42 + 0.24)
    switch_tap = snap(band_p + 0.42 + 0.46)
    guide = snap(switch_tap + 0.7)
    row_p = snap(guide + 3.05)
    shift = row_p - 8.5

    # delay and gate logic in the band at the left, trim units after them
    pitch = 2.2
    delay = Channel(sheet, {"out": 1.7, "nb": 1.7, "fallen": 1.7, "outb": 2.2, "discharge": 2.2, "pb": 2.2,
                            "opened": 2.7, "st": 2.7, "arm": 3.2, "armed": 3.7, "dn": 4.2, "sense": 4.2,
                            "disarmed": 4.7})
    sinks_track = Channel(sheet, {name: y for name, y in below.items() if name != "armed"})
    guides = Channel(sheet, {"t0": guide, "t1": guide + 0.5, "t2": guide + 1.0, "t3": guide + 1.5,
                             "g1": guide, "g1b": guide + 0.5})
    mirror_track = Channel(sheet, {"ref": guide + 1.0, "g1": guide + 1.5, "g1b": guide + 2.0})

    # xmt4 under three delay cells, whose teeth pass between its strips
    hold = mosfet(sheet, left, sink_y - 0.1, "n", 4 * discharge_fingers, discharge_length, nf=discharge_fingers,
                  bar="top")
    for index, strip in enumerate(hold.strips):
        if index % 2:
            drop(sheet, delay, "dn", strip)
        else:
            tooth(sheet, strip, 0.3)
    windows = [snap(a.xc + 0.7) for a, b in zip(hold.strips, hold.strips[1:])]

    # inverter chain: out -> outb -> opened, arm -> disarmed -> armed
    cells = {}
    for name, x, n, p, levels, gate, output in (
            ("a", windows[0], (0.42, 0.15, False), (3, 0.15, False), (0,), "out", "outb"),
            ("b", windows[1], (0.42, 0.15, False), (0.84, 0.15, False), (0,), "outb", "opened"),
            ("e", windows[2], (0.42, 0.15, False), (0.42, 0.15, False), (0, 0), "disarmed", "armed")):
        cell = pair(sheet, x, band, n, p, levels=levels)
        cells[name] = cell
        for strip in cell.n.strips[0::2]:
            tooth(sheet, strip, 0.3)
        join(sheet, cell.n.strips[1], cell.p.strips[1])
        drop(sheet, delay, output, cell.n.strips[1])
        lead(sheet, delay, gate, cell.bars[0], snap(x - 0.3))
    lead(sheet, delay, "nb", hold.bars[0], snap(hold.x1 + 0.3))

    # xmt13 in the window after the inverters
    keeper = mosfet(sheet, windows[3], band, "n", 0.42, 0.15, bar="top")
    drop(sheet, delay, "discharge", keeper.strips[0])
    tooth(sheet, keeper.strips[1], 0.3)
    lead(sheet, delay, "disarmed", keeper.bars[0], snap(windows[3] - 0.3))

    x = snap(hold.x1 + 1.04)
    slow = pair(sheet, x, band, (0.42, 1, False), (0.84, 0.5, False))
    tooth(sheet, slow.n.strips[0], 0.3)
    join(sheet, slow.n.strips[1], slow.p.strips[1])
    drop(sheet, delay, "disarmed", slow.n.strips[1])
    lead(sheet, delay, "arm", slow.bars[0], snap(x - 0.3))

    # xmt3 and xmt2 share the gate opened; xmt2's source ch meets xmt1 beside it
    x = snap(slow.n.x1 + 0.72)
    charge = pair(sheet, x, band, (0.42, 0.15, False), (0.42, 0.35, True), shift=-0.1)
    join(sheet, charge.n.strips[0], charge.p.strips[0])
    drop(sheet, delay, "arm", charge.n.strips[0])
    drop(sheet, delay, "discharge", charge.n.strips[1])
    lead(sheet, delay, "opened", charge.bars[0], snap(x - 0.4))
    source = mosfet(sheet, snap(charge.p.x1 + 0.27), band_p, "p", 1, 4, lvt=True, bar="bottom")
    ch, supply = source.strips
    sheet.box("met1", charge.p.strips[1].xc - 0.13, band_p + 0.03, ch.xc + 0.13, band_p + 0.33)
    lead(sheet, delay, "pb", source.bars[0], snap(source.x1 + 0.3))

    # xmt12 and the terminal level inverter: n devices under xmt1, xmte over it
    level_y = snap(band - 0.4)
    qualify = mosfet(sheet, snap(source.x0 + 0.12), level_y, "n", 0.42, 0.15, bar="bottom")
    drop(sheet, delay, "dn", qualify.strips[0])
    drop(sheet, delay, "discharge", qualify.strips[1])
    lead(sheet, delay, "fallen", qualify.bars[0], snap(qualify.x1 + 0.3))
    level_n = mosfet(sheet, snap(qualify.x1 + 0.57), level_y, "n", 1.12, 1, nf=2, bar="bottom")
    level_p = mosfet(sheet, level_n.x0, snap(source.y1 + 0.53), "p", 0.84, 1, lvt=True, bar="top")
    for strip in level_n.strips[0::2]:
        tooth(sheet, strip, 0.3)
    join(sheet, level_n.strips[1], level_p.strips[1])
    drop(sheet, delay, "fallen", level_n.strips[1])
    sense_x = snap(sum(level_n.gates[0]) / 2)
    lead(sheet, delay, "sense", level_p.bars[0], sense_x)
    lead(sheet, delay, "sense", level_n.bars[0], sense_x)
    sheet.box("nsdm", charge.n.x0 - 0.125, level_y - 0.125, level_n.x1 + 0.125, band + 0.545)
    sheet.box("psdm", level_p.x0 - 0.125, source.y1, level_p.x1 + 0.125, level_p.y1 + 0.125)
    sheet.box("lvtn", level_p.x0 - 0.18, source.y1, level_p.x1 + 0.18, level_p.y1 + 0.18)

    # xmt11 and xmt10 over the last window of xmt4: arm | opened | rs | disarmed | ref
    assert discharge_fingers > 3, "xmt10 and xmt11 need a free window over xmt4"
    x = snap(hold.strips[-2].xc + 1.15)
    restore = mosfet(sheet, x, band_p, "p", 0.84, 0.15, nf=2, bar=[("bottom", 0), ("bottom", 1)])
    drop(sheet, delay, "arm", restore.strips[0])
    lead(sheet, delay, "opened", restore.bars[0], snap(x - 0.3))
    lead(sheet, delay, "disarmed", restore.bars[1], snap(x - 0.7))

    sheet.box("psdm", hold.x0 - 0.125, band_p - 0.125, source.x1 + 0.125, band_p + 0.545)

    # xmt5, then the hold capacitors on arm
    clear_arm = mosfet(sheet, snap(source.x1 + 1.1), band, "n", 0.42, 0.5, lvt=True, bar="top")
    tooth(sheet, clear_arm.strips[0], 0.3)
    drop(sheet, delay, "arm", clear_arm.strips[1])
    lead(sheet, delay, "st", clear_arm.bars[0], snap(clear_arm.x0 - 0.3))
    cap_low = mosfet(sheet, snap(clear_arm.x1 + 0.66), band, "n", hold_cap, hold_cap, bar="bottom")
    for strip in cap_low.strips:
        tooth(sheet, strip, 0.3)
    lead(sheet, delay, "arm", cap_low.bars[0], snap(cap_low.x0 - 0.3))
    cap_high = mosfet(sheet, snap(cap_low.x1 + 0.92), band_p, "p", hold_cap, hold_cap, bar="bottom")
    lead(sheet, delay, "arm", cap_high.bars[0], snap(cap_high.x0 - 0.3))

    # trim bits gated by armed: nand (t, armed) and inverter on one diffusion each side
    bits = []
    x = snap(cap_high.x1 + 1.0)
    for bit in range(4):
        cell = pair(sheet, x, band, (0.42, 0.15, False), (0.42, 0.15, False), levels=(0, 1, 0))
        nx, _, ground, enable = cell.n.strips
        _, nx_p, _, enable_p = cell.p.strips
        tooth(sheet, ground, 0.3)
        join(sheet, cell.n.strips[3], enable_p)
        level = cell.bars[0].y
        sheet.box("met1", nx.xc - 0.13, nx.y0, nx.xc + 0.13, level + 0.13)
        sheet.box("met1", nx.xc - 0.13, level - 0.17, snap(x + 1.08), level + 0.17)
        sheet.box("met1", nx_p.xc - 0.13, level - 0.13, nx_p.xc + 0.13, nx_p.y1)
        inverter = cell.bars[2]
        sheet.box("li", snap(x + 0.865), inverter.li[1], inverter.li[2], inverter.li[3])
        via(sheet, snap(x + 0.95), level, bottom="li")
        drop(sheet, sinks_track, f"e{bit}", enable)
        lead(sheet, guides, f"t{bit}", cell.bars[0], snap(x - 0.3))
        lead(sheet, delay, "armed", cell.bars[1], snap(x - 0.72))
        bits.append(cell)
        x = snap(x + 2.6)
    sheet.box("nsdm", bits[0].n.x0 - 0.125, band - 0.125, bits[-1].n.x1 + 0.125, band + 0.545)
    sheet.box("psdm", bits[0].p.x0 - 0.125, bits[0].p.y0 - 0.125, bits[-1].p.x1 + 0.125, bits[-1].p.y1 + 0.125)

    # sink row and switches, one column a unit
    trim_x = snap(x - 0.2)
    sinks = sink_row(sheet, trim_x, sink_y, units + 2, pitch, 1, 4)
    for column, net in zip(sinks.drains, order):
        u = column.x0
        down = mosfet(sheet, u, band, "n", 0.42, 0.15, bar="top")
        up = mosfet(sheet, snap(u + 0.44), band_p, "p", 0.42, 0.35, lvt=True, bar="bottom")
        low, high = down.bars[0], up.bars[0]
        sheet.box("poly", low.poly[0], low.poly[1], high.poly[2], low.poly[3])
        sheet.box("li", low.li[0], low.li[1], high.li[2], low.li[3])
        sheet.box("npc", low.li[0] - 0.02, down.y1 + 0.14, high.li[2] + 0.02, up.y0 - 0.14)
        leg = down.strips[1]
        sheet.box("li", leg.xc - 0.085, column.li[1], leg.xc + 0.085, leg.li[0] + 0.01)
        join(sheet, leg, up.strips[0])
        drop(sheet, guides, "g1", down.strips[0])
        drop(sheet, guides, "g1b", up.strips[1])
        lead(sheet, delay if net == "A" else sinks_track, "armed" if net == "A" else f"e{net}", low, snap(u - 0.35))
    last = sinks.drains[-1].x0
    sheet.box("nsdm", trim_x + pitch - 0.125, sinks.y1, last + 0.855, band + 0.545)
    sheet.box("psdm", trim_x + pitch + 0.315, band_p - 0.125, last + 1.495, band_p + 0.545)

    # one gate contact for the whole sink row, taken up to nb
    nb_x = snap(sinks.drains[5].x0 + 1.36)
    gate_contact(sheet, nb_x, 4.7)
    via(sheet, nb_x, 4.7)
    sheet.box("met2", nb_x - 0.2, 4.55, nb_x + 0.2, 4.85)

    # n taps of the band's well: a rail under the p row at the left, a row over the switches
    rail = snap(row_p - 0.83)
    tap(sheet, "n", left, rail - 0.145, snap(trim_x - 0.5), rail + 0.145)
    via_stack(sheet, left, rail - 0.2, snap(trim_x - 0.5), rail + 0.2, bottom="li", top="met1")
    for strip in (cells["a"].p.strips[0], cells["b"].p.strips[0], *cells["e"].p.strips[0::2], slow.p.strips[0],
                  supply, level_p.strips[0], restore.strips[2], *cap_high.strips, *[s for cell in bits for s in cell.p.strips[0:3:2]]):
        tooth(sheet, strip, rail)

    # p row in the ref well: self-bias pair (xmb1 xmb2 xmb2 xmb1), gate line mirror (xmd1 and xmf interleaved)
    # under the start-up pull-ups, pull-up
    pair_devices = mosfet(sheet, left, row_p, "p", 16, 4, nf=4, lvt=True, dummies=1, bar="top")
    nets = place_mirror(diode_fingers, shift_fingers)
    mirror_x = snap(trim_x + 1.8)
    mirror = mosfet(sheet, mirror_x, row_p, "p", len(nets) - 1, line_length, nf=len(nets) - 1, lvt=True,
                    dummies=1, bar="bottom")
    pull = mosfet(sheet, snap(mirror.x1 + 1.2), row_p, "p", 9, 0.35, nf=5, lvt=True, dummies=1, bar="top")

    # start-up p side: xms1, xms7, xms0 with xms6 on one diffusion, xms9, the xms10 moscap, and xms5 beside
    # the pull-up, whose out track it shares
    row_s = row_p + 1.9
    feed = mosfet(sheet, 28.63, row_s, "p", 2, 4, lvt=True, bar="top")
    raise_ready = mosfet(sheet, 33.51, row_s, "p", 0.42, 4, lvt=True, bar="top")
    latch = mosfet(sheet, 38.85, row_s, "p", 0.84, [0.5, 0.35], nf=2, lvt=True, bar=[("top", 0), ("top", 1)])
    release = mosfet(sheet, 41.5, row_s, "p", 0.42, 1, bar="top")
    lift = mosfet(sheet, 44.1, row_s, "p", 1, 3, lvt=True, bar="top")
    clear = mosfet(sheet, snap(pull.x0 - 1.23), row_s, "p", 1, 0.35, lvt=True, bar="top")
    sheet.box("psdm", left - 0.125, row_p - 0.125, pull.x1 + 0.125, row_p + 4.125)
    sheet.box("lvtn", pull.x0 - 1.41, row_s - 0.18, pull.x0 + 0.5, row_s + 1.18)

    # input pair in the selected well nw, 2 um inside its edge: xmi1 on bottom bars, xmd2 on the second top
    # level so that its bar can pass the dummy pads, a a a b a a a by pairs
    sides, lengths = [], []
    for kind in "aaabaaa":
        sides += [("bottom", 0) if kind == "a" else ("top", 1)] * 2
        lengths += [input_length if kind == "a" else 0.35] * 2
    inputs = mosfet(sheet, snap(pull.x1 + 5.27), row_p, "p", 14, lengths, nf=14, lvt=True, dummies=1, bar=sides)
    nw_y = snap(row_p - 0.3)
    for x_tap in (snap(inputs.x0 - 1.2), snap(inputs.x1 + 0.27)):
        selected = tap(sheet, "n", x_tap, row_p - 0.5, x_tap + 0.29, inputs.y1)
        strap(sheet, snap(x_tap + 0.145), selected.li[1], selected.li[3])
        via(sheet, snap(x_tap + 0.145), nw_y)
    well_right = snap(inputs.x1 + 2.0)
    sheet.box("nwell", inputs.x0 - 2.0, row_p - 2.0, well_right, inputs.y1 + 2.0)

    width = snap(max(sinks.x1 + 1.3, well_right + 1.0, 3.1 + shift_resistor + 4.6))
    height = snap(34.6 + shift + 0.5)

    # wells: the band, the ref well over the p row with the xct2 notch, kept 1.27 um from nw
    ref_right = snap(pull.x1 + 2.0)
    notch = (snap(cap_low.x0 - 0.34), snap(cap_low.x1 + 0.34))
    sheet.box("nwell", left - 0.2, band_p - 0.18, notch[0], pair_devices.y1 + 0.18)
    sheet.box("nwell", notch[0], snap(cap_low.y1 + 0.34), notch[1], pair_devices.y1 + 0.18)
    sheet.box("nwell", notch[1], band_p - 0.18, snap(last + 2.45), well_top)
    tap(sheet, "n", snap(last + 1.65), snap(well_top - 0.63), snap(last + 2.25), snap(well_top - 0.34))
    via(sheet, snap(last + 1.95), snap(well_top - 0.485), bottom="li")
    sheet.box("nwell", notch[1], band_p - 0.18, ref_right, pair_devices.y1 + 0.18)
    tap(sheet, "n", snap(trim_x + pitch), switch_tap - 0.145, snap(ref_right - 0.5), switch_tap + 0.145)
    for index in range(1, units, 5):
        x_tie = snap(sinks.drains[index].x0 + 1.8)
        if x_tie > ref_right - 0.6:
            break
        via(sheet, x_tie, switch_tap, bottom="li")
        sheet.box("met1", x_tie - 0.13, switch_tap, x_tie + 0.13, mirror_track.y["ref"])
        mirror_track.land("ref", x_tie)

    # channels over the p row and the n row
    lift_y = shift + 0.5
    lower = Channel(sheet, {"ref": 13.4 + shift, "pb": 13.9 + shift, "ready": 13.9 + shift, "g2": 13.9 + shift,
                            "nb": 14.4 + shift, "vss": 14.4 + shift, "m": 14.4 + shift, "sx": 14.9 + shift,
                            "st": 14.9 + shift, "out": 14.9 + shift, "sense": 14.9 + shift})
    upper = Channel(sheet, {"nb": 15.4 + shift, "pb": 15.9 + shift, "st": 16.4 + shift, "g2": 16.9 + shift,
                            "out": 17.4 + shift, "m": 17.9 + shift, "ready": 18.4 + shift})
    top = Channel(sheet, {"vss": 23.9 + lift_y, "rb": 24.4 + lift_y, "g1b": 24.9 + lift_y, "g1": 25.4 + lift_y})

    # p row to the channels
    for index, net in enumerate(["pb", "ref", "nb", "ref", "pb"], 1):
        drop(sheet, lower, net, pair_devices.strips[index])
    lead(sheet, lower, "pb", pair_devices.bars[0], snap(sum(pair_devices.gates[1]) / 2))
    for strip, net in zip(mirror.strips[1:-1], nets):
        drop(sheet, mirror_track, net, strip)
    lead(sheet, mirror_track, "g1", mirror.bars[0], snap(mirror.x0 - 0.3))
    drop(sheet, lower, "ref", feed.strips[0])
    drop(sheet, lower, "sx", feed.strips[1])
    lead(sheet, lower, "pb", feed.bars[0], snap(sum(feed.gates[0]) / 2))
    drop(sheet, lower, "ref", raise_ready.strips[0])
    drop(sheet, lower, "ready", raise_ready.strips[1])
    lead(sheet, lower, "pb", raise_ready.bars[0], snap(sum(raise_ready.gates[0]) / 2))
    for strip, net in zip(latch.strips, ("ref", "sx", "st")):
        drop(sheet, lower, net, strip)
    lead(sheet, lower, "nb", latch.bars[0], snap(latch.x0 - 0.3))
    lead(sheet, lower, "ready", latch.bars[1], snap(latch.x1 + 0.3))
    drop(sheet, lower, "ready", release.strips[0])
    drop(sheet, lower, "ref", release.strips[1])
    lead(sheet, lower, "vss", release.bars[0], snap(release.x1 + 0.3))
    for strip in lift.strips:
        drop(sheet, lower, "ref", strip)
    lead(sheet, lower, "st", lift.bars[0], snap(sum(lift.gates[0]) / 2))
    drop(sheet, lower, "ref", clear.strips[0])
    drop(sheet, lower, "out", clear.strips[1])
    lead(sheet, lower, "ready", clear.bars[0], snap(clear.x0 - 0.3))
    for index, strip in enumerate(pull.strips[1:-1]):
        drop(sheet, lower, "out" if index % 2 else "ref", strip)
    lead(sheet, lower, "g2", pull.bars[0], snap(pull.x1 + 0.3))
    for index in range(15):
        drop(sheet, lower, "sense" if index % 2 == 0 else "m" if "aaabaaa"[index // 2] == "a" else "g2",
             inputs.strips[index + 1])
    lead(sheet, mirror_track, "g1b", inputs.bars[0], snap(inputs.x0 - 0.3))
    lead(sheet, lower, "g2", inputs.bars[1], snap(inputs.x0 - 0.3))

    # n row: bias mirror (xmb3 xmb4 xmb3), moscap and gate line sink on one diffusion, start-up n side,
    # output mirror (xmnm at both ends)
    row_n = 19.1 + lift_y
    bias = [mosfet(sheet, x, row_n, "n", w, 2, nf=nf, dummies=1, bar="bottom")
            for x, w, nf in ((left, 8, 2), (10.85, 4, 1), (18.4, 8, 2))]
    sinks_n = mosfet(sheet, 28.5, row_n, "n", 16, 2, nf=8, dummies=1, bar=["top"] * 2 + ["bottom"] * 6)

    # start-up n side: xms3 and xms8 on one diffusion, xms4, then xms2 sharing vss with the xms11 moscap
    start = snap(sinks_n.x1 + 0.8)
    kick = mosfet(sheet, start, row_n, "n", 0.84, [0.5, 0.15], nf=2, lvt=True, bar="bottom")
    clamp = mosfet(sheet, snap(start + 1.82), row_n, "n", 2, 0.15, lvt=True, bar="bottom")
    holder = mosfet(sheet, snap(start + 3.25), row_n, "n", 4, 2, nf=2, bar=[("bottom", 0), ("bottom", 1)])
    output = mosfet(sheet, snap(start + 8.5), row_n, "n", 5, 0.6, nf=10, dummies=1, bar="bottom")
    sheet.box("nsdm", left - 0.125, row_n - 0.125, output.x1 + 0.125, row_n + 4.125)

    # n row to the channels
    for device in (bias[0], bias[2]):
        drop(sheet, upper, "pb", device.strips[2])
        for strip in device.strips[1:4:2]:
            drop(sheet, top, "rb", strip)
        lead(sheet, upper, "nb", device.bars[0], snap(sum(device.gates[1]) / 2))
    drop(sheet, top, "vss", bias[1].strips[1])
    drop(sheet, upper, "nb", bias[1].strips[2])
    lead(sheet, upper, "nb", bias[1].bars[0], snap(sum(bias[1].gates[1]) / 2))
    for index, net in enumerate(["vss"] * 3 + ["g2", "vss"] * 3, 1):
        drop(sheet, top if net == "vss" else upper, net, sinks_n.strips[index])
    lead(sheet, top, "g1b", sinks_n.bars[0], snap(sum(sinks_n.gates[1]) / 2))
    lead(sheet, upper, "nb", sinks_n.bars[1], snap(sum(sinks_n.gates[5]) / 2))
    drop(sheet, upper, "pb", kick.strips[0])
    drop(sheet, top, "vss", kick.strips[1])
    drop(sheet, upper, "ready", kick.strips[2])
    lead(sheet, upper, "st", kick.bars[0], snap(kick.x0 - 0.3))
    drop(sheet, top, "vss", clamp.strips[0])
    drop(sheet, upper, "m", clamp.strips[1])
    lead(sheet, upper, "st", clamp.bars[0], snap(clamp.x1 + 0.3))
    drop(sheet, upper, "st", holder.strips[0])
    drop(sheet, top, "vss", holder.strips[1])
    drop(sheet, top, "vss", holder.strips[2])
    lead(sheet, upper, "nb", holder.bars[0], snap(sum(holder.gates[0]) / 2))
    lead(sheet, upper, "ready", holder.bars[1], snap(sum(holder.gates[1]) / 2))
    for index, net in enumerate(["m"] + ["vss", "out"] * 4 + ["vss", "m"], 1):
        drop(sheet, top if net == "vss" else upper, net, output.strips[index])
    lead(sheet, upper, "m", output.bars[0], snap(sum(output.gates[5]) / 2))

    # resistors: xr1 (g1b at the left, g1 at the right) under xrb (rb at the left, vss at the right)
    gate_resistor = poly_resistor(sheet, 3.1, 26.1 + lift_y, shift_resistor)
    bias_resistor = poly_resistor(sheet, 6.0, 28.21 + lift_y, bias_resistor_length)
    for end, channel, net, x in ((gate_resistor.ends[0], top, "g1b", 2.1),
                                 (gate_resistor.ends[1], top, "g1", gate_resistor.x1 + 1.0),
                                 (bias_resistor.ends[0], top, "rb", 5.0)):
        sheet.box("met1", x - 0.13, channel.y[net], x + 0.13, end[3])
        channel.land(net, x)
    sheet.box("met1", bias_resistor.x1 + 0.87, bias_resistor.ends[1][1], bias_resistor.x1 + 1.13, height - 0.5)
    for x in (0.25, width - 0.25):
        top.land("vss", x)

    # well capacitor above the resistors, gate on nw over the middle of the capacitor, reached by a met3 riser at
    # the right edge; the p-tap row under it carries a met1 rail to vss so that the n row's substrate tie is low
    base = 29.22 + lift_y
    tap(sheet, "p", 0.29, base, width - 0.29, base + 0.29)
    sheet.box("li", 0.06, base + 0.06, width - 0.06, base + 0.23)
    sheet.cuts("mcon", 0.5, base + 0.06, width - 0.5, base + 0.23, 0.17, 0.19)
    sheet.box("met1", 0, base + 0.03, width, base + 0.26)
    sheet.box("psdm", 0.165, base - 0.32, width - 0.165, base + 0.415)
    cap = mosfet(sheet, left, base + 1.23, "n", 34, 4, nf=10, bar="bottom")
    for strip in cap.strips:
        tooth(sheet, strip, height - 0.25)
    well_track = Channel(sheet, {"nw": snap(cap.y0 + 1.7)})
    for index in (1, 4, 8):
        lead(sheet, well_track, "nw", cap.bars[0], snap(sum(cap.gates[index]) / 2))
    link(sheet, snap(width - 1.3), (well_track, "nw"), (Channel(sheet, {"nw": nw_y}), "nw"))
    sheet.box("met2", inputs.x0 - 1.185, nw_y - 0.15, width, nw_y + 0.15)

    # risers between channels
    link(sheet, 1.2, (delay, "out"), (upper, "out"))
    link(sheet, snap(hold.x1 - 0.16), (delay, "nb"), (lower, "nb"), (upper, "nb"))
    link(sheet, snap(source.x1 + 0.72), (delay, "pb"), (lower, "pb"))
    link(sheet, snap(clear_arm.x0 + 0.6), (delay, "st"), (upper, "st"))
    link(sheet, 14.0, (lower, "pb"), (upper, "pb"))
    via(sheet, nb_x, 4.7, bottom="met2")
    sheet.box("met3", nb_x - 0.165, 4.5, nb_x + 0.165, upper.y["nb"] + 0.2)
    link(sheet, nb_x, (upper, "nb"))
    rail_x = snap(trim_x - 0.8)
    via(sheet, rail_x, mirror_track.y["ref"])
    sheet.box("met1", rail_x - 0.13, mirror_track.y["ref"], rail_x + 0.13, rail)
    mirror_track.reach("ref", rail_x)
    link(sheet, snap(mirror.x0 - 1.0), (mirror_track, "ref"), (lower, "ref"))
    # keep the g1b riser half a micron in: the start-up risers at 44 and 46.5 stay put while the mirror moves
    link(sheet, snap(mirror.x0 + 0.5), (mirror_track, "g1b"), (top, "g1b"))
    tied = snap(pull.x0 - 0.5)
    link(sheet, tied, (guides, "g1"), (mirror_track, "g1"))
    link(sheet, snap(tied + 0.7), (guides, "g1b"), (mirror_track, "g1b"))
    link(sheet, snap(gate_resistor.x1 + 1.4), (mirror_track, "g1"), (top, "g1"))
    link(sheet, 44.0, (lower, "vss"), (top, "vss"))
    link(sheet, 46.5, (lower, "st"), (upper, "st"))
    link(sheet, snap(pull.x0 - 2.23), (lower, "ready"), (upper, "ready"))
    link(sheet, snap(pull.x1 + 0.9), (lower, "g2"), (upper, "g2"))
    link(sheet, snap(pull.x1 + 1.6), (lower, "out"), (upper, "out"))
    link(sheet, snap(width - 2.0), (delay, "sense"), (lower, "sense"))
    link(sheet, snap(inputs.x0 + 1.0), (lower, "m"), (upper, "m"))

    # guard ring to vss
    tap_ring(sheet, "p", 0, 0, width, height)
    for x0, y0, x1, y1 in ((0, 0, width, 0.5), (0, height - 0.5, width, height),
                           (0, 0, 0.5, height), (width - 0.5, 0, width, height)):
        sheet.box("met1", x0, y0, x1, y1)
    for x0, y0, x1, y1 in ((0.3, 0.06, width - 0.3, 0.23), (0.3, height - 0.23, width - 0.3, height - 0.06),
                           (0.06, 0.3, 0.23, height - 0.3), (width - 0.23, 0.3, width - 0.06, height - 0.3)):
        sheet.cuts("mcon", x0, y0, x1, y1, 0.17, 0.19)

    # pins
    for bit in range(4):
        guides.reach(f"t{bit}", 0.2)
        sheet.label("met2", f"t{bit}", 0.2, guides.y[f"t{bit}"])
    for channel, net in ((lower, "ref"), (lower, "sense"), (upper, "out")):
        channel.reach(net, width - 0.2)
        sheet.label("met2", net, width - 0.2, channel.y[net])
    sheet.label("met2", "nw", width - 0.2, nw_y)
    sheet.label("met1", "vss", width / 2, 0.25)
    for channel in (delay, sinks_track, guides, mirror_track, lower, upper, top, well_track):
        channel.draw()
    write(sheet)
    return SimpleNamespace(sheet=sheet, width=width, height=height, ref=lower.y["ref"], sense=lower.y["sense"],
                           out=upper.y["out"], nw=nw_y, trim={f"t{bit}": guides.y[f"t{bit}"] for bit in range(4)})


def bridge_half(sheet, middle):
    """half a: MP1 in its own well with g1, nw1 and the plates; half b is its mirror"""
    xp, yp = 1.46, 9.5
    switch = mosfet(sheet, xp, yp, "p", 100, 0.15, nf=20)
    well = tap(sheet, "n", xp - 0.56, yp, xp - 0.27, switch.y1)
    sheet.box("nwell", xp - 0.86, yp - 0.3, switch.x1 + 0.3, switch.y1 + 0.3)

    # plates: vss at the bottom, ac in the middle, vrec on top
    vss = (0, 0, middle, 1.6)
    ac = (0, 7.35, middle - 0.25, snap(yp - 0.325))
    vrec = (0, snap(switch.bars[0].poly[3] + 0.5), middle, snap(switch.bars[0].poly[3] + 2.3))
    vias = {name: via_stack(sheet, *plate) for name, plate in (("vss", vss), ("ac", ac), ("vrec", vrec))}
    for index, strip in enumerate(switch.strips):
        tooth(sheet, strip, vrec[1] if index % 2 == 0 else ac[3])

    # gate and well ties to the left edge
    bar = switch.bars[0].li
    sheet.box("li", 0.3, bar[1], bar[0] + 0.1, bar[3])
    gate_y = snap((bar[1] + bar[3]) / 2)
    via(sheet, 0.3, gate_y, bottom="li")
    via(sheet, 0.3, gate_y)
    sheet.box("met2", 0, gate_y - 0.17, 0.43, gate_y + 0.17)
    strap(sheet, snap(xp - 0.415), well.li[1], well.li[3])
    well_y = snap(yp + 2.5)
    via(sheet, snap(xp - 0.415), well_y)
    sheet.box("met2", 0, well_y - 0.17, snap(xp - 0.285), well_y + 0.17)
    return SimpleNamespace(switch=switch, vss=vss, ac=ac, vrec=vrec, vias=vias, gate_y=gate_y, well_y=well_y)


def bridge():
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "notrect_bridge")
    half_sheet = Sheet(layout, "notrect_bridge_half")
    middle = 11.5
    width = 2 * middle
    half = bridge_half(half_sheet, middle)
    sheet.cell.insert(db.CellInstArray(half_sheet.cell.cell_index(), db.Trans()))
    sheet.cell.insert(db.CellInstArray(half_sheet.cell.cell_index(), db.Trans(db.Trans.M90, dbu(width), 0)))
    sheet.cell.flatten(True)

    # cross-coupled nmos in one p-tap ring, the gate bars on two levels so that the gate tracks can cross
    yn = 2.0
    xn = snap(middle - 0.45 - (13 * SD + 12 * 0.15))
    mn1 = mosfet(sheet, xn, yn, "n", 60, 0.15, nf=12)
    mn2 = mosfet(sheet, snap(width - xn - (mn1.x1 - mn1.x0)), yn, "n", 60, 0.15, nf=12, level=1)
    left = snap(xn - 0.27 - 0.29)
    tap_ring(sheet, "p", left, yn - 0.56, width - left, snap(mn2.bars[0].li[3] + 0.24 + 0.29))
    sheet.box("li", left + 0.06, yn - 0.95, width - left - 0.06, yn - 0.415)
    sheet.cuts("mcon", left + 0.1, yn - 0.9, width - left - 0.1, yn - 0.55, 0.17, 0.19)

    track_a, track_b = mn1.bars[0].li, mn2.bars[0].li
    drains_1, drains_2 = mn1.strips[1::2], mn2.strips[1::2]
    sheet.box("li", track_a[0], track_a[1], drains_2[-1].xc + 0.085, track_a[3])
    sheet.box("li", drains_1[0].xc - 0.085, track_b[1], track_b[2], track_b[3])
    for strip in drains_2:
        sheet.box("mcon", strip.xc - 0.085, track_a[1], strip.xc + 0.085, track_a[3])
    for strip in drains_1:
        sheet.box("mcon", strip.xc - 0.085, track_b[1], strip.xc + 0.085, track_b[3])
    for device in (mn1, mn2):
        for index, strip in enumerate(device.strips):
            tooth(sheet, strip, half.vss[3] if index % 2 == 0 else half.ac[1])

    # pins
    ac_y = snap((half.ac[1] + half.ac[3]) / 2)
    sheet.label("met2", "ac1", 0.2, ac_y)
    sheet.label("met2", "ac2", width - 0.2, ac_y)
    sheet.label("met2", "vrec", middle, snap((half.vrec[1] + half.vrec[3]) / 2))
    sheet.label("met2", "vss", middle, 0.8)
    sheet.label("met2", "g1", 0.1, half.gate_y)
    sheet.label("met2", "g2", width - 0.1, half.gate_y)
    sheet.label("met2", "nw1", 0.1, half.well_y)
    sheet.label("met2", "nw2", width - 0.1, half.well_y)
    write(sheet)
    return SimpleNamespace(sheet=sheet, half=half, mn1=mn1, mn2=mn2, width=width)


def macro(comparator, buffer, bodybias, bridge):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "notrect")
    leaves = {}
    for part in (comparator, buffer, bodybias, bridge):
        leaves[part.sheet.cell.name] = layout.create_cell(part.sheet.cell.name)
        leaves[part.sheet.cell.name].copy_tree(part.sheet.cell)

    # bridge in the middle, half a on the left and its mirror on the right
    reach = comparator.width
    column = [snap(reach + 0.55 + 0.6 * index) for index in range(5)]
    start = snap(column[-1] + 0.45)
    width = snap(2 * start + bridge.width)
    half = Sheet(layout, "notrect_half")
    plate = bridge.half

    # selector and buffer above the bridge, turned over so that their vrec rails sit on its vrec plate
    selector_x, buffer_x = snap(start + 0.4), snap(start + 1.67 + bodybias.width)
    selector_top = snap(plate.vrec[3] + bodybias.sheet.cell.bbox().top / 1000)
    buffer_top = snap(plate.vrec[3] - 0.2 + buffer.sheet.cell.bbox().top / 1000)
    placements = [("notrect_comparator", db.Trans(), db.Trans(db.Trans.M90, dbu(width), 0)),
                  ("notrect_bridge", db.Trans(dbu(start), 0), None),
                  ("notrect_bodybias", db.Trans(db.Trans.M0, dbu(selector_x), dbu(selector_top)),
                   db.Trans(db.Trans.R180, dbu(width - selector_x), dbu(selector_top))),
                  ("notrect_buffer", db.Trans(db.Trans.M0, dbu(buffer_x), dbu(buffer_top)),
                   db.Trans(db.Trans.R180, dbu(width - buffer_x), dbu(buffer_top)))]
    for name, first, second in placements:
        for trans in (first, second):
            if trans is not None:
                sheet.cell.insert(db.CellInstArray(leaves[name].cell_index(), trans))

    # pins of the half-a leaves in macro coordinates
    ac_rail = snap(selector_top - bodybias.ac)
    well_pin = snap(selector_top - bodybias.nw)
    ground_rail = snap(selector_top - bodybias.vss)
    buffer_pin = snap(buffer_top - buffer.track)
    buffer_ground = snap(buffer_top - buffer.vss)
    buffer_out = snap(buffer_x + buffer.width - 0.12)

    # gap columns: ref, nw, out, ac, g1
    # sense and ref are tapped at the switch's own drain and source plates, not at the pins
    ref, well, out, ac, gate = column
    sense_tap = snap((plate.ac[1] + plate.ac[3]) / 2)
    ref_tap = snap(plate.vrec[1] + 0.3)
    gate_track = snap(well_pin + 0.6)
    for x, y0, y1 in ((ref, comparator.ref, ref_tap), (well, comparator.nw, well_pin),
                      (out, comparator.out, buffer_pin), (ac, sense_tap, comparator.sense),
                      (gate, plate.gate_y, gate_track)):
        half.box("met1", x - 0.13, y0, x + 0.13, y1)
    for x, y, x0, x1 in ((ref, comparator.ref, reach, ref), (ref, ref_tap, ref, start),
                         (well, comparator.nw, reach, well), (well, plate.well_y, well, start),
                         (well, well_pin, well, selector_x + 1.5),
                         (out, comparator.out, reach, out), (out, buffer_pin, out, buffer_x + 0.4),
                         (ac, comparator.sense, reach, ac), (ac, sense_tap, ac, start),
                         (gate, plate.gate_y, gate, start), (gate, gate_track, gate, buffer_out)):
        via(half, x, y)
        half.box("met2", x0, y - 0.15, x1, y + 0.15)
    via(half, snap(buffer_x + 0.4), buffer_pin)
    via(half, buffer_out, buffer_pin)
    half.box("met2", buffer_out - 0.13, gate_track, buffer_out + 0.13, buffer_pin)
    half.box("met1", ac - 0.13, comparator.sense, ac + 0.13, ac_rail + 0.13)
    half.box("met1", ac - 0.13, ac_rail - 0.13, selector_x + 1.0, ac_rail + 0.13)

    # supplies of the selector and buffer: vrec from the plate below, vss on a riser of its own down to the
    # bridge's vss plate, so that the gate drive current does not return through the comparator's ring
    half.box("met1", selector_x, plate.vrec[3] - 0.1, selector_x + bodybias.width, plate.vrec[3] + 0.1)
    half.box("met1", buffer_x, plate.vrec[3] - 0.1, buffer_x + buffer.width, plate.vrec[3] + 0.1)
    riser = snap((well + out) / 2)
    half.box("met1", riser - 0.4, ground_rail - 0.25, selector_x + 0.6, ground_rail + 0.25)
    half.box("met1", riser - 0.4, buffer_ground - 0.25, buffer_x + 0.6, buffer_ground + 0.25)
    half.box("met1", reach - 0.4, 0, start + 0.3, 1.6)
    for y in (0.8, ground_rail, buffer_ground):
        via_stack(half, riser - 0.4, y - 0.25, riser + 0.4, y + 0.25)
    half.box("met3", riser - 0.4, 0.55, riser + 0.4, buffer_ground + 0.25)
    for trans in (db.Trans(), db.Trans(db.Trans.M90, dbu(width), 0)):
        sheet.cell.insert(db.CellInstArray(half.cell.cell_index(), trans)).flatten()
    half.cell.delete()

    # conduction pins on the bottom edge: ac1, vrec and ac2 in met4 over the bridge, vss on its plate
    straps = {"ac1": (start + 0.5, start + 7.0, plate.ac), "vrec": (start + 8.0, start + 15.0, plate.vrec),
              "ac2": (width - start - 7.0, width - start - 0.5, plate.ac)}
    pins = {}
    for name, (x0, x1, source) in straps.items():
        vias = via_stack(sheet, snap(x0), source[1], snap(x1), source[3], bottom="met3", top="met4")
        sheet.box("met4", snap(x0), 0, snap(x1), source[3])
        sheet.label("met4", name, snap((x0 + x1) / 2), 0.4)
        pins[name] = pin_strap(snap(x1) - snap(x0), source, vias)
    sheet.label("met3", "vss", snap(start + 3.0), 0.8)
    for side, x in (("a", 0.2), ("b", width - 0.2)):
        for bit in range(4):
            y = comparator.trim[f"t{bit}"]
            sheet.box("met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
            sheet.label("met2", f"t{side}{bit}", x, y)
    write(sheet)
    return SimpleNamespace(sheet=sheet, pins=pins)


def pin_strap(width, plate, vias):
    """met4 from the pin on the bottom edge up to the plate, and the via3 cuts onto the plate"""
    height = plate[3] - plate[1]
    return SHEET["met4"] * (plate[1] + height / 3) / width + CONTACT["via3"] / vias["via3"]


def terminal(device, strips, plate, reach, vias):
    """metal and contact resistance from a pin at the plate's end to one terminal of a device"""
    stack = 1 / sum(1 / SHEET[layer] for layer in ("met1", "met2", "met3"))
    height = plate[3] - plate[1]
    span = device.x1 - device.x0
    count = len(strips)
    if plate[1] >= device.y1:
        gap = plate[1] - max(strip.y1 for strip in strips)
    else:
        gap = min(strip.y0 for strip in strips) - plate[3]
    length = strips[0].y1 - strips[0].y0
    licons = sum(len(strip.licons) for strip in strips)
    offset = sum(min(abs(y - m) for m in strip.mcons) for strip in strips for y in strip.licons) / licons
    diffusion = "pdiff" if device.kind == "p" else "ndiff"
    return {
        "plate": stack * (reach + span / 3) / height,
        "vias": CONTACT["via"] / vias["via"] + CONTACT["via2"] / vias["via2"],
        "teeth": SHEET["met1"] * (gap + length / 3) / TOOTH / count,
        "mcon": CONTACT["mcon"] / sum(len(strip.mcons) for strip in strips),
        "li": SHEET["li"] * offset / 0.17 / licons,
        "licon": CONTACT[diffusion] / licons,
    }


def path_table(bridge, pins, target=CONTACTS, cells=CONTACT_CELLS):
    half, mn1, mn2, width = bridge.half, bridge.mn1, bridge.mn2, bridge.width
    mp = half.switch
    columns = ["plate", "vias", "teeth", "mcon", "li", "licon"]

    # every plate is tapped at its end on the bridge edge, so the whole run from there to a channel is the device's
    mp_drain = terminal(mp, mp.strips[1::2], half.ac, mp.x0, half.vias["ac"])
    mp_source = terminal(mp, mp.strips[0::2], half.vrec, mp.x0, half.vias["vrec"])
    mn1_drain = terminal(mn1, mn1.strips[1::2], half.ac, mn1.x0, half.vias["ac"])
    mn1_source = terminal(mn1, mn1.strips[0::2], half.vss, mn1.x0, half.vias["vss"])
    mn2_drain = terminal(mn2, mn2.strips[1::2], half.ac, width - mn2.x1, half.vias["ac"])
    mn2_source = terminal(mn2, mn2.strips[0::2], half.vss, width - mn2.x1, half.vias["vss"])
    devices = [
        ("mp1", "sky130_fd_pr__pfet_01v8", "g1", ("ac1", mp_drain), ("vrec", mp_source)),
        ("mp2", "sky130_fd_pr__pfet_01v8", "g2", ("ac2", mp_drain), ("vrec", mp_source)),
        ("mn1", "sky130_fd_pr__nfet_01v8", "ac2", ("ac1", mn1_drain), ("vss", mn1_source)),
        ("mn2", "sky130_fd_pr__nfet_01v8", "ac1", ("ac2", mn2_drain), ("vss", mn2_source)),
    ]

    print("contact and strip resistance from the plate's end to the channel, Ohm at tt")
    print(f"{'device':<8}{'net':<6}" + "".join(f"{name:>8}" for name in columns) + f"{'total':>8}")
    lines = ["# contact and strip resistance of each power device, Ohm at tt, from layout/notrect.py",
             "# device model gate drain source drain_ohm source_ohm"]
    for name, model, gate, drain, source in devices:
        for net, parts in (drain, source):
            print(f"{name:<8}{net:<6}" + "".join(f"{parts[key]:8.3f}" for key in columns)
                  + f"{sum(parts.values()):8.3f}")
        lines.append(f"{name} {model} {gate} {drain[0]} {source[0]} "
                     f"{sum(drain[1].values()):.4f} {sum(source[1].values()):.4f}")

    # the vss pin is the plate itself
    print("pin straps, Ohm at tt: " + ", ".join(f"{name} {value:.3f}" for name, value in pins.items()) + ", vss 0")
    for path, contacts, straps in (("ac1 - MP1 - vrec", (mp_drain, mp_source), pins["ac1"] + pins["vrec"]),
                                   ("vss - MN2 - ac2", (mn2_source, mn2_drain), pins["ac2"])):
        inside = sum(sum(parts.values()) for parts in contacts)
        print(f"{path}: contacts {inside:.3f}, pin straps {straps:.3f}, total {inside + straps:.3f}")

    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    os.makedirs(os.path.dirname(cells), exist_ok=True)
    cell_text = fingers.subcircuits(fingers.contacts(text))
    with open(cells, "w") as handle:
        handle.write(f"* generated by layout/notrect.py from {os.path.relpath(target, ROOT)}\n" + cell_text)
    print(f"contacts: {target}, {cells}")


if __name__ == "__main__":
    selector = bodybias()
    driver = buffer()
    sensor = comparator()
    power = bridge()
    chip = macro(sensor, driver, selector, power)
    path_table(power, chip.pins)
