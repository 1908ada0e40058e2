# Bias reference layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal3.pin": (30, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
PITCH = 0.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high (1 to 5) at one point, with pads."""
    for level in range(low, high):
        box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if level == 1:
            box(cell, "Metal1", x - 0.195, y - 0.15, x + 0.195, y + 0.15)
        else:
            box(cell, METALS[level - 1], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


class Router:
    """Horizontal Metal3 tracks in channels, Metal4 drops from pins, Metal4 spines at the left."""

    def __init__(self):
        self.tracks = {}
        self.drops = []

    def channel(self, name, y0, nets):
        for i, net in enumerate(nets):
            self.tracks[(name, net)] = [y0 + i * PITCH, None, None]
        return y0 + len(nets) * PITCH

    def free(self, net, x, y, channel):
        y1 = self.tracks[(channel, net)][0]
        return all((onet == net and abs(ox - x) < 0.01) or abs(ox - x) > PITCH - 0.01 or min(y, y1) > oy1 + 0.5
                   or max(y, y1) < oy0 - 0.5 for ox, oy0, oy1, onet in self.drops)

    def drop(self, net, x, y, channel):
        if not self.free(net, x, y, channel):
            raise RuntimeError(f"drop of {net} at x={x:.2f} y={y:.2f} is blocked")
        track = self.tracks[(channel, net)]
        y1 = track[0]
        self.drops.append((x, min(y, y1), max(y, y1), net))
        box(top, "Metal4", x - 0.15, y, x + 0.15, y1)
        stack(top, x, y1, 3, 4)
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    def draw(self):
        for (channel, net), (y, x0, x1) in self.tracks.items():
            if x0 is None:
                raise RuntimeError(f"track {net} in {channel} has no drop")
            box(top, "Metal3", x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)


router = Router()


class Mos:
    """One PCell transistor with gate strap, source bar and drain bar, as its own cell."""

    def __init__(self, kind, w, l, ng, nets, flip=False):
        self.nets = dict(zip("dgs", nets.split()))
        self.w_finger = w / ng
        self.flip = flip
        self.cell = layout.create_cell(f"{kind}_{layout.cells()}")
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        strips = sorted((s.bbox().to_dtype(layout.dbu) for s in device.shapes(layer("Metal1")).each()),
                        key=lambda b: b.left)
        self.strips = [b.center().x for b in strips]
        self.width = self.strips[-1] + 0.15
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]
        wf = self.w_finger

        # strap the gate fingers above the channel
        x0, x1 = self.strips[0] - 0.25, self.strips[-1] + 0.25
        box(self.cell, "GatPoly", x0, wf + 0.18, x1, wf + 0.62)
        x = x0 + 0.17
        while x + 0.25 < x1:
            box(self.cell, "Cont", x, wf + 0.32, x + 0.16, wf + 0.48)
            x += 0.4
        box(self.cell, "Metal1", x0, wf + 0.25, x1, wf + 0.55)

        # join the sources below the channel
        for xs in self.sources:
            box(self.cell, "Metal1", xs - 0.08, -0.6, xs + 0.08, 0)
        box(self.cell, "Metal1", self.strips[0] - 0.08, -0.85, self.strips[-1] + 0.08, -0.55)

        # lift the drains to a Metal2 bar above the gate
        for xd in self.drains:
            box(self.cell, "Metal1", xd - 0.145, 0, xd + 0.145, wf)
            box(self.cell, "Metal2", xd - 0.145, 0, xd + 0.145, wf + 1.3)
            count = max(1, int((wf - 0.3) / 1.0))
            for k in range(count):
                y = wf / 2 if count == 1 else 0.3 + k * (wf - 0.6) / (count - 1)
                box(self.cell, "Via1", xd - 0.095, y - 0.095, xd + 0.095, y + 0.095)
        box(self.cell, "Metal2", self.strips[0] - 0.145, wf + 1.0, self.strips[-1] + 0.145, wf + 1.3)

    def place(self, x, y):
        """Put the active area's lower left corner at (x, y), upside down if flipped."""
        if self.flip:
            y += self.w_finger
        self.trans = db.DTrans(db.DTrans.M0 if self.flip else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.x = x
        return x + self.width

    def pins(self, terminal):
        """Candidate points and lowest metal of a terminal, in top-cell coordinates."""
        wf = self.w_finger
        steps = int((self.strips[-1] - self.strips[0]) / 0.2) + 1
        points = [self.strips[0] + 0.2 * k for k in range(steps)] + self.drains
        if terminal == "g":
            points = [x for x in points if all(abs(x - xd) > 0.55 for xd in self.drains)]
            y, low, middle = wf + 0.4, 1, self.sources[len(self.sources) // 2]
        elif terminal == "d":
            points = [x for x in points if all(abs(x - xd) < 0.01 or abs(x - xd) > 0.55 for xd in self.drains)]
            y, low, middle = wf + 1.15, 2, self.drains[len(self.drains) // 2]
        else:
            y, low, middle = -0.7, 1, (self.strips[0] + self.strips[-1]) / 2
        points.sort(key=lambda x: abs(x - middle))
        return [(self.trans * db.DPoint(x, y), low) for x in points]

    def connect(self, terminal, channel):
        net = self.nets[terminal]
        for point, low in self.pins(terminal):
            if router.free(net, point.x, point.y, channel):
                stack(top, point.x, point.y, low, 4)
                router.drop(net, point.x, point.y, channel)
                return
        raise RuntimeError(f"no free drop for {net} of the device at x={self.x:.2f}")

def row(devices, x, y, gap=1.5):
    for device in devices:
        x = device.place(x, y) + gap
    return x - gap


def tap(kind, x0, y0, x1, y1):
    """Substrate or well tie strip over the given active area."""
    cell = pcell(kind, w=f"{round(x1 - x0, 3)}u", l=f"{round(y1 - y0, 3)}u")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))


# Devices
n, p = "nmosHV", "pmosHV"
unit = dict(w=40, l=2, ng=4)
core = [
    Mos(n, **unit, nets="VSS VSS VSS"),
    Mos(n, **unit, nets="o1 vn VSS"), Mos(n, **unit, nets="o2 vn VSS"), Mos(n, **unit, nets="o3 vn VSS"),
    Mos(n, **unit, nets="br vn rr"), Mos(n, **unit, nets="b2 vn r2"), Mos(n, **unit, nets="b2 vn r2"),
    Mos(n, **unit, nets="b1 vn VSS"),
    Mos(n, **unit, nets="b2 vn r2"), Mos(n, **unit, nets="b2 vn r2"), Mos(n, **unit, nets="br vn rr"),
    Mos(n, **unit, nets="o3 vn VSS"), Mos(n, **unit, nets="o2 vn VSS"), Mos(n, **unit, nets="o1 vn VSS"),
    Mos(n, **unit, nets="VSS VSS VSS"),
]
cascodes = [
    Mos(n, 40, 2, 4, "IBCC vnc o1"), Mos(n, 40, 2, 4, "IBSF vnc o2"), Mos(n, 40, 2, 4, "IBWC vnc o3"),
    Mos(n, 20, 1, 2, "sense vnc br"), Mos(n, 40, 4, 4, "vp vnc b2"), Mos(n, 20, 2, 2, "vn vnc b1"),
    Mos(n, 1, 6, 1, "vnc vnc VSS"), Mos(n, 1, 1, 1, "vp kick vn"), Mos(n, 1, 1, 1, "vp kick vnc"),
    Mos(n, 1, 1, 1, "sense kick hyst"), Mos(n, 2, 2, 1, "hyst vn VSS"), Mos(n, 4, 2, 1, "kick vn VSS"),
    Mos(n, 1, 1, 1, "BGOOD kick VSS"),
]
mirror = [
    Mos(p, 8, 8, 1, "VIN VIN VIN", flip=True), Mos(p, 4, 8, 1, "vnc vp VIN", flip=True),
    Mos(p, 9.2, 8, 1, "sense vp VIN", flip=True), Mos(p, 8, 8, 1, "vn vp VIN", flip=True),
    Mos(p, 8, 8, 1, "vp vp VIN", flip=True), Mos(p, 8, 8, 1, "vp vp VIN", flip=True),
    Mos(p, 8, 8, 1, "vn vp VIN", flip=True), Mos(p, 8, 8, 1, "BGOOD vp VIN", flip=True),
    Mos(p, 8, 8, 1, "VIN VIN VIN", flip=True), Mos(p, 1, 1, 1, "kick sense VIN", flip=True),
]

# Floorplan
spines = ["VSS", "VIN", "vn", "vp", "vnc", "hyst", "sense", "kick"]
spine_x = {net: 2.0 + i * PITCH for i, net in enumerate(spines)}
left = 10.0
res_y = 4.0
res_top = res_y + 67.98
ch1 = res_top + 1.5
ch1_end = router.channel("ch1", ch1, ["VSS", "r2", "rr", "rr2", "vn", "vp", "VIN", "sense", "kick"])
tie_b = ch1_end + 0.6
core_y = tie_b + 2.3
right = row(core, left, core_y)
width = right + 3.0
ch2 = core_y + 10 + 2.1
ch2_end = router.channel("ch2", ch2, ["vn", "VSS", "o1", "o2", "o3", "br", "b2", "b1", "vnc", "hyst"])
tie_c = ch2_end + 0.6
cascode_y = tie_c + 2.3
row(cascodes, left, cascode_y)
ch3 = cascode_y + 10 + 2.1
ch3_end = router.channel("ch3", ch3, ["vnc", "vn", "vp", "IBCC", "IBSF", "IBWC", "sense", "kick",
                                      "hyst", "BGOOD", "VIN"])
well_b = ch3_end + 0.8
mirror_y = well_b + 3.0
mirror_right = row(mirror, left + 2.0, mirror_y)
well_t = mirror_y + 9.2 + 1.6
height = well_t + 4.0

# Guard ring and substrate ties
tap("ptap1", 0, 0, width, 1)
tap("ptap1", 0, height - 1, width, height)
tap("ptap1", 0, 1.5, 1, height - 1.5)
tap("ptap1", width - 1, 1.5, width, height - 1.5)
for x in (0.1, width - 0.92):
    box(top, "Metal1", x, 0.5, x + 0.82, 2.0)
    box(top, "Metal1", x, height - 2.0, x + 0.82, height - 0.5)
for y in (tie_b, tie_c):
    tap("ptap1", 1.5, y, width - 1.5, y + 1)
    box(top, "Metal1", 0.5, y + 0.2, 1.8, y + 0.8)
    box(top, "Metal1", width - 1.8, y + 0.2, width - 0.5, y + 0.8)

# Well ties of the mirror row
tap("ntap1", left, well_b, mirror_right + 2.0, well_b + 1)
tap("ntap1", left, well_t, mirror_right + 2.0, well_t + 1)
box(top, "NWell", left - 0.6, well_b - 0.6, mirror_right + 2.6, well_t + 1.6)
for x in (left + 0.3, mirror_right + 1.2):
    box(top, "Metal1", x, well_b + 0.5, x + 0.4, well_t + 0.5)
for device in mirror:
    for xs in device.sources:
        xg = device.trans.disp.x + xs
        box(top, "Metal1", xg - 0.15, device.trans.disp.y + 0.55, xg + 0.15, well_t + 0.5)

# Thick-oxide areas over the transistor rows
box(top, "ThickGateOx", left - 0.8, core_y - 0.8, right + 0.8, core_y + 10.8)
box(top, "ThickGateOx", left - 0.8, cascode_y - 0.8, right + 0.8, cascode_y + 10.8)
box(top, "ThickGateOx", left + 1.2, mirror_y - 1.0, mirror_right + 1.0, mirror_y + 10.2)

# Reference and replica resistors between dummies
order = ["dummy", "rra", "rrb", "r2a", "r2b", "rrc", "rrd", "dummy"]
ends = {"dummy": ("VSS", None), "rra": ("rr", "rr1"), "rrb": ("rr2", "rr1"), "r2a": ("r2", "r2m"),
        "r2b": ("VSS", "r2m"), "rrc": ("rr2", "rr3"), "rrd": ("VSS", "rr3")}
resistor = pcell("rppd", w="2u", l="67.7u")
res_x = [left + 1.0 + 4.0 * i for i in range(len(order))]
for x, name in zip(res_x, order):
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, res_y))))
    stack(top, x + 1.0, res_top, 1, 4)
    router.drop(ends[name][0], x + 1.0, res_top, "ch1")
    if name == "dummy":
        box(top, "Metal1", x + 0.85, 0.5, x + 1.15, res_y - 0.13)
