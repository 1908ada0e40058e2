# Drawing helpers for the analog blocks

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
REACH = 0.8

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    global top
    top = layout.create_cell(name)


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high (1 to 5) at one point, with pads."""
    for level in range(low, high):
        box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if level == 1:
            box(cell, "Metal1", x - 0.195, y - 0.15, x + 0.195, y + 0.15)
        else:
            box(cell, METALS[level - 1], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


class Part:
    """A placed cell whose terminals drop to the channel above or below its row."""

    flip = False

    def place(self, x, y):
        self.x, self.y = x, y
        if self.flip:
            y += self.height
        self.trans = db.DTrans(db.DTrans.M0 if self.flip else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        return x + self.width

    def side(self, terminal):
        up = self.up(terminal)
        return not up if self.flip else up

    def extent(self):
        low, high = self.reach
        return (-high + self.height, -low + self.height) if self.flip else (low, high)


class Mos(Part):
    """PCell transistor with gate strap, source bar below and drain bar above."""

    def __init__(self, kind, w, l, ng, nets):
        self.nets = dict(zip("dgs", nets.split()))
        self.flip = kind == "pmosHV"
        wf = self.height = w / ng
        self.cell = layout.create_cell(f"{kind}_{layout.cells()}")
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        strips = sorted((s.bbox().to_dtype(layout.dbu) for s in device.shapes(layer("Metal1")).each()),
                        key=lambda b: b.left)
        self.strips = [b.center().x for b in strips]
        self.sources, self.drains = self.strips[0::2], self.strips[1::2]
        self.width = self.strips[-1] + 0.15
        self.reach = (-0.9, wf + 1.35)

        # strap the gate fingers above the channel, with a bar reaching left for the drop
        x0, x1 = self.strips[0] - 0.25, self.strips[-1] + 0.25
        box(self.cell, "GatPoly", x0, wf + 0.18, x1, wf + 0.62)
        x = x0 + 0.17
        while x + 0.25 < x1:
            box(self.cell, "Cont", x, wf + 0.32, x + 0.16, wf + 0.48)
            x += 0.4
        box(self.cell, "Metal1", x0 - REACH, wf + 0.25, x1, wf + 0.55)

        # join the sources below the channel
        for xs in self.sources:
            box(self.cell, "Metal1", xs - 0.08, -0.6, xs + 0.08, 0)
        box(self.cell, "Metal1", self.strips[0] - 0.08 - REACH, -0.85, self.strips[-1] + 0.08, -0.55)

        # lift the drains to a Metal2 bar above the gate
        for xd in self.drains:
            box(self.cell, "Metal1", xd - 0.145, 0, xd + 0.145, wf)
            box(self.cell, "Metal2", xd - 0.145, 0, xd + 0.145, wf + 1.3)
            count = max(1, int((wf - 0.3) / 1.0))
            for k in range(count):
                y = wf / 2 if count == 1 else 0.3 + k * (wf - 0.6) / (count - 1)
                box(self.cell, "Via1", xd - 0.095, y - 0.095, xd + 0.095, y + 0.095)
        box(self.cell, "Metal2", self.strips[0] - 0.145, wf + 1.0, self.strips[-1] + 0.145 + REACH, wf + 1.3)

    def up(self, terminal):
        return terminal != "s"

    def pins(self, terminal):
        """Candidate points and lowest metal of a terminal."""
        wf = self.height
        steps = int((self.strips[-1] - self.strips[0]) / 0.2) + 1
        points = [self.strips[0] + 0.2 * k for k in range(steps)] + self.drains
        if terminal == "d":
            points += [self.strips[-1] + REACH - 0.2 * k for k in range(4)]
        else:
            points += [self.strips[0] - REACH + 0.2 * k for k in range(4)]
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


class Resistor(Part):
    """Straight resistor segments in series, joined at alternate ends; a is the first top end."""

    def __init__(self, kind, w, length, segments, nets):
        self.nets = dict(zip("ab", nets.split()))
        self.segments = segments
        self.pitch = w + 1.4
        self.w, self.height = w, length
        self.width = (segments - 1) * self.pitch + w
        self.reach = (-0.65, length + 0.65)
        self.cell = layout.create_cell(f"{kind}_{layout.cells()}")
        unit = pcell(kind, w=f"{w}u", l=f"{length}u")
        heads = sorted((s.bbox().to_dtype(layout.dbu) for s in unit.shapes(layer("Metal1")).each()),
                       key=lambda b: b.bottom)
        self.bottom, self.top = heads[0], heads[-1]
        for k in range(segments):
            self.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(k * self.pitch, 0))))
        for k in range(segments - 1):
            head = self.bottom if k % 2 == 0 else self.top
            box(self.cell, "Metal1", k * self.pitch + head.left, head.bottom,
                (k + 1) * self.pitch + head.right, head.top)

    def up(self, terminal):
        return terminal == "a" or self.segments % 2 == 0

    def pins(self, terminal):
        k = 0 if terminal == "a" else self.segments - 1
        head = self.top if self.up(terminal) else self.bottom
        x = k * self.pitch + self.w / 2
        offsets = [0, -0.3, 0.3, -0.15, 0.15] if self.w >= 1 else [0]
        return [(self.trans * db.DPoint(x + dx, head.center().y), 1) for dx in offsets]


class Capacitor(Part):
    """MIM capacitor with both plates brought out below, top plate first in nets."""

    def __init__(self, size, nets):
        self.nets = dict(zip("tb", nets.split()))
        self.width = self.height = size
        self.reach = (-2.9, size + 0.65)
        self.cell = layout.create_cell(f"cmim_{layout.cells()}")
        mim = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans()))

        # bring the top plate out on TopMetal1
        via = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
        self.cell.insert(db.DCellInstArray(via.cell_index(), db.DTrans(db.DVector(1.32, -2.0))))
        box(self.cell, "TopMetal1", 0.5, -2.0, 2.14, 0.5)

        # bring the bottom plate out on Metal5
        box(self.cell, "Metal5", size - 1.4, -2.4, size - 0.6, 0)
        stack(self.cell, size - 1.0, -2.0, 4, 5)

    def up(self, terminal):
        return False

    def pins(self, terminal):
        x = 1.32 if terminal == "t" else self.width - 1.0
        return [(self.trans * db.DPoint(x, -2.0), 4)]


class Tie(Part):
    """Substrate or well tie strip."""

    def __init__(self, kind, net, x0, x1, up):
        self.nets = {"t": net}
        self.kind, self.x0, self.x1, self.going_up = kind, x0, x1, up
        self.height = 1.0

    def up(self, terminal):
        return self.going_up

    def place(self, x, y):
        self.y = y
        cell = pcell(self.kind, w=f"{round(self.x1 - self.x0, 3)}u", l="1u")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(self.x0, y))))
        self.trans = db.DTrans()

    def pins(self, terminal):
        steps = int((self.x1 - self.x0 - 2.0) / 0.4)
        return [(db.DPoint(self.x0 + 1.0 + 0.4 * k, self.y + 0.5), 1) for k in range(steps)]


class Router:
    """Horizontal Metal3 tracks in channels, Metal4 drops from pins, Metal4 spines at the left."""

    def __init__(self):
        self.tracks = {}
        self.drops = []

    def free(self, net, x, y, channel):
        y1 = self.tracks[(channel, net)][0]
        return all((onet == net and abs(ox - x) < 0.01) or abs(ox - x) > PITCH - 0.01
                   or min(y, y1) > oy1 + 0.5 or max(y, y1) < oy0 - 0.5 for ox, oy0, oy1, onet in self.drops)

    def drop(self, net, x, y, channel):
        track = self.tracks[(channel, net)]
        y1 = track[0]
        self.drops.append((x, min(y, y1), max(y, y1), net))
        box(top, "Metal4", x - 0.15, y, x + 0.15, y1)
        stack(top, x, y1, 3, 4)
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    def connect(self, part, terminal, channel):
        net = part.nets[terminal]
        for point, low in part.pins(terminal):
            if self.free(net, point.x, point.y, channel):
                stack(top, point.x, point.y, low, 4)
                self.drop(net, point.x, point.y, channel)
                return
        points = [round(point.x, 2) for point, low in part.pins(terminal)]
        raise RuntimeError(f"no free drop for {net} at {points}, channel {channel}")

    def draw(self):
        for (channel, net), (y, x0, x1) in self.tracks.items():
            box(top, "Metal3", x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)


def nmos(w, l, ng, nets):
    return Mos("nmosHV", w, l, ng, nets)


def pmos(w, l, ng, nets):
    return Mos("pmosHV", w, l, ng, nets)


def build(block, rows, ports, riding):
    """Place the rows bottom up, tie and cover them, route every terminal and write build/gds."""
    router = Router()

    # collect the tracks of each channel from the terminals facing it
    channels = [set() for _ in range(len(rows) + 1)]
    for index, (parts, tie, well) in enumerate(rows):
        for part in parts:
            for terminal, net in part.nets.items():
                channels[index + 1 if part.side(terminal) else index].add(net)
        for where in (tie or "").split():
            channels[index if where == "below" else index + 1].add(well or "VSS")
    counts = {}
    for nets in channels:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    order = lambda net: (net in riding, net == "VSS", net != "VIN", net)
    spines = sorted((net for net, count in counts.items() if count > 1), key=order)
    spine_x = {net: 2.0 + k * PITCH for k, net in enumerate(spines)}
    left = 4.0 + len(spines) * PITCH

    # place the rows between their channels
    ties = []
    placed = []
    cursor = 2.0
    for index in range(len(rows) + 1):
        nets = sorted(channels[index], key=order)
        for k, net in enumerate(nets):
            router.tracks[(index, net)] = [cursor + 0.8 + k * PITCH, None, None]
        cursor += 0.8 + len(nets) * PITCH if nets else 0.5
        if index == len(rows):
            break
        parts, tie, well = rows[index]
        if "below" in (tie or ""):
            ties.append((index, cursor, "below"))
            cursor += 1.5
        low = min(part.extent()[0] for part in parts)
        high = max(part.extent()[1] for part in parts)
        x = left
        for part in parts:
            x = part.place(x, cursor - low) + 2.0
        placed.append((cursor, cursor + high - low, x - 2.0))
        cursor += high - low + 0.5
        if "above" in (tie or ""):
            ties.append((index, cursor, "above"))
            cursor += 1.5
    width = max(right for bottom, row_top, right in placed) + 5.0
    height = cursor + 2.0

    # draw the guard ring
    tap = lambda kind, x0, y0, x1, y1: top.insert(db.DCellInstArray(
        pcell(kind, w=f"{round(x1 - x0, 3)}u", l=f"{round(y1 - y0, 3)}u").cell_index(), db.DTrans(db.DVector(x0, y0))))
    tap("ptap1", 0, 0, width, 1)
    tap("ptap1", 0, height - 1, width, height)
    tap("ptap1", 0, 1.5, 1, height - 1.5)
    tap("ptap1", width - 1, 1.5, width, height - 1.5)
    for x in (0.1, width - 0.92):
        box(top, "Metal1", x, 0.5, x + 0.82, 2.0)
        box(top, "Metal1", x, height - 2.0, x + 0.82, height - 0.5)

    # tie the transistor rows
    strips = []
    wells = {}
    for index, y, where in ties:
        well = rows[index][2]
        right = placed[index][2]
        channel = index if where == "below" else index + 1
        if well:
            strip = Tie("ntap1", well, left - 1.0, right + 1.0, where == "above")
            wells.setdefault(index, []).append((y, y + 1.0))
        else:
            strip = Tie("ptap1", "VSS", 1.5, width - 1.5, where == "above")
            box(top, "Metal1", 0.5, y + 0.2, 1.8, y + 0.8)
            box(top, "Metal1", width - 1.8, y + 0.2, width - 0.5, y + 0.8)
        strip.place(left, y)
        strips.append((strip, channel))

    # cover every transistor row with thick oxide, and each run of rows on one well net with n-well
    runs = []
    for index, ((parts, tie, well), (bottom, row_top, right)) in enumerate(zip(rows, placed)):
        if isinstance(parts[0], Mos):
            box(top, "ThickGateOx", left - 0.8, bottom, right + 0.8, row_top)
        if well:
            spans = wells.get(index, []) + [(bottom, row_top)]
            extent = [min(a for a, b in spans), max(b for a, b in spans), right]
            if runs and runs[-1][0] == well and runs[-1][1] == index - 1:
                last = runs[-1][2]
                extent = [min(last[0], extent[0]), max(last[1], extent[1]), max(last[2], extent[2])]
                runs[-1] = (well, index, extent)
            else:
                runs.append((well, index, extent))
    for well, index, (bottom, row_top, right) in runs:
        box(top, "NWell", left - 1.6, bottom - 0.6, right + 1.6, row_top + 0.6)

    # draw the spines first, so no drop lands on them
    for net, x in spine_x.items():
        ys = [track[0] for (channel, name), track in router.tracks.items() if name == net]
        router.drops.append((x, min(ys), max(ys), net))
        box(top, "Metal4", x - 0.15, min(ys), x + 0.15, max(ys))
        for (channel, name), track in router.tracks.items():
            if name == net:
                stack(top, x, track[0], 3, 4)
                track[1] = x
                track[2] = x if track[2] is None else max(track[2], x)

    # wire every terminal, those with the fewest places to drop first
    requests = []
    for index, (parts, tie, well) in enumerate(rows):
        for part in parts:
            for terminal in part.nets:
                requests.append((part, terminal, index + 1 if part.side(terminal) else index))
    requests += [(strip, "t", channel) for strip, channel in strips]
    requests.sort(key=lambda request: len(request[0].pins(request[1])))
    for part, terminal, channel in requests:
        router.connect(part, terminal, channel)
    router.draw()

    # label the ports
    for net in ports:
        channel = min(channel for channel, name in router.tracks if name == net)
        y, x0, x1 = router.tracks[(channel, net)]
        box(top, "Metal3.pin", x0 - 0.15, y - 0.15, x0 + 0.15, y + 0.15)
        top.shapes(layer("Metal3.pin")).insert(db.DText(net, db.DTrans(db.DVector(x0, y))))

    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{block}.gds")
    print(f"{block}: {width:.1f} x {height:.1f} um written to build/gds/{block}.gds")
