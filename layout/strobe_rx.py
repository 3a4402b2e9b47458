"""strobe_rx drawn from the SG13G2 PCells; `make layout` runs it inside KLayout with the kit loaded."""

import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lef import write_lef  # noqa: E402
from netlist import read_subckt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = pathlib.Path(os.environ.get("STROBE_RX_GDS", ROOT / "build" / "gds" / "strobe_rx.gds"))
ABSTRACT = pathlib.Path(os.environ.get("STROBE_RX_LEF", ROOT / "build" / "lef" / "strobe_rx.lef"))

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "m2pin": (10, 2), "m3pin": (30, 2),
}

# schematic
NETLIST = pathlib.Path(os.environ.get("STROBE_RX_NETLIST", ROOT / "spice" / "strobe_rx.sp"))

# every device's model, nodes and sizes in um, read once; the drawing takes its sizes from here
SCHEMATIC = read_subckt(NETLIST, "strobe_rx")
DEVICES = SCHEMATIC.devices
PORTS = SCHEMATIC.ports
DRAWN = set()

# drawn as equal parallel units
UNITS = {"XMinp": 4, "XMinn": 4, "XMtail": 4}

# Gate strips stop about 1 um past the contact on these devices. A full strip runs along the
# drain strap and adds gate-drain coupling on the nodes that set the delay; 1 um is the shortest
# that still leaves every gate stub a free column.
SHORT_GATES = {"XMap", "XMam", "XMbp", "XMbm", "XMb0p", "XMb0m", "XMb1p", "XMb1m", "XMop", "XMom",
               "XMinp", "XMinn", "XMmiro", "XMop2", "XMon2", "XMaoff"}
GATE_STRIP = 1.0

# gate contacts at the end that faces the axis, which keeps the latch tracks short
INWARD_GATES = {"XMap", "XMam", "XMbp", "XMbm", "XMop", "XMom"}

# the schematic's matched pairs, left and right of the axis
TWINS = {"XMinp": "XMinn", "XMap": "XMam", "XMbp": "XMbm", "XMb0p": "XMb0m", "XMb1p": "XMb1m", "XS0p": "XS0m",
         "XS1p": "XS1m", "XMdp": "XMdm", "XMop": "XMom", "XMbip": "XMbim", "XR1p": "XR1m", "XR2p": "XR2m",
         "XC1p": "XC1m", "XC2p": "XC2m", "XSp": "XSm", "XNp": "XNm", "XMlp": "XMlm"}

# nets that keep a free column from each other's stubs
SIGNALS = {"xp", "xm", "dp", "dm", "gp", "gm", "a", "dmir", "out"}

# nets whose stubs take the column nearest the axis, which shortens their tracks
TOWARD_AXIS = {"xp", "xm"}

# kickback cap tabs, from the cap's inner edge: the top plate's clears the pair's gate stubs and
# the bottom plate's the mirror stubs
KICKBACK_TABS = (6.25, 12.75)

# routing grid
PITCH = 0.5       # M3 stubs and M2 tracks
HALF = 0.145      # half of a strap: a 0.19 via with 0.05 ends
VIA = 0.19
RISER = 6.5       # the dp and dm risers over the pair