for i in (1, 3, 5):
    box(top, "Metal1", res_x[i] + 0.02, res_y - 0.43, res_x[i + 1] + 1.98, res_y - 0.13)

# Capacitors beside the resistors, top plate first
caps = [("VIN", "vp", 18), ("vn", "VSS", 18), ("kick", "VSS", 10), ("sense", "VSS", 6)]
x = res_x[-1] + 6.0
for top_net, bottom_net, size in caps:
    y = res_top - size - 3.0
    cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    via = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(db.DVector(x + 1.32, y + size + 2.0))))
    box(top, "TopMetal1", x + 0.5, y + size - 0.5, x + 2.14, y + size + 2.0)
    router.drop(top_net, x + 1.32, y + size + 2.0, "ch1")
    box(top, "Metal5", x + size - 1.4, y + size, x + size - 0.6, y + size + 2.4)
    stack(top, x + size - 1.0, y + size + 2.0, 4, 5)
    router.drop(bottom_net, x + size - 1.0, y + size + 2.0, "ch1")
    x += size + 6.0

# Wires
for device in core:
    device.connect("s", "ch1")
for device in cascodes:
    device.connect("s", "ch2")
for device in core:
    device.connect("g", "ch2")
    device.connect("d", "ch2")
for device in cascodes + mirror:
    device.connect("g", "ch3")
    device.connect("d", "ch3")
