import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OUT = "build/layout/core.gds"
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# The kit registers its PCell library SG13_dev on import, as KLayout's autorun macro would.
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
L = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "substrate": (40, 0),
    "m4pin": (50, 2), "m4text": (50, 25), "tm1pin": (126, 2), "tm1text": (126, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
LAYER = {name: layout.layer(*pair) for name, pair in L.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(lower, x, y, pad=0.3):
    """One via from metal `lower` to the next metal up, with square landing pads."""
    index = METALS.index(lower)
    upper = METALS[index + 1]
    cut = ["via1", "via2", "via3", "via4"][index]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(x, y, lower, upper):
    # isolated pads need 0.144 um2 above Metal1
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y, pad=0.4)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        sys.exit(f"core.py: PCell {name} not found")
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    if name == "pmos":
        # The PCell marks its bulk pin on Substrate (40/0) over a source or drain, which Magic reads
        # as a substrate tap in the well and so shorts that net to vss. Flatten it and drop the marker.
        instance.flatten()
        top.shapes(LAYER["substrate"]).clear()
    return cell


# DEVICE TEMPLATES
# Every template draws at a local origin and returns its width, its height above and below the
# origin, and its terminals as (net, x, y, side): a point on Metal2 from which a stub runs up or
# down to the net's track in the band above or below the row.

class Mos:
    """S/D stripes of the PCell, gates joined by a poly bar, drains on Metal2, sources on a Metal1 bar.

    The gate bar lies above the active area and the source bar below it, or the other way round
    with flip, which sends the gate to the band below and keeps it away from the drain's band.
    """

    def __init__(self, kind, w, l, ng, d, g, s, flip=False):
        self.kind, self.w, self.l, self.ng, self.flip = kind, w, l, ng, flip
        self.nets = {"d": d, "g": g, "s": s}
        # under 0.3 um the PCell widens the active area at the contacts to 0.3 um (dog bone)
        self.narrow = w / ng < 0.3
        self.finger = 0.3 if self.narrow else w / ng
        self.pitch = l + (0.44 if self.narrow else 0.38)
        self.active = ng * self.pitch + 0.30
        self.width = self.active + 1.1
        self.above = self.finger + 0.9
        self.below = 0.9

    def sides(self):
        gate, source = ("down", "up") if self.flip else ("up", "down")
        return [(self.nets["d"], "up"), (self.nets["g"], gate), (self.nets["s"], source)]

    def draw(self, x0, y0):
        f, p = self.finger, self.pitch
        pcell(self.kind, x0, y0, w=f"{self.w:.3f}u", l=f"{self.l:.3f}u", ng=self.ng)
        stripes = [x0 + 0.15 + i * p for i in range(self.ng + 1)]
        sources, drains = stripes[0::2], stripes[1::2]
        gates = [x0 + (0.37 if self.narrow else 0.34) + i * p for i in range(self.ng)]
        # offsets from the active area's edge, outwards, on the gate's and the source's side
        if self.flip:
            gate_edge, gate_out, source_edge, source_out = y0, -1, y0 + f, 1
        else:
            gate_edge, gate_out, source_edge, source_out = y0 + f, 1, y0, -1

        def band(edge, out, near, far):
            return sorted((edge + out * near, edge + out * far))

        # gate bar
        low, high = band(gate_edge, gate_out, 0.07, 0.50)
        box("gatpoly", gates[0] - 0.1, low, gates[-1] + self.l + 0.1, high)
        low, high = band(gate_edge, gate_out, 0.27, 0.43)
        for left in gates:
            centre = left + self.l / 2
            box("cont", centre - 0.08, low, centre + 0.08, high)
        gate_x = x0 + self.active + 0.55
        gate_y = gate_edge + gate_out * 0.35
        low, high = band(gate_edge, gate_out, 0.20, 0.50)
        box("m1", gates[0] - 0.1, low, gate_x + 0.2, high)
        via("m1", gate_x, gate_y)

        # drains
        ymid = y0 + f / 2
        for x in drains:
            box("m1", x - 0.15, ymid - 0.15, x + 0.15, ymid + 0.15)
            box("via1", x - 0.095, ymid - 0.095, x + 0.095, ymid + 0.095)
        box("m2", drains[0] - 0.15, ymid - 0.15, drains[-1] + 0.15, ymid + 0.15)
        drain_x = drains[len(drains) // 2]
        box("m2", drain_x - 0.15, ymid - 0.25, drain_x + 0.15, ymid + 0.25)

        # sources
        low, high = band(source_edge, source_out, -0.05, 0.20)
        for x in sources:
            box("m1", x - 0.08, low, x + 0.08, high)
        low, high = band(source_edge, source_out, 0.20, 0.50)
        box("m1", sources[0] - 0.08, low, sources[-1] + 0.08, high)
        source_x = sources[len(sources) // 2]
        source_y = source_edge + source_out * 0.35
        via("m1", source_x, source_y)

        (_, gate_side), (_, source_side) = self.sides()[1:]
        return [(self.nets["d"], drain_x, ymid, "up"),
                (self.nets["g"], gate_x, gate_y, gate_side),
                (self.nets["s"], source_x, source_y, source_side)]


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width = 1.9
        self.above = 1.3
        self.below = 0.9

    def sides(self):
        return [(self.net, "down")]

    def draw(self, x0, y0):
        pcell(self.kind, x0 + 0.3, y0, w="1u", l="1u")
        via("m1", x0 + 0.8, y0 + 0.5)
        return [(self.net, x0 + 0.8, y0 + 0.5, "down")]


class Res:
    """rsil segments side by side, joined end to end on Metal1, from terminal a to terminal b.

    Terminal a is at the bottom of the first segment, or at its top with ends="up". Terminal b is
    on the same side after an even number of segments.
    """

    def __init__(self, segments, length, a, b, ends="down", w=0.5):
        self.segments, self.length, self.a, self.b, self.ends, self.w = segments, length, a, b, ends, w
        self.pitch = w + 1.0
        self.width = self.pitch * segments - 0.2
        self.above = length + 0.9
        self.below = 0.9

    def sides(self):
        same = self.segments % 2 == 0
        other = {"down": "up", "up": "down"}[self.ends]
        return [(self.a, self.ends), (self.b, self.ends if same else other)]

    def draw(self, x0, y0):
        bottom, top = y0 - 0.2, y0 + self.length + 0.2
        w = self.w
        xs = [x0 + 0.3 + self.pitch * index for index in range(self.segments)]
        for x in xs:
            pcell("rsil", x, y0, w=f"{w:.2f}u", l=f"{self.length:.3f}u")
            for y in (bottom, top):
                box("m1", x + 0.02, y - 0.15, x + w - 0.02, y + 0.15)
        entry = bottom if self.ends == "down" else top
        for index in range(self.segments - 1):
            y = top if (entry == bottom) == (index % 2 == 0) else bottom
            box("m1", xs[index] + 0.02, y - 0.15, xs[index + 1] + w - 0.02, y + 0.15)
        exit_y = entry if self.segments % 2 == 0 else (top if entry == bottom else bottom)
        via("m1", xs[0] + w / 2, entry)
        via("m1", xs[-1] + w / 2, exit_y)
        (_, side_a), (_, side_b) = self.sides()
        return [(self.a, xs[0] + w / 2, entry, side_a), (self.b, xs[-1] + w / 2, exit_y, side_b)]


class Cap:
    """cap_cmim, top plate taken out through a TopMetal1 tab, bottom plate straight down from Metal5.

    The top plate's terminal is above the capacitor and the bottom plate's below it, or the
    other way round with flip. A top plate joined by a TopMetal1 strap (strapped) has no tab.
    """

    def __init__(self, w, l, top_net, bottom_net, flip=False, strapped=False):
        self.w, self.l, self.top_net, self.bottom_net = w, l, top_net, bottom_net
        self.flip, self.strapped = flip, strapped
        self.width = w + 3.0
        self.above = l + (1.3 if flip else 3.8)
        self.below = 3.8 if flip else 1.3

    def sides(self):
        top, bottom = ("down", "up") if self.flip else ("up", "down")
        return ([] if self.strapped else [(self.top_net, top)]) + [(self.bottom_net, bottom)]

    def draw(self, x0, y0):
        x = x0 + 1.5
        pcell("cmim", x, y0, w=f"{self.w:.3f}u", l=f"{self.l:.3f}u")
        cx = x + self.w / 2
        self.centre = (cx, y0 + self.l / 2)
        if self.flip:
            island, plate = y0 - 1.3, y0 + self.l + 0.3
        else:
            island, plate = y0 + self.l + 1.3, y0 - 0.3
        stack(cx, plate, "m2", "m5")
        terminals = [(self.bottom_net, cx, plate, self.sides()[-1][1])]
        if not self.strapped:
            if self.flip:
                box("tm1", cx - 0.85, island - 0.85, cx + 0.85, y0 + 0.5)
            else:
                box("tm1", cx - 0.85, y0 + self.l - 0.5, cx + 0.85, island + 0.85)
            box("topvia1", cx - 0.21, island - 0.21, cx + 0.21, island + 0.21)
            box("m5", cx - 0.4, island - 0.4, cx + 0.4, island + 0.4)
            stack(cx, island, "m2", "m5")
            terminals.insert(0, (self.top_net, cx, island, self.sides()[0][1]))
        return terminals


def strap(first, second, net):
    """TopMetal1 from one capacitor's top plate to another's, labelled as a port."""
    (x1, y1), (x2, y2) = first.centre, second.centre
    half = 2.0
    box("tm1", min(x1, x2) - half, min(y1, y2), max(x1, x2) + half, max(y1, y2))
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    box("tm1pin", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    top.shapes(LAYER["tm1text"]).insert(pya.DText(net, x, y))


class Gate:
    """A kit standard cell, rails brought out to the right, one via on each signal pin."""

    # cell width, and each signal pin's via point and the band its stub runs to, in the order of `nets`
    CELLS = {"sg13g2_inv_1": (1.44, [(0.42, 1.685, "up"), (0.97, 1.685, "up")]),
             "sg13g2_inv_2": (1.92, [(0.445, 1.685, "up"), (1.35, 1.685, "up")]),
             "sg13g2_inv_4": (2.88, [(0.7, 1.71, "up"), (2.39, 1.6, "up")]),
             # A, then X on the output's upper strip
             "sg13g2_dlygate4sd3_1": (4.32, [(0.6, 1.745, "up"), (3.84, 2.62, "up")]),
             # A, B, then Y on its upper strip; B runs down so that it clears Y's stub in the same column
             "sg13g2_nor2_1": (1.92, [(0.5, 1.685, "up"), (1.415, 1.685, "down"), (1.41, 2.7, "up")])}
    cells = {}

    def __init__(self, name, *nets):
        self.name, self.nets = name, nets
        self.size, self.pins = Gate.CELLS[name]
        if len(nets) != len(self.pins):
            sys.exit(f"core.py: {name} takes {len(self.pins)} nets")
        self.width = self.size + 1.5
        self.above = 4.6
        self.below = 0.9

    def sides(self):
        return [(net, pin[2]) for net, pin in zip(self.nets, self.pins)] + [("vdd", "up"), ("vss", "down")]

    def draw(self, x0, y0):
        if self.name not in Gate.cells:
            kit = pya.Layout()
            kit.read(STDCELLS)
            cell = top.layout().create_cell(self.name)
            cell.copy_tree(kit.cell(self.name))
            Gate.cells[self.name] = cell
        top.insert(pya.DCellInstArray(Gate.cells[self.name].cell_index(), pya.DTrans(x0, y0)))
        rail_x = x0 + self.size + 0.58
        box("m1", x0 + self.size - 0.02, y0 + 3.56, x0 + self.size + 1.0, y0 + 4.0)
        box("m1", x0 + self.size - 0.02, y0 - 0.22, x0 + self.size + 1.0, y0 + 0.22)
        points = [(x0 + x, y0 + y) for x, y, _ in self.pins] + [(rail_x, y0 + 3.78), (rail_x, y0)]
        for x, y in points:
            via("m1", x, y)
        return [(net, x, y, side) for (net, side), (x, y) in zip(self.sides(), points)]


def Inv(a, y, name="sg13g2_inv_2"):
    return Gate(name, a, y)


def nmos(w, l, ng, d, g, s, flip=False):
    return Mos("nmos", w, l, ng, d, g, s, flip)


def pmos(w, l, ng, d, g, s, flip=False):
    return Mos("pmos", w, l, ng, d, g, s, flip)


def ptap():
    return Tap("ptap1", "vss")


def ntap():
    return Tap("ntap1", "vdd")


def tapped(tap, devices):
    """A tap before, between and after the devices, as LU.a asks of PMOS rows."""
    items = [tap()]
    for device in devices:
        items += [device, tap()]
    return items


def ends_tapped(tap, devices, run=20.0):
    """Substrate taps at the ends of an NMOS row and between its devices, within 20 um of its N+ (LU.b).

    The taps are chosen from both ends towards the middle, one where a run of devices passes 20 um, so
    a symmetric row stays symmetric. A row whose two halves differ can keep a longer run in its middle,
    so the row is then walked from the left. The active areas of two taps lie 1.3 um further apart than
    the run between them, so LU.b's 20 um from a tap holds up to a run of 38 um: a longer run of several
    devices takes a tap where it passes 38 um, and a lone device over 38 um stops the script.
    """
    reach = 2 * run - 2.0
    widths = [device.width + GAP for device in devices]
    count = len(devices)
    if max(widths) > reach:
        sys.exit(f"core.py: a device over {reach:.0f} um leaves its middle over {run:.0f} um from a tap (LU.b)")
    cuts, length = set(), 0.0       # a cut k is a tap after device k
    for index in range((count + 1) // 2):
        if length > 0 and length + widths[index] > run:
            cuts.update({index - 1, count - 1 - index})
            length = 0.0
        length += widths[index]
    if 2 * length - (widths[count // 2] if count % 2 else 0) > run:
        middle = count // 2
        cuts.update({middle - 1} if count % 2 == 0 else {middle - 1, middle})
    length = 0.0
    for index in range(count):
        if index - 1 in cuts:
            length = 0.0
        elif length > 0 and length + widths[index] > reach:
            cuts.add(index - 1)
            length = 0.0
        length += widths[index]
    items = [tap()]
    for index, device in enumerate(devices):
        items.append(device)
        if index in cuts and index < count - 1:
            items.append(tap())
    return items + [tap()]


# ROWS, BANDS AND TRUNKS
# Rows are centred on x = 0, the symmetry axis of the signal path. Each row has a band of Metal3
# tracks above (drains, gates, top terminals) and below (sources, bottom terminals), one track a net.
# A net seen in more than one band rises on its own Metal4 trunk beside the rows.
GAP = 0.4
SPACE = 0.7    # between tracks, to keep coupling between neighbours low
PITCH = 2.0    # of trunks


def snap(value):
    """Onto the 10 nm grid, which keeps every PCell and via on the kit's 5 nm grid."""
    return round(value * 100) / 100


def half_width(net, wide):
    return 0.5 if net in wide else 0.15


def place_tracks(track_y, side, nets, y, wide):
    """Stacks the tracks of one band from y upwards and returns the band's top."""
    for net in nets:
        half = half_width(net, wide)
        track_y[(side, net)] = y + half
        y += 2 * half + SPACE
    return y


def build(rows, trunks_left, trunks_right, ports, wide):
    y = 0.0
    tracks = {}
    extent = 0.0
    for name, well, items in rows:
        width = sum(item.width for item in items) + GAP * (len(items) - 1)
        placed, x = [], snap(-width / 2)
        for item in items:
            placed.append((item, x))
            x = snap(x + item.width + GAP)
        extent = max(extent, width / 2)
        below = max(item.below for item in items)
        above = max(item.above for item in items)
        down_nets, up_nets = [], []
        for item in items:
            for net, side in item.sides():
                target = down_nets if side == "down" else up_nets
                if net not in target:
                    target.append(net)

        track_y = {}
        y = place_tracks(track_y, "down", down_nets, y + 0.6, wide)
        y_row = snap(y + below)
        terminals = []
        for item, x in placed:
            terminals += item.draw(x, y_row)
        if well:
            box("nwell", -width / 2 - 0.3, y_row - 0.7, width / 2 + 0.3, y_row + above - 0.5)
        y = place_tracks(track_y, "up", up_nets, y_row + above, wide)
        for net, x, yt, side in terminals:
            ty = track_y[(side, net)]
            box("m2", x - 0.15, min(yt, ty) - 0.15, x + 0.15, max(yt, ty) + 0.15)
            via("m2", x, ty)
            tracks.setdefault((side, name, net), []).append((ty, x))
        y += 0.6

    # TRACKS AND TRUNKS
    trunk_x = {}
    for index, net in enumerate(trunks_left):
        trunk_x[net] = snap(-extent - 3.0 - index * PITCH)
    for index, net in enumerate(trunks_right):
        trunk_x[net] = snap(extent + 3.0 + index * PITCH)
    per_net, rows_of = {}, {}
    for (side, row, net), points in tracks.items():
        per_net.setdefault(net, []).append(points)
        rows_of.setdefault(net, set()).add(row)

    # A net that only joins two bands next to each other, the two of its own row or the band
    # above one row and the band below the next, rises on Metal4 at one of its stubs.
    order = [name for name, _, _ in rows]
    for net, groups in per_net.items():
        if len(groups) != 2 or net in ports or net in trunk_x:
            continue
        keys = sorted((order.index(row), side) for side, row, other in tracks if other == net)
        (first, first_side), (second, second_side) = keys
        if first == second:
            lower, upper = tracks[("down", order[first], net)], tracks[("up", order[first], net)]
            x = lower[0][1]
        elif second == first + 1 and first_side == "up" and second_side == "down":
            lower, upper = tracks[("up", order[first], net)], tracks[("down", order[second], net)]
            x = upper[len(upper) // 2][1]
        else:
            continue
        for ty, _ in (lower[0], upper[0]):
            via("m3", x, ty)
        box("m4", x - 0.15, lower[0][0] - 0.15, x + 0.15, upper[0][0] + 0.15)
        trunk_x[net] = x
    missing = sorted(net for net, groups in per_net.items() if len(groups) > 1 and net not in trunk_x)
    missing += sorted(net for net in ports if net not in trunk_x)
    if missing:
        sys.exit("core.py: no trunk for " + " ".join(missing))
    for net, groups in per_net.items():
        half = half_width(net, wide)
        for points in groups:
            ty = points[0][0]
            xs = [x for _, x in points]
            if net in trunk_x:
                xs.append(trunk_x[net])
                via("m3", trunk_x[net], ty)
            box("m3", min(xs) - 0.4, ty - half, max(xs) + 0.4, ty + half)
        if net in trunk_x:
            ys = [points[0][0] for points in groups]
            tx = trunk_x[net]
            box("m4", tx - half, min(ys) - 0.4, tx + half, max(ys) + 0.4)

    # PORT LABELS
    for net in ports:
        ys = [points[0][0] for points in per_net[net]]
        tx, ty = trunk_x[net], max(ys)
        box("m4pin", tx - 0.15, ty - 0.15, tx + 0.15, ty + 0.15)
        top.shapes(LAYER["m4text"]).insert(pya.DText(net, tx, ty))


def chain(blocks, segments, length, first, last, ends="down", w=0.5):
    """A series rsil chain in blocks of an even number of segments, each block's ends in one band."""
    path = [first] + [f"{last}_r{index}" for index in range(1, blocks)] + [last]
    return [Res(segments, length, path[index], path[index + 1], ends, w) for index in range(blocks)]


def interleave(order, groups):
    """Segments of several chains in a hand-written order such as 'ABBA', each segment once."""
    taken = {key: iter(items) for key, items in groups.items()}
    placed = [next(taken[key]) for key in order]
    if any(next(rest, None) is not None for rest in taken.values()):
        sys.exit(f"core.py: order {order} leaves segments out")
    return placed


def switch(kind, size, a, b, gate, flip=True):
    """One half of a transmission-gate device, gate in the band below."""
    w, l, ng = size
    return Mos({"n": "nmos", "p": "pmos"}[kind], w, l, ng, a, gate, b, flip)


def pieces(count, make):
    return [make() for _ in range(count)]


# SQUARER
# The bottom pair's gates face the capacitors below and its drains the quad above, so the RF
# nodes gbp, gbn, legp and legn stay between neighbouring rows.
sq_tail = ends_tapped(ptap, [
    nmos(48, 0.25, 48, "tail", "ib_sq", "vss"),
    nmos(24, 0.13, 48, "legp", "gbp", "tail", flip=True), nmos(24, 0.13, 48, "legn", "gbn", "tail", flip=True),
    nmos(24, 0.13, 48, "legn", "gbn", "tail", flip=True), nmos(24, 0.13, 48, "legp", "gbp", "tail", flip=True),
    nmos(48, 0.25, 48, "tail", "ib_sq", "vss"),
])

quad = {"1": ("sqn", "gqp", "legp"), "2": ("sqp", "gqn", "legp"),
        "3": ("sqn", "gqn", "legn"), "4": ("sqp", "gqp", "legn")}
sq_quad = ends_tapped(ptap, [nmos(12, 0.13, 24, *quad[key]) for key in "12344321"])

sq_bias = ends_tapped(ptap, [
    nmos(2, 0.13, 4, "ib_sq", "vquad", "rleg"),
    nmos(2, 0.13, 4, "rleg", "ib_sq", "rtail"),
    nmos(2, 0.25, 2, "rtail", "ib_sq", "vss"),
    nmos(2, 0.13, 4, "pmir", "ib_sq", "ctail"),
    nmos(2, 0.25, 2, "ctail", "ib_sq", "vss"),
    nmos(2, 0.13, 4, "vquad", "vquad", "vstack"),
    nmos(32, 4, 8, "vstack", "vstack", "vss"), nmos(32, 4, 8, "vstack", "vstack", "vss"),
    nmos(2, 0.13, 4, "pbleed", "ib_sq", "btail"),
    nmos(2, 0.25, 2, "btail", "ib_sq", "vss"),
    nmos(4, 0.13, 8, "ptrim", "ib_sq", "ttail"),
    nmos(4, 0.25, 4, "ttail", "ib_sq", "vss"),
])

# bleed, 72 fingers a side in eighths over two rows
bleed = {"P": ("sqp", "pbleed", "vdd"), "N": ("sqn", "pbleed", "vdd")}
sq_bleed_low = tapped(ntap, [pmos(9, 2, 9, *bleed[key]) for key in "PNNPPNNP"])
sq_bleed_high = tapped(ntap, [pmos(9, 2, 9, *bleed[key]) for key in "NPPNNPPN"])

sq_pmos = tapped(ntap, [
    pmos(4, 0.5, 2, "pmir", "pmir", "vdd"),
    pmos(4, 2, 4, "pbleed", "pbleed", "vdd"),
    pmos(4, 0.5, 2, "vquad", "pmir", "vdd"),
])

# eight 78 um resistors a side, in four blocks of four 39 um segments
sq_loads = interleave("PNNPPNNP", {
    "P": chain(4, 4, 39, "vdd", "sqp"),
    "N": chain(4, 4, 39, "vdd", "sqn"),
})

sq_decoupling = [Cap(10, 10, "ib_sq", "vss"), Cap(10, 10, "vquad", "vss"),
                 Cap(10, 10, "pbleed", "vdd"), Cap(10, 10, "ptrim", "vdd")]

# INPUT COUPLING
# The bottom pair's capacitors and gate bias lie below the pair, the quad's above the quad, so
# each gate node stays between two neighbouring rows. The top plates are strapped on TopMetal1
# and carry inp and inn. The rows are in the well of the small bias PMOS.
cap_bp, cap_bn, cap_qp, cap_qn = (Cap(16, 16, "", net, flip=net[1] == "b", strapped=True)
                                  for net in ("gbp", "gbn", "gqp", "gqn"))
sq_caps_pair = [ntap(), pmos(0.15, 1, 1, "ib_sq", "vss", "gbp", flip=True), cap_bp,
                cap_bn, pmos(0.15, 1, 1, "ib_sq", "vss", "gbn", flip=True), ntap()]
sq_caps_quad = [ntap(), pmos(0.15, 1, 1, "vquad", "vss", "gqp"), cap_qp,
                cap_qn, pmos(0.15, 1, 1, "vquad", "vss", "gqn"), ntap()]

# TRIM POOL
# 0.5/2 um unit fingers in pieces of eight (LU.a): the diode's 65, bit 5's 64, bit 4's 32, bit 3's 16
unit = {"d": "ptrim", "5": "src5", "4": "src4", "3": "src3"}
trim_low = tapped(ntap, [pmos(4, 2, 8, unit[key], "ptrim", "vdd") for key in "dd5555dd"])
trim_mid = tapped(ntap, [pmos(4, 2, 8, unit[key], "ptrim", "vdd") for key in "dd5555d"]
                  + [pmos(4.5, 2, 9, "ptrim", "ptrim", "vdd")])
trim_high = tapped(ntap, [
    pmos(4, 2, 8, "src4", "ptrim", "vdd"), pmos(4, 2, 8, "src4", "ptrim", "vdd"),
    pmos(4, 2, 8, "src3", "ptrim", "vdd"), pmos(4, 2, 8, "src2", "ptrim", "vdd"),
    pmos(2, 2, 4, "src1", "ptrim", "vdd"), pmos(1, 2, 2, "src0", "ptrim", "vdd"),
    pmos(0.5, 2, 1, "srcr", "ptrim", "vdd"), pmos(1.5, 2, 3, "srcf", "ptrim", "vdd"),
    pmos(4, 2, 8, "src3", "ptrim", "vdd"), pmos(4, 2, 8, "src4", "ptrim", "vdd"),
    pmos(4, 2, 8, "src4", "ptrim", "vdd"),
])

# steering switches, one pair a bit
steer_sizes = {"5": (2, 2), "4": (1, 1), "3": (0.5, 1), "2": (0.3, 1), "1": (0.15, 1), "0": (0.15, 1)}
steering = []
for bit, (w, ng) in steer_sizes.items():
    steering += [pmos(w, 0.13, ng, "sqp", f"sel{bit}_n", f"src{bit}"), pmos(w, 0.13, ng, "sqn", f"sel{bit}", f"src{bit}")]
steering += [pmos(0.15, 0.13, 1, "sqp", "selr", "srcr"), pmos(0.15, 0.13, 1, "sqn", "selr_n", "srcr"),
             pmos(0.15, 0.13, 1, "sqn", "vss", "srcf")]
sq_steering = tapped(ntap, steering)

code_drivers = []
for bit in "543210r":
    code_drivers += [Inv("sq" + bit, f"sel{bit}_n", "sg13g2_inv_1"), Inv(f"sel{bit}_n", f"sel{bit}", "sg13g2_inv_1")]

# INTEGRATOR: INPUT RESISTORS AND SWITCHES
# 181 um a side, in four blocks of two 22.625 um segments
r_in = interleave("PNNPPNNP", {
    "P": chain(4, 2, 22.625, "sqp", "rp"),
    "N": chain(4, 2, 22.625, "sqn", "rn"),
})

TGATE = {"n": (8, 0.3, 2), "p": (20, 0.13, 4)}              # halves of 16/0.3 and 40/0.13 um
CHOP_IN = {"n": (2, 0.3, 1), "p": (5, 0.13, 1)}             # halves of 4/0.3 and 10/0.13 um
WHOLE = {"n": (16, 0.3, 4), "p": (40, 0.13, 8)}

# crossing switches in the order bp an ap bn, mirrored, with the dump switches outside
windows = [("rp", "sump", "win_b"), ("rn", "sump", "win_a"), ("rp", "sumn", "win_a"), ("rn", "sumn", "win_b")]
window_order = windows + windows[::-1]


def switch_row(kind):
    gate = (lambda on: on) if kind == "n" else (lambda on: on + "_n")
    row = [switch(kind, WHOLE[kind], "sump", "outn", gate("dump"))]
    row += [switch(kind, TGATE[kind], a, b, gate(on)) for a, b, on in window_order]
    row += [switch(kind, WHOLE[kind], "sumn", "outp", gate("dump"))]
    return row


switch_n = ends_tapped(ptap, switch_row("n"))
switch_p = tapped(ntap, switch_row("p"))

# choppers: (a, b, NMOS gate, PMOS gate); chop high is the A state, in which both cross
chop_in = [("sump", "ota_inp", "chop_n", "chop_t"), ("sumn", "ota_inp", "chop_t", "chop_n"),
           ("sump", "ota_inn", "chop_t", "chop_n"), ("sumn", "ota_inn", "chop_n", "chop_t")]
chop_out = [("ota_outp", "outp", "chop_n", "chop_t"), ("ota_outn", "outp", "chop_t", "chop_n"),
            ("ota_outp", "outn", "chop_t", "chop_n"), ("ota_outn", "outn", "chop_n", "chop_t")]


def chopper_row(kind):
    pick = 2 if kind == "n" else 3
    row = [switch(kind, CHOP_IN[kind], entry[0], entry[1], entry[pick]) for entry in chop_in + chop_in[::-1]]
    row += [switch(kind, TGATE[kind], entry[0], entry[1], entry[pick]) for entry in chop_out + chop_out[::-1]]
    return row


chopper_n = ends_tapped(ptap, chopper_row("n"))
chopper_p = tapped(ntap, chopper_row("p"))

inverters = [Inv("win_a", "win_a_n"), Inv("win_b", "win_b_n"), Inv("dump", "dump_n"),
             Inv("chop", "chop_n", "sg13g2_inv_4"), Inv("chop_n", "chop_t", "sg13g2_inv_4")]

# FEEDBACK CAPACITORS
# Each capacitor is four 7.07 um units, interleaved over two rows (ABBA above BAAB) so that
# both have one centroid. The summing nodes leave outwards, the outputs between the rows.
feedback = {"A": ("sump", "outn"), "B": ("sumn", "outp")}
cf_low = [Cap(7.07, 7.07, *feedback[key], flip=True) for key in "BAAB"]
cf_high = [Cap(7.07, 7.07, *feedback[key]) for key in "ABBA"]

# INTEGRATOR: OTA
ota_in = ends_tapped(ptap, [
    nmos(60, 1, 15, "otail", "ib_int", "vss"),
    nmos(32, 0.5, 8, "foldn", "ota_inp", "otail", flip=True), nmos(32, 0.5, 8, "foldp", "ota_inn", "otail", flip=True),
    nmos(32, 0.5, 8, "foldp", "ota_inn", "otail", flip=True), nmos(32, 0.5, 8, "foldn", "ota_inp", "otail", flip=True),
    nmos(60, 1, 15, "otail", "ib_int", "vss"),
])

ota_sink = ends_tapped(ptap, [
    nmos(48, 1, 12, "botn", "ib_int", "vss"), nmos(24, 0.5, 6, "firstn", "vbnc", "botn"),
    nmos(24, 0.5, 6, "firstp", "vbnc", "botp"), nmos(48, 1, 12, "botp", "ib_int", "vss"),
])

ota_load = ends_tapped(ptap, [
    nmos(80, 1, 20, "ota_outp", "ib_int", "vss"), nmos(80, 1, 20, "ota_outn", "ib_int", "vss"),
])

ota_cmfb = ends_tapped(ptap, [
    nmos(24, 1, 6, "ctail1", "ib_int", "vss"),
    nmos(24, 2, 6, "cmfb", "ota_outp", "ctail1"), nmos(24, 2, 6, "dummy", "vcm", "ctail1"),
    nmos(24, 2, 6, "dummy", "vcm", "ctail2"), nmos(24, 2, 6, "cmfb", "ota_outn", "ctail2"),
    nmos(24, 1, 6, "ctail2", "ib_int", "vss"),
])

ota_bias = ends_tapped(ptap, [
    nmos(8, 1, 2, "ib_int", "ib_int", "vss"),
    nmos(8, 1, 2, "vbp", "ib_int", "vss"),
    nmos(0.6, 0.5, 1, "vbnc", "vbnc", "vss"),
    nmos(8, 1, 2, "vbpc", "ib_int", "vss"),
])

ota_fold = tapped(ntap, [
    pmos(18, 0.5, 6, "foldn", "vbp", "vdd"), pmos(30, 0.3, 10, "foldn", "cmfb", "vdd"),
    pmos(36, 0.3, 12, "firstn", "vbpc", "foldn"), pmos(36, 0.3, 12, "firstp", "vbpc", "foldp"),
    pmos(30, 0.3, 10, "foldp", "cmfb", "vdd"), pmos(18, 0.5, 6, "foldp", "vbp", "vdd"),
])

ota_out = tapped(ntap, [
    pmos(60, 0.4, 20, "ota_outp", "firstn", "vdd"), pmos(60, 0.4, 20, "ota_outn", "firstp", "vdd"),
])

ota_pmos = tapped(ntap, [
    pmos(6, 0.5, 2, "vbp", "vbp", "vdd"), pmos(6, 0.5, 2, "vbnc", "vbp", "vdd"),
    pmos(9, 0.3, 3, "dummy", "dummy", "vdd"), pmos(9, 0.3, 3, "cmfb", "cmfb", "vdd"),
    pmos(0.8, 0.4, 1, "vbpc", "vbpc", "vdd"),
])

# Miller capacitors with their 130 um, 1 um wide zero resistors in four segments
ota_comp = (chain(1, 4, 32.5, "zn", "ota_outp", w=1) + [Cap(36.5, 36.5, "firstn", "zn"), Cap(36.5, 36.5, "firstp", "zp")]
            + chain(1, 4, 32.5, "zp", "ota_outn", w=1))

# OTA CLEAR
# One transmission gate across each Miller node pair (firstn-firstp, zn-zp) and across the outputs,
# each in two halves mirrored about the axis, like the window switches.
clears = [("firstn", "firstp"), ("zn", "zp"), ("ota_outn", "ota_outp")]


def clear_row(kind):
    gate = "clear" if kind == "n" else "clear_n"
    return ([switch(kind, TGATE[kind], a, b, gate) for a, b in clears]
            + [switch(kind, TGATE[kind], b, a, gate) for a, b in clears[::-1]])


clear_n = ends_tapped(ptap, clear_row("n"))
clear_p = tapped(ntap, clear_row("p"))

# CLEAR is DUMP less its delay through four delay cells, so it covers DUMP's first 1 to 1.4 ns
clear_logic = [Gate("sg13g2_dlygate4sd3_1", "dump", "dump_d1"), Gate("sg13g2_dlygate4sd3_1", "dump_d1", "dump_d2"),
               Gate("sg13g2_dlygate4sd3_1", "dump_d2", "dump_d3"), Gate("sg13g2_dlygate4sd3_1", "dump_d3", "dump_d4"),
               Gate("sg13g2_nor2_1", "dump_n", "dump_d4", "clear"), Inv("clear", "clear_n")]

# FLOOR PLAN
ROWS = [
    ("sq_decoupling", False, sq_decoupling), ("sq_loads", False, sq_loads), ("sq_bias", False, sq_bias),
    ("sq_caps_pair", True, sq_caps_pair),
    ("sq_tail", False, sq_tail), ("sq_quad", False, sq_quad), ("sq_caps_quad", True, sq_caps_quad),
    ("sq_bleed_low", True, sq_bleed_low), ("sq_bleed_high", True, sq_bleed_high), ("sq_pmos", True, sq_pmos),
    ("sq_steering", True, sq_steering), ("code_drivers", False, code_drivers),
    ("trim_low", True, trim_low), ("trim_mid", True, trim_mid), ("trim_high", True, trim_high),
    ("r_in", False, r_in), ("inverters", False, inverters), ("switch_p", True, switch_p),
    ("switch_n", False, switch_n), ("cf_low", False, cf_low), ("cf_high", False, cf_high),
    ("chopper_n", False, chopper_n), ("chopper_p", True, chopper_p),
    ("ota_in", False, ota_in), ("ota_sink", False, ota_sink), ("ota_load", False, ota_load),
    ("ota_cmfb", False, ota_cmfb), ("ota_bias", False, ota_bias), ("ota_fold", True, ota_fold),
    ("ota_out", True, ota_out), ("ota_pmos", True, ota_pmos), ("clear_p", True, clear_p),
    ("clear_n", False, clear_n), ("ota_comp", False, ota_comp), ("clear_logic", False, clear_logic),
]
PORTS = ["outp", "outn", "sump", "sumn", "win_a", "win_b", "dump", "chop",
         "sq5", "sq4", "sq3", "sq2", "sq1", "sq0", "sqr", "vcm", "ib_sq", "ib_int", "vdd", "vss"]
# differential pairs take the same place on either side
TRUNKS_LEFT = ["sqn", "rn", "sumn", "outn", "foldn", "ota_inn", "ota_outn", "firstn", "zn",
               "vss", "ib_sq", "vquad", "pmir", "cmfb", "vbnc", "win_a", "win_a_n", "dump", "dump_n",
               "chop", "chop_n", "chop_t", "dummy", "sq5", "sq4", "sq3", "sq2", "sq1", "sq0", "sqr",
               "sel5", "sel4", "sel3", "sel2", "sel1", "sel0", "selr", "clear"]
TRUNKS_RIGHT = ["sqp", "rp", "sump", "outp", "foldp", "ota_inp", "ota_outp", "firstp", "zp",
                "vdd", "ib_int", "pbleed", "vbp", "vbpc", "vcm", "win_b", "win_b_n", "ptrim",
                "src5", "src4", "src3", "src2", "src1", "src0", "srcr", "srcf",
                "sel5_n", "sel4_n", "sel3_n", "sel2_n", "sel1_n", "sel0_n", "selr_n", "clear_n"]

build(ROWS, TRUNKS_LEFT, TRUNKS_RIGHT, PORTS, wide={"vdd", "vss"})
strap(cap_bp, cap_qp, "inp")
strap(cap_bn, cap_qn, "inn")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