class Canvas:
    """The top cell, its PCells and the shapes drawn through an optional mirror."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.variants = {}

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x0, y0, x1, y1, trans=db.DTrans()):
        shape = trans * db.DBox(*(snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def shapes_of(self, cell, layer):
        """Boxes of one layer of a PCell variant, in its own coordinates."""
        found = []
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            if not shape.is_text():
                found.append(shape.dbbox())
        return found

    def label(self, text, x, y, layer="m2"):
        self.box(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.index[layer + "pin"]).insert(db.DText(text, x, y))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def spaced(start, end, step=0.5):
    """Centres of 0.16 um cuts every step between start and end, centred in that span."""
    count = int((end - start - 0.16) / step) + 1
    first = snap((start + end - (count - 1) * step) / 2, 0.01)
    return [first + k * step for k in range(count)]


def via(canvas, layer, x, y, trans=db.DTrans(), size=VIA):
    x, y = snap(x), snap(y)
    canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


class Pin:
    """Where a stub may land: an M2 (or M3) span at one height, in top coordinates."""

    def __init__(self, net, x0, x1, y, layer="m2", ring=None):
        self.net, self.x0, self.x1, self.y, self.layer, self.ring = net, min(x0, x1), max(x0, x1), y, layer, ring
        self.upward = False


class Mos:
    """One kit MOS with its gate bar and its source and drain straps on Metal2.

    Sources are strapped below the fingers and drains above, and the gate bar runs above
    the fingers with its contact at the left end (the right end when mirrored). An inward
    device has its contact at the other end, which faces the axis in a mirrored row.
    """

    def __init__(self, canvas, kind, nets, w, l, ng, strip=None, inward=False):
        self.canvas, self.strip, self.inward = canvas, strip, inward
        self.drain, self.gate, self.source = nets
        self.cell = canvas.pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        self.columns = sorted(canvas.shapes_of(self.cell, "m1"), key=lambda box: box.left)
        self.columns = [box for index, box in enumerate(self.columns) if index == 0 or box.left > self.columns[index - 1].left + 0.01]
        activ = db.DBox()
        for box in canvas.shapes_of(self.cell, "activ"):
            activ += box
        self.finger = activ.top
        self.right = activ.right
        self.first_gate = min(box.left for box in canvas.shapes_of(self.cell, "poly"))
        self.last_gate = max(box.right for box in canvas.shapes_of(self.cell, "poly"))
        self.contact = activ.right + activ.left + 0.33 if inward else -0.33
        self.extent = (-0.8, max(self.right + 0.2, 2.8, self.contact + 0.47))

    def draw(self, x, y, mirror=False, flip=False):
        """Place with the footprint's left edge at x and the diffusion's bottom at y.

        A flipped device hangs from y instead, with its sources strapped on top.
        """
        c = self.canvas
        width = self.extent[1] - self.extent[0]
        x, y = snap(x, 0.01), snap(y, 0.01)
        shift = x + self.extent[1] if mirror else x - self.extent[0]
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
        t = db.DTrans(code, db.DVector(shift, y))
        c.place(self.cell, t)
        top = self.finger

        # gate bar and its contact
        xc = self.contact
        c.box("poly", min(xc - 0.32, self.first_gate), top + 0.1, max(xc + 0.32, self.last_gate), top + 0.48, t)
        c.box("cont", xc - 0.08, top + 0.21, xc + 0.08, top + 0.37, t)
        c.box("m1", xc - 0.17, top + 0.11, xc + 0.17, top + 0.47, t)
        via(c, "via1", xc, top + 0.29, t)
        c.box("m2", xc - 0.17, top + 0.0, xc + 0.17, top + 0.58, t)

        # gate strip, cut short on the devices whose drain strap it would run along
        if self.inward:
            start = xc + 0.17
            end = start - (self.strip + 0.5)
        else:
            start = -0.5
            end = self.extent[1] - 0.2 if self.strip is None else min(self.extent[1] - 0.2, self.strip)
        c.box("m2", start, top + 0.29 - HALF, end, top + 0.29 + HALF, t)
        gate_ends = sorted([(t * db.DPoint(xc, 0)).x, (t * db.DPoint(end + (0.15 if self.inward else -0.15), 0)).x])

        # straps
        ys, yd = -0.6, top + 0.85
        pins = []
        for parity, net, ystrap in ((0, self.source, ys), (1, self.drain, yd)):
            chosen = self.columns[parity::2]
            for box in chosen:
                if parity:
                    c.box("m1", box.left, box.top, box.right, ystrap + HALF, t)
                else:
                    c.box("m1", box.left, ystrap - HALF, box.right, box.bottom, t)
                middle = box.center().x
                c.box("m1", middle - HALF, ystrap - HALF, middle + HALF, ystrap + HALF, t)
                via(c, "via1", middle, ystrap, t)
            left = chosen[0].center().x - HALF
            right = chosen[-1].center().x + HALF
            if not (parity and self.inward):
                right = max(right, self.extent[1] - 0.2)
            c.box("m2", left, ystrap - HALF, right, ystrap + HALF, t)
            ends = sorted([(t * db.DPoint(left, 0)).x, (t * db.DPoint(right, 0)).x])
            pins.append(Pin(net, ends[0], ends[1], (t * db.DPoint(0, ystrap)).y))
        pins.append(Pin(self.gate, gate_ends[0], gate_ends[1], (t * db.DPoint(0, top + 0.29)).y))
        self.pins = {"s": pins[0], "d": pins[1], "g": pins[2]}
        return x + width


class Ring:
    """A tap ring around a clear box: p+ on the substrate, or n+ with the n-well that it ties."""

    WIDTH = 0.36

    def __init__(self, canvas, net, x0, y0, x1, y1, tap):
        self.canvas, self.net = canvas, net
        w = self.WIDTH
        self.outer = (x0 - w, y0 - w, x1 + w, y1 + w)
        self.bottom, self.top = y0 - w / 2, y1 + w / 2
        self.ties = []
        self.left, self.right = x0 - w / 2, x1 + w / 2
        bands = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for band in bands:
            canvas.box("activ", *band)
            canvas.box("m1", *band)
            if tap == "p":
                canvas.box("psd", band[0] - 0.03, band[1] - 0.03, band[2] + 0.03, band[3] + 0.03)
        if tap == "n":
            canvas.box("nwell", x0 - w - 0.24, y0 - w - 0.24, x1 + w + 0.24, y1 + w + 0.24)

        # contacts every 0.5 um, centred on each band
        for y in (self.bottom, self.top):
            for xc in spaced(x0 - w + 0.15, x1 + w - 0.15):
                canvas.box("cont", xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
        for x in (self.left, self.right):
            for yc in spaced(y0 + 0.3, y1 - 0.3):
                canvas.box("cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)

    def pad(self, side="bottom"):
        """A pin along one side of the ring; its via and M2 pad are drawn where the stub lands."""
        y = self.bottom if side == "bottom" else self.top
        return Pin(self.net, self.left + 0.5, self.right - 0.5, y, "ring", self)

    def allowed(self, x):
        return all(abs(x - other) > 0.65 for other in self.ties)

    def land(self, x, y):
        via(self.canvas, "via1", x, y)
        self.canvas.box("m2", x - 0.25, y - 0.18, x + 0.25, y + 0.18)

    def tie(self, pin, x=None):
        """Run a source strap straight onto the nearer side of the ring."""
        x = snap((pin.x0 + pin.x1) / 2 if x is None else x, 0.01)
        self.ties.append(x)
        y = self.bottom if abs(pin.y - self.bottom) < abs(pin.y - self.top) else self.top
        via(self.canvas, "via1", x, y)
        self.canvas.box("m2", x - HALF, y, x + HALF, pin.y)
        self.canvas.box("m2", x - HALF, y - HALF, x + HALF, y + HALF)


class Cap:
    """A kit MIM with each plate brought out to an M3 pad.

    The top plate's pad lies below the cap. The bottom plate's lies below it too, or above it when
    landing gives a height over the cap, which lets a cap sit between the two tracks it joins.
    """

    def __init__(self, canvas, w, l, nets, x, y, mirror=False, taps=(1.0, 4.0), landing=None):
        top_net, bottom_net = nets
        c = canvas
        x, y = snap(x, 0.01), snap(y, 0.01)
        t = db.DTrans(db.DTrans.M90, db.DVector(x + w, y)) if mirror else db.DTrans(db.DVector(x, y))
        c.place(c.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), t)

        # bottom plate: a Metal5 tab and a via stack
        xb = w - taps[1]
        if landing is None:
            yb = -1.6
            c.box("m5", xb - 0.3, -0.5, xb + 0.3, yb - 0.3, t)
        else:
            yb = snap(landing - y)
            if yb < l + 1.6:
                raise RuntimeError(f"a cap's bottom plate lands at y {landing:.2f}, too close above the cap")
            c.box("m5", xb - 0.3, l + 0.5, xb + 0.3, yb + 0.3, t)
        stack_down(c, xb, yb, t)

        # top plate: a TopMetal1 strap onto a Metal5 pad
        xt, yt = w - taps[0], -2.4
        c.box("topmetal1", xt - 0.82, yt - 0.7, xt + 0.82, 0.5, t)
        c.box("m5", xt - 0.5, yt - 0.6, xt + 0.5, yt + 0.6, t)
        via(c, "topvia1", xt, yt, t, size=0.42)
        stack_down(c, xt, yt, t)
        self.pins = {
            "top": Pin(top_net, (t * db.DPoint(xt, 0)).x, (t * db.DPoint(xt, 0)).x, y + yt, "m3"),
            "bottom": Pin(bottom_net, (t * db.DPoint(xb, 0)).x, (t * db.DPoint(xb, 0)).x, y + yb, "m3"),
        }


def stack_down(canvas, x, y, t):
    """Via4 and via3 from a Metal5 pad down to an M3 pad."""
    canvas.box("m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3, t)
    via(canvas, "via4", x, y, t)
    via(canvas, "via3", x, y, t)
    canvas.box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, t)


class Res:
    """A kit rppd, folded into equal segments in series; pins on M2 over its two free heads."""

    def __init__(self, canvas, w, l, segments, nets, x, y, mirror=False):
        c = canvas
        x, y = snap(x, 0.01), snap(y, 0.01)
        pitch = w + 2.0
        cell = c.pcell("rppd", w=f"{w:g}u", l=f"{l / segments:g}u", b=0, NumberOfSegments=segments,
                       SegmentConnection="Serial", SegmentSpacing=f"{pitch:g}u")
        t = db.DTrans(db.DVector(x, y))
        c.place(cell, t)
        metal = c.shapes_of(cell, "m1")
        joiners = [box for box in metal if box.width() > w + 0.1]
        ends = [box for box in metal if box.width() <= w + 0.1 and not any(box.overlaps(other) for other in joiners)]
        ends = sorted({(box.left, box.bottom, box.right, box.top) for box in ends})
        ends = sorted((db.DBox(*corners) for corners in ends), key=lambda box: (-box.right if mirror else box.left, box.bottom))
        self.pins = {}
        for key, net, box in zip(("a", "b"), nets, ends):
            box = t * box
            yc = box.center().y
            for k in range(int((box.width() - 0.3) / 0.5) + 1):
                via(c, "via1", box.left + 0.15 + 0.095 + k * 0.5, yc)
            c.box("m2", box.left + 0.05, yc - HALF, box.right - 0.05, yc + HALF)
            self.pins[key] = Pin(net, box.left + 0.2, box.right - 0.2, yc)


class Wiring:
    """Vertical M3 stubs from pins to horizontal M2 tracks; a stub runs to the nearest track of its net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.balanced = set()
        self.stubs = []

    def track(self, net, y, balanced=False):
        self.tracks.setdefault(net, []).append(y)
        if balanced:
            self.balanced.add(y)

    def free(self, net, x, ya, yb):
        """No stub of another net within a column, a free column between two signal nets, and no stub of
        the same net closer than a column unless it lies on top."""
        for other, xo, yo0, yo1, *kind in self.stubs:
            clearance = 0.95 if {net, other} <= SIGNALS else 0.45
            if other == net and kind == ["pad"]:
                continue
            if other == net:
                if abs(xo - x) < 0.005:
                    continue
                clearance = 0.42
            if abs(xo - x) < clearance and min(yb, yo1) > max(ya, yo0) - 0.3:
                return False
        return True

    def keep_clear(self, pin):
        """Mark an M3 pad of a pin so that no stub of another net passes over it."""
        for side in (-0.2, 0.2):
            self.stubs.append((pin.net, pin.x0 + side, pin.y - 0.3, pin.y + 0.3, "pad"))

    def reach(self, pin):
        levels = [level for level in self.tracks[pin.net] if level > pin.y] if pin.upward else self.tracks[pin.net]
        if not levels:
            raise RuntimeError(f"no track of {pin.net} above y {pin.y:.2f}")
        y = min(levels, key=lambda level: abs(level - pin.y))
        return y, min(y, pin.y) - HALF, max(y, pin.y) + HALF

    def stub(self, pin, x=None, mirrored=None):
        """Join a pin to its net's track, and the mirrored pin too at -x.

        x is the free grid column nearest the middle of the pin unless given.
        """
        y, ya, yb = self.reach(pin)
        if x is not None and not self.free(pin.net, x, ya, yb):
            raise RuntimeError(f"the stub of {pin.net} at x {x:.2f} meets another net")
        inside = x is None or (abs(x - pin.x0) < 0.005 if pin.x0 == pin.x1 else pin.x0 + 0.1 <= x <= pin.x1 - 0.1)
        if not inside:
            raise RuntimeError(f"the stub of {pin.net} at x {x:.2f} misses its pin ({pin.x0:.2f} to {pin.x1:.2f})")
        if x is None:
            if pin.x0 == pin.x1:
                candidates = [pin.x0]
            else:
                low, high = int((pin.x0 + 0.1) // PITCH) + 1, int((pin.x1 - 0.1) // PITCH)
                middle = 0.0 if pin.net in TOWARD_AXIS else (pin.x0 + pin.x1) / 2
                candidates = sorted((k * PITCH for k in range(low, high + 1)), key=lambda value: abs(value - middle))
            if pin.layer == "ring":
                candidates = [value for value in candidates if pin.ring.allowed(value)]
            ok = [value for value in candidates if self.free(pin.net, value, ya, yb)
                  and (mirrored is None or (abs(value) > 0.25 or mirrored.net == pin.net)
                       and self.free(mirrored.net, -value, *self.reach(mirrored)[1:]))]
            if not ok:
                raise RuntimeError(f"no free column for a stub of {pin.net} at y {pin.y:.2f} between x {pin.x0:.2f} and {pin.x1:.2f}")
            x = ok[0]
        self.stubs.append((pin.net, x, ya, yb))
        if mirrored is not None:
            self.stub(mirrored, -x)
        c = self.canvas
        c.box("m3", x - 0.1, ya, x + 0.1, yb)
        if pin.layer in ("m2", "ring"):
            via(c, "via2", x, pin.y)
        if pin.layer == "ring":
            pin.ring.land(x, pin.y)
        via(c, "via2", x, y)
        return x

    def riser(self, net, x):
        """Join every track of a net with one M3 column."""
        levels = sorted(self.tracks[net])
        for y in levels:
            via(self.canvas, "via2", x, y)
        self.canvas.box("m3", x - 0.1, levels[0] - HALF, x + 0.1, levels[-1] + HALF)
        self.stubs.append((net, x, levels[0] - HALF, levels[-1] + HALF, levels))

    def draw_tracks(self, twinned):
        """In a channel that carries twins, the other tracks run symmetric about the axis, so that they load both twins alike."""
        for net, levels in self.tracks.items():
            for y in levels:
                xs = [stub[1] for stub in self.stubs if stub[0] == net and stub[2] <= y <= stub[3] and stub[-1] != "pad"]
                if xs and y in self.balanced and net not in twinned:
                    xs = [-max(abs(x) for x in xs), max(abs(x) for x in xs)]
                if xs:
                    self.canvas.box("m2", min(xs) - 0.25, y - HALF, max(xs) + 0.25, y + HALF)


def schematic(name):
    if name not in DEVICES:
        raise RuntimeError(f"{name} is drawn but {NETLIST} has no such device")
    DRAWN.add(name)
    return DEVICES[name]


def mos(canvas, name):
    """A schematic device, or one of its UNITS equal parallel units."""
    model, nodes, size = schematic(name)
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    units = UNITS.get(name, 1)
    if int(size["ng"]) % units:
        raise RuntimeError(f"{name} has {int(size['ng'])} fingers, which do not split into {units} units")
    strip = GATE_STRIP if name in SHORT_GATES else None
    return Mos(canvas, kind, nodes[:3], size["w"] / units, size["l"], int(size["ng"]) // units, strip, name in INWARD_GATES)


def dummy(canvas, like, net):
    """One finger like those of a schematic device, every terminal on net, which LVS drops."""
    model, nodes, size = DEVICES[like]
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    return Mos(canvas, kind, (net, net, net), size["w"] / size["ng"], size["l"], 1)


def width(device):
    return device.extent[1] - device.extent[0]


def mirrored_row(left, y, centre=1.2, gap=1.0, flip=False, aligned=False):
    """Place devices from the outer end to the axis, and their twins as mirror images on the right.

    An aligned row lines up the inner edges of its diffusions rather than the outer ones, so that
    every pin faces a channel between two rows at the same height.
    """
    total = sum(width(device) for device, _ in left) + gap * (len(left) - 1)
    high = top_of(flat(left))

    def shift(part):
        return (high - part.finger) * (-1 if flip else 1) if aligned else 0.0

    x = snap(-(centre / 2 + total), 0.01)
    for device, twin in left:
        device.draw(x, y + shift(device), flip=flip)
        if twin is not None:
            twin.draw(-(x + width(device)), y + shift(twin), mirror=True, flip=flip)
        x += width(device) + gap
    return snap(-(centre / 2 + total), 0.01), -snap(-(centre / 2 + total), 0.01)


def plain_row(devices, y, gap=1.0, flip=False):
    """Place devices left to right, centred on the axis."""
    x = start = snap(-sum(width(device) + gap for device in devices) / 2, 0.01)
    for device in devices:
        device.draw(x, y, flip=flip)
        x += width(device) + gap
    return start, x - gap


def top_of(devices):
    return max(device.finger for device in flat(devices))


def ring_around(canvas, net, tap, devices, y, x0, x1):
    return Ring(canvas, net, x0 - 0.3, y - 1.2, x1 + 0.3, y + top_of(devices) + 1.25, tap)


class Channel:
    """Horizontal tracks below a y, a level each; "-" leaves a level empty, and nets that share one lie on opposite sides."""

    def __init__(self, wiring, top, levels, balanced=True):
        self.top = top
        for index, nets in enumerate(levels):
            for net in nets.split():
                if net != "-":
                    wiring.track(net, top - 0.9 - index * PITCH, balanced)
        self.bottom = top - 1.8 - (len(levels) - 1) * PITCH


class Block:
    """Pins waiting for their wires: sources onto tap rings, the rest onto tracks."""

    def __init__(self):
        self.canvas = Canvas("strobe_rx")
        self.wiring = Wiring(self.canvas)
        self.ties, self.stubs, self.pads = [], [], []

    def hook_up(self, ring, pairs, twin_ring=None):
        for left, right in pairs:
            if left.source == ring.net:
                self.ties.append((ring, left.pins["s"]))
                if right is not None:
                    self.ties.append((twin_ring or ring, right.pins["s"]))
            else:
                self.stubs.append(self.twin_pins(left, right, "s"))
            self.stubs += [self.twin_pins(left, right, "d"), self.twin_pins(left, right, "g")]

    @staticmethod
    def twin_pins(left, right, key):
        return left.pins[key], right.pins[key] if right is not None else None

    def route(self):
        for ring, pin in self.ties:
            ring.tie(pin)
        # the latch nodes take their columns first, then the other fast nodes, and the rest keep clear of them
        order = {"xp": 0, "xm": 0, "a": 1, "dmir": 1, "out": 1, "dp": 1, "dm": 1}
        for left, right in sorted(self.stubs, key=lambda pins: order.get(pins[0].net, 2)):
            self.wiring.stub(left, mirrored=right)
        for pad in self.pads:
            self.wiring.stub(pad)
        self.wiring.draw_tracks({"xp", "xm", "gp", "gm", "dp", "dm", "s0p", "s0m", "s1p", "s1m", "inp", "inn", "bp", "bm"})

        # port labels on the tracks
        for port in PORTS:
            y = self.wiring.tracks[port][0]
            x = min(stub[1] for stub in self.wiring.stubs if stub[0] == port and stub[2] <= y <= stub[3] and stub[-1] != "pad")
            self.canvas.label(port, x, y)


def flat(items):
    return [device for item in items for device in (item if isinstance(item, tuple) else (item,)) if device is not None]


def two_rows(lower, upper, y, mirrored=True, wiring=None, levels=()):
    """A row and a flipped row above it, sources outward, in one ring; returns the ring's clear box.

    Tracks given as levels run between the two rows, where both rows' drains and gates face them.
    """
    place = mirrored_row if mirrored else plain_row
    high = top_of(flat(upper))
    pitch = top_of(flat(lower)) + (3.0 + (len(levels) - 1) * PITCH if levels else 2.8)
    if levels:
        Channel(wiring, y + top_of(flat(lower)) + 1.5 + 0.9 + (len(levels) - 1) * PITCH, levels)
    # with tracks between the rows, the upper row's pins all come down to them; the lower row
    # stays bottom-aligned, since raising its short devices brought their drains up beside the
    # other latch node's track
    facing = {"aligned": True} if levels and mirrored else {}
    left, right = place(lower, y)
    above = place(upper, y + pitch + high, flip=True, **facing)
    return min(left, above[0]) - 0.3, y - 1.2, max(right, above[1]) + 0.3, y + pitch + high + 1.2


def height_of_two_rows(lower, upper):
    return 1.2 + top_of(flat(lower)) + 2.8 + top_of(flat(upper)) + 1.2


def build():
    block = Block()
    c, wiring = block.canvas, block.wiring
    def twins(names):
        return [(mos(c, name), mos(c, TWINS[name])) for name in names]

    # row A: latch, buffer mirror and output PMOS below, hysteresis segments and their switches above,
    # with xp and xm between the two
    latch = twins(["XMbp", "XMap"]) + [(mos(c, "XMmird"), mos(c, "XMmiro")), (mos(c, "XMaoff"), mos(c, "XMop2"))]
    segments = twins(["XS1p", "XS0p"]) + twins(["XMb1p", "XMb0p"])
    ring_a = Ring(c, "vdd", *two_rows(latch, segments, 0.0, wiring=wiring, levels=["xp", "-", "-", "-", "-", "xm"]), "n")
    block.hook_up(ring_a, latch + segments)
    block.pads.append(ring_a.pad("bottom"))

    # the segment nodes and switch gates run above the latch
    levels = ["h1b", "h0b", "s1p s1m", "s0p s0m"]
    Channel(wiring, ring_a.outer[3] + 1.8 + (len(levels) - 1) * PITCH, levels)

    # the buffer's nodes a level apart, with out at the far end from a: coupling from a to out
    # slows the output stage more than any other femtofarad in the block
    channel_ac = Channel(wiring, ring_a.outer[1], ["vdd", "-", "a", "-", "dmir", "-", "en", "-", "out"])

    # row C: current mirrors between dummies, then the buffer's pair and the output NMOS at the centre,
    # below the buffer's PMOS, which keeps its nodes short
    def ends():
        return [(dummy(c, "XMop", "vss"), dummy(c, "XMop", "vss"))]

    mirrors = ends() + twins(["XMop"]) + twins(["XMdp"]) + ends() + twins(["XMbip"])
    mirrors.append((mos(c, "XMon2"), dummy(c, "XMon2", "vss")))
    y_c = channel_ac.bottom - 1.56 - top_of(flat(mirrors)) - 1.25
    ring_c = ring_around(c, "vss", "p", flat(mirrors), y_c, *mirrored_row(mirrors, y_c))
    block.hook_up(ring_c, mirrors)
    block.pads.append(ring_c.pad("top"))

    channel_cb = Channel(wiring, ring_c.outer[1], ["-", "dp", "-", "dm", "-", "-", "btail", "-", "bp bm", "vss"])

    # row B: the input pair, common centroid over two rows in a well of its own, between the tail halves
    pair = []
    for row in (0, 1):
        units = [(mos(c, "XMinp" if (row + k) % 2 == 0 else "XMinn"),
                  mos(c, "XMinn" if (row + k) % 2 == 0 else "XMinp")) for k in (0, 1)]
        pair.append([(dummy(c, "XMinp", "tail"), dummy(c, "XMinp", "tail"))] + units)
    tails = [(mos(c, "XMtail"), mos(c, "XMtail")) for row in (0, 1)]
    finger, tail_finger = pair[0][1][0].finger, tails[0][0].finger
    pitch = max(tail_finger, finger) + 2.8
    y_b = channel_cb.bottom - 1.56 - pitch - tail_finger - 1.25

    # the lower row sits 0.5 um further out on each side, so that the gate stubs of the two rows miss
    edge = max(mirrored_row(pair[0], y_b, centre=2.2)[1], mirrored_row(pair[1], y_b + pitch + finger, flip=True)[1])
    ring_pair = Ring(c, "tail", -edge - 0.3, y_b - 1.2, edge + 0.3, y_b + pitch + finger + 1.2, "n")

    # the tail wells keep 2.6 um between rings from the pair's well
    inner = edge + 0.3 + 0.36 + 2.6 + 0.36 + 0.3
    outer = inner + width(tails[0][0])
    for row, (left, right) in enumerate(tails):
        y = y_b + row * (pitch + tail_finger)
        left.draw(-outer, y, flip=row == 1)
        right.draw(inner, y, mirror=True, flip=row == 1)

    # mirror bleeds outside the upper tails, sharing their gate and well
    # Their drains go up to the dp and dm tracks above the wells. The tracks between the pair's rows
    # are nearer, but dm's would run into the lower tail's drain strap on the way out.
    bleed = twins(["XMlp"])[0]
    far = outer + 1.0 + width(bleed[0])
    y = y_b + pitch + tail_finger
    bleed[0].draw(-far, y, flip=True)
    bleed[1].draw(outer + 1.0, y, mirror=True, flip=True)
    for device in bleed:
        device.pins["d"].upward = True

    top = y_b + pitch + tail_finger + 1.2
    ring_tails = [Ring(c, "vdd", -far - 0.3, y_b - 1.2, -inner + 0.3, top, "n"),
                  Ring(c, "vdd", inner - 0.3, y_b - 1.2, far + 0.3, top, "n")]
    for row in (0, 1):
        block.hook_up(ring_pair, pair[row])
        block.hook_up(ring_tails[0], [tails[row]], ring_tails[1])
    block.hook_up(ring_tails[0], [bleed], ring_tails[1])
    block.pads += [ring_pair.pad("bottom")] + [ring.pad("bottom") for ring in ring_tails]

    # dp and dm run between the pair's rows, where every drain faces them, and one riser each
    # takes them up to the mirrors
    middle = (pair[0][1][0].pins["d"].y + pair[1][1][0].pins["d"].y) / 2
    wiring.track("dp", snap(middle - 0.75))
    wiring.track("dm", snap(middle + 0.75))
    for net, x in (("dp", -RISER), ("dm", RISER)):
        wiring.riser(net, x)

    channel_be = Channel(wiring, y_b - 1.56, ["-", "gp", "-", "gm", "-", "-", "tail", "ptail", "vss", "vdd", "inp inn"])

    # row E: PMOS bias and control inverters
    lower = [mos(c, name) for name in ("XMpoff", "XMpref", "XMpfb", "XMpt", "XMpn", "XMptd")]
    upper = [mos(c, name) for name in ("XMenbp", "XMh0p", "XMh1p", "XMleak", "XMpoff2")]
    y_e = channel_be.bottom - 0.36 - height_of_two_rows(lower, upper) + 1.2
    ring_e = Ring(c, "vdd", *two_rows(lower, upper, y_e, mirrored=False), "n")
    block.hook_up(ring_e, [(device, None) for device in lower + upper])
    block.pads.append(ring_e.pad("top"))

    channel_ef = Channel(wiring, ring_e.outer[1], ["vss", "pref", "nfb", "nref", "ntail", "nbias", "nbuf", "enb",
                                                   "en", "hyst0", "hyst1", "h0b", "h1b", "ptail", "btail"], balanced=False)

    # row F: NMOS bias and control, with the attenuator switches at the ends; the buffer's tail sits
    # by its slow gate resistor, since the gate node sets how soon the buffer answers after a wake-up
    lower = [mos(c, name) for name in ("XMbufoff", "XMnoff", "XMenbn", "XMh0n", "XMh1n", "XMroff", "XMfoff")]
    upper = [mos(c, name) for name in ("XMbtail", "XMnbias", "XMfol", "XMref", "XMnt", "XMtoff", "XMnt2")]
    y_f = channel_ef.bottom - 0.36 - height_of_two_rows(lower, upper) + 1.2
    x0, y0, x1, y1 = two_rows(lower, upper, y_f, mirrored=False)
    edge = max(-x0, x1) + 0.7
    switch, twin = mos(c, "XSp"), mos(c, TWINS["XSp"])
    switch.draw(-edge - width(switch), y_f)
    twin.draw(edge, y_f, mirror=True)
    ring_f = Ring(c, "vss", -edge - width(switch) - 0.3, y0, edge + width(switch) + 0.3, y1, "p")
    bias_edge = max(ring_e.outer[2], ring_f.outer[2])
    block.hook_up(ring_f, [(device, None) for device in lower + upper] + [(switch, twin)])
    block.pads.append(ring_f.pad("top"))

    # the risers pass over the bias resistors, so the sides keep close to the upper rows
    box = c.top.dbbox()
    core = max(-box.left, box.right)

    # bias resistors, folded, beside the bias rows
    for name, count, sign in (("XRslow", 5, -1), ("XRref", 2, 1)):
        model, nodes, size = schematic(name)
        span = count * (size["w"] + 2.0) - 2.0
        x = bias_edge + 1.5 if sign > 0 else -bias_edge - 1.5 - span
        resistor = Res(c, size["w"], size["l"], count, nodes[:2], x, channel_be.bottom - 1.5 - size["l"] / count)
        block.stubs += [(resistor.pins["a"], None), (resistor.pins["b"], None)]

    # risers between the rows and the sides, the supplies on both
    for index, net in enumerate(("vss", "vdd", "ptail", "h0b", "h1b", "en", "btail")):
        for side in (-1, 1) if net in ("vss", "vdd") else (-1,):
            wiring.riser(net, side * (core + 1.0 + index * PITCH))

    # attenuator caps above the gate channel at the sides, attenuator resistors below it
    side = core + 4.5
    y = channel_be.top
    for name, taps in (("XC2p", (1.0, 4.0)), ("XC1p", (2.0, 6.0))):
        model, nodes, size = schematic(name)
        twin = schematic(TWINS[name])[1]
        w, l = size["w"], size["l"]
        y += 4.5
        left = Cap(c, w, l, nodes[:2], -side - w, y, taps=taps)
        right = Cap(c, w, l, twin[:2], side, y, mirror=True, taps=taps)
        block.stubs += [(left.pins["top"], right.pins["top"]), (left.pins["bottom"], right.pins["bottom"])]
        for pin in (*left.pins.values(), *right.pins.values()):
            wiring.keep_clear(pin)
        y += l + 1.0

    # kickback caps over the pair, between the gate tracks and the mirror tracks, so that their
    # plates land on both with short stubs; the tabs miss the pair's stubs
    model, nodes, size = schematic("XNp")
    twin = schematic(TWINS["XNp"])[1]
    w, l = size["w"], size["l"]
    taps = (w - KICKBACK_TABS[0], w - KICKBACK_TABS[1])
    y = wiring.tracks[nodes[0]][0] + 2.4
    right = Cap(c, w, l, nodes[:2], 1.0, y, taps=taps, landing=max(wiring.tracks[nodes[1]]))
    left = Cap(c, w, l, twin[:2], -1.0 - w, y, mirror=True, taps=taps, landing=max(wiring.tracks[twin[1]]))
    block.stubs += [(right.pins["top"], left.pins["top"]), (right.pins["bottom"], left.pins["bottom"])]
    for pin in (*left.pins.values(), *right.pins.values()):
        wiring.keep_clear(pin)

    x = -side - 4.0
    for name, count in (("XR1p", 1), ("XR2p", 2)):
        model, nodes, size = schematic(name)
        twin = schematic(TWINS[name])[1]
        span = count * (size["w"] + 2.0) - 2.0
        y = channel_be.bottom - 1.5 - size["l"] / count
        left = Res(c, size["w"], size["l"], count, nodes[:2], x - span, y)
        right = Res(c, size["w"], size["l"], count, twin[:2], -x, y, mirror=True)
        block.stubs += [(left.pins["a"], right.pins["a"]), (left.pins["b"], right.pins["b"])]
        x -= span + 2.0

    if DRAWN != set(DEVICES):
        raise RuntimeError(f"not drawn: {' '.join(sorted(set(DEVICES) - DRAWN))}")
    return block


if __name__ == "__main__":
    block = build()
    block.route()
    block.canvas.write(OUTPUT)
    write_lef(block.canvas.layout, block.canvas.top, ABSTRACT, PORTS, outputs=["out"])
    box = block.canvas.top.dbbox()
    print(f"strobe_rx: {box.width():.1f} x {box.height():.1f} um, written to {OUTPUT}")