stack(top, mirror_right + 1.4, well_b + 0.5, 1, 4)
router.drop("VIN", mirror_right + 1.4, well_b + 0.5, "ch3")

# Spines joining the channels, and the substrate ties to VSS
for net, x in spine_x.items():
    ys = [track[0] for (channel, name), track in router.tracks.items() if name == net]
    if net == "VSS":
        ys += [tie_b + 0.5, tie_c + 0.5]
        for y in (tie_b + 0.5, tie_c + 0.5):
            stack(top, x, y, 1, 4)
    for (channel, name), track in router.tracks.items():
        if name == net:
            stack(top, x, track[0], 3, 4)
            if track[1] is None:
                raise RuntimeError(f"track {name} in {channel} has no drop")
            track[1] = min(track[1], x)
    box(top, "Metal4", x - 0.15, min(ys), x + 0.15, max(ys))
router.draw()

# Ports
for channel, net in [("ch3", "IBCC"), ("ch3", "IBSF"), ("ch3", "IBWC"), ("ch3", "BGOOD"), ("ch3", "VIN"),
                     ("ch1", "VSS")]:
    y, x0, x1 = router.tracks[(channel, net)]
    box(top, "Metal3.pin", x0 - 0.15, y - 0.15, x0 + 0.15, y + 0.15)
    top.shapes(layer("Metal3.pin")).insert(db.DText(net, db.DTrans(db.DVector(x0, y))))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bias.gds")
print(f"bias: {width:.1f} x {height:.1f} um written to build/gds/bias.gds")
