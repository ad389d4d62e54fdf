# Regulator core layout
import json
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "regulator_core.gds")

PORTS = ("VRECT VOUT FB FBAMP GATE GATEPASS VREF EN IBAMP "
         "TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS").split()

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
PSD = (14, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# wiring pitches
STUB = 0.30
TRACK = 0.40
TRACK_PITCH = 0.80
TRUNK = 0.40
TRUNK_PITCH = 0.80
CHANNEL_MARGIN = 1.2

# The pass device current (3 mA) leaves on Metal3 buses of this width. JMAXM3 of
# 2 mA/um sets it, at 105 C, so the bus carries 8 mA.
BUS = 4.0

# The ladder top and Cc's plate reach VOUT on a wire of their own, which joins
# the VOUT bus only under the pin, so the load current never flows in it. LVS
# sees one net VOUT, because the name is the script's alone.
SENSE = "VOUT_SENSE"

# cap_cmim sides of Cc (4 pF) and of the pass current copy's coupling (1 pF)
CC_SIDE = 51.6
CCOPY_SIDE = 26.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut_row(cell, layer, x0, x1, y, size, space, margin):
    """A row of square cuts centred on y, spread over x0..x1 less the margin."""
    pitch = size + space
    count = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        x = start + index * pitch
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper):
    """A via stack at (x, y) from metal index lower up to upper, with its pads."""
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    for level in range(lower, upper):
        box(cell, cuts[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lower, upper + 1):
        if level == 1:
            box(cell, METAL1, x - 0.105, y - 0.15, x + 0.105, y + 0.15)
        else:
            box(cell, metals[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


class Pin:
    """Where a Metal2 stub starts: net, x range, y and side (+1 to the channel above, -1 below).

    A bus pin carries the pass device current, so its track is drawn at bus
    width over the bus pins alone.
    """

    def __init__(self, net, x0, x1, y, side, fixed=False, bus=False):
        self.net, self.x0, self.x1, self.y, self.side = net, x0, x1, y, side
        self.fixed, self.bus = fixed, bus

    def moved(self, dx, dy):
        return Pin(self.net, self.x0 + dx, self.x1 + dx, self.y + dy, self.side, self.fixed, self.bus)


class Block:
    """Geometry in a cell of its own, its extent, its pins and the Metal4 that trunks must avoid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.extent = None
        self.obstacles = []

    def bbox(self):
        return self.extent or self.cell.bounding_box()

    def place(self, parent, x, y):
        """Place this block in parent with its lower left corner at (x, y), and return its right edge."""
        (x0, y0), (x1, y1) = self.bbox()
        dx, dy = x - x0, y - y0
        parent.cell.add(gdstk.Reference(self.cell, (dx, dy)))
        parent.pins += [pin.moved(dx, dy) for pin in self.pins]
        parent.obstacles += [(a + dx, b + dx) for a, b in self.obstacles]
        return x + (x1 - x0)


# kit cells
def kit_cells(specs):
    """Draw the kit's PCells through KLayout, one at a time, and read them back."""
    with tempfile.TemporaryDirectory() as work:
        spec_path = os.path.join(work, "specs.json")
        gds_path = os.path.join(work, "pcells.gds")
        with open(spec_path, "w") as handle:
            json.dump(specs, handle)
        environment = dict(os.environ, PCELL_SPECS=spec_path, PCELL_GDS=gds_path)
        environment.setdefault("KLAYOUT_PATH", os.path.join(
            os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
        print(f"regulator_core: drawing {len(specs)} kit cells in KLayout")
        subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py")],
                       env=environment, check=True, stdout=subprocess.DEVNULL)
        library = gdstk.read_gds(gds_path)

    # Drop the kit cells' labels and substrate markers, which would name and join
    # nets in the flattened extraction.
    cells = {}
    for cell in library.cells:
        if cell.name in [spec[0] for spec in specs]:
            for label in list(cell.labels):
                cell.remove(label)
            for polygon in [p for p in cell.polygons if (p.layer, p.datatype) == (40, 0)]:
                cell.remove(polygon)
            cells[cell.name] = cell
    return cells


KIT = {}


def kit(pcell, **params):
    name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = name.replace(".", "p")
    KIT.setdefault(name, [name, pcell, {key: str(value) for key, value in params.items()}])
    return name


# transistors
class Mos:
    def __init__(self, name, kind, drain, gate, source, w, l, ng, stripes=False):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.w, self.l, self.ng, self.stripes = w, l, ng, stripes
        pcell = "pmosHV" if kind == "p" else "nmosHV"
        self.pcell = kit(pcell, w=microns(w), l=microns(l), ng=ng)


def microns(value):
    return f"{value:g}u"


def draw_mos(device, cells):
    """A kit transistor with its gate strap, source and drain straps and pins."""
    block = Block(device.name)
    cell = block.cell
    cell.add(gdstk.Reference(cells[device.pcell], (0, 0)))
    finger = device.w / device.ng
    pitch = device.l + 0.38
    stripes = [index * pitch + 0.15 for index in range(device.ng + 1)]
    sources, drains = stripes[0::2], stripes[1::2]
    top = finger

    # strap the gates above the channel
    first, last = 0.34, (device.ng - 1) * pitch + 0.34 + device.l
    box(cell, GATPOLY, first, top + 0.18, last, top + 0.52)
    cut_row(cell, CONT, first, last, top + 0.35, 0.16, 0.20, 0.07)
    box(cell, METAL1, -0.5, top + 0.22, last, top + 0.48)
    via(cell, -0.35, top + 0.35, 1, 2)
    block.pins.append(Pin(device.gate, -0.35, -0.35, top + 0.35, +1, fixed=True))

    if device.stripes:
        # Run each source and drain on Metal2 over its whole finger, because the
        # pass device current must not crowd into the first via.
        for x, net, side in [(x, device.source, -1) for x in sources] + \
                            [(x, device.drain, +1) for x in drains]:
            box(cell, METAL1, x - 0.105, 0.05, x + 0.105, top - 0.05)
            box(cell, METAL2, x - 0.15, 0.05, x + 0.15, top - 0.05)
            count = int((top - 0.4) / 0.5) + 1
            for index in range(count):
                y = 0.2 + index * (top - 0.4) / max(count - 1, 1)
                box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            block.pins.append(Pin(net, x, x, top / 2, side, fixed=True, bus=True))
    else:
        # strap sources low and drains high on Metal2
        for xs, y, net, side in [(sources, 0.3, device.source, -1),
                                 (drains, top - 0.3, device.drain, +1)]:
            for x in xs:
                box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, METAL2, xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)
            block.pins.append(Pin(net, xs[0], xs[-1], y, side, fixed=len(xs) == 1))

    block.extent = ((-0.62, -0.62), (stripes[-1] + 0.15 + 0.62, top + 0.62))
    block.active = stripes[-1] + 0.15
    block.height = top
    return block


# taps and wells
def tie_strip(cell, kind, x0, x1, y):
    """A substrate (nMOS) or well (pMOS) tie along x0..x1 with its bottom at y."""
    box(cell, ACTIV, x0, y, x1, y + 0.4)
    cut_row(cell, CONT, x0, x1, y + 0.2, 0.16, 0.20, 0.07)
    box(cell, METAL1, x0, y + 0.02, x1, y + 0.38)
    if kind == "n":
        box(cell, PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.43)


def draw_group(name, kind, body, devices, cells, tie_side=+1, gap=1.4):
    """Transistors side by side in one well (pMOS) or on the substrate (nMOS), tied above and below."""
    block = Block(name)
    x = 0.0
    tallest = 0.0
    for device in devices:
        part = draw_mos(device, cells)
        part.place(block, x - 0.62, -0.62)
        x += part.active + gap
        tallest = max(tallest, part.height)
    left, right = -1.4, x - gap + 0.8

    # tie above the gate straps and below the channels
    top, bottom = tallest + 0.8, -1.2
    for y in (top, bottom):
        tie_strip(block.cell, kind, left, right, y)
    box(block.cell, METAL1, left - 0.6, bottom + 0.02, left, top + 0.38)
    box(block.cell, METAL1, right, bottom + 0.02, right + 0.6, top + 0.38)
    y = top + 0.2 if tie_side > 0 else bottom + 0.2
    via(block.cell, left - 0.3, y, 1, 2)
    block.pins.append(Pin(body, left - 0.3, left - 0.3, y, tie_side, fixed=True))

    # cover the group with its well and thick oxide
    x0, y0, x1, y1 = left - 1.3, bottom - 0.7, right + 1.3, top + 1.1
    if kind == "p":
        box(block.cell, NWELL, x0, y0, x1, y1)
    box(block.cell, THICK_OXIDE, x0, y0, x1, y1)
    block.extent = ((x0, y0), (x1, y1))
    return block


def interdigitate(name, kind, pattern, first, second, dummy, w, l):
    """Two-finger units of two matched devices in pattern order, with a dummy at each end."""
    nets = {"A": first, "B": second, "D": dummy}
    devices = []
    for index, letter in enumerate("D" + pattern + "D"):
        drain, gate, source = nets[letter]
        devices.append(Mos(f"{name}_{index}{letter}", kind, drain, gate, source, w, l, 2))
    return devices


# resistors
class Resistor:
    def __init__(self, pcell, w, l, top, bottom):
        self.pcell, self.w, self.l, self.top, self.bottom = pcell, w, l, top, bottom
        self.cell = kit(pcell, w=microns(w), l=microns(l), b=0)


def chain(pcell, w, segment, count, start, end, name):
    """A resistor drawn as count straight segments in series, which LVS merges back into one."""
    units = []
    net = start
    for index in range(count):
        following = end if index == count - 1 else f"_{name}_{index + 1}"
        bottom, top = (net, following) if index % 2 == 0 else (following, net)
        units.append(Resistor(pcell, w, segment, top, bottom))
        net = following
    return units


def draw_resistors(name, units, cells, pitch_extra=1.0):
    """Resistor units in one row; heads of neighbours on the same net are joined on Metal1."""
    block = Block(name)
    heads = []
    x = 0.0
    for index, unit in enumerate(units):
        if index and units[index - 1].pcell != unit.pcell:
            x += 1.5
        block.cell.add(gdstk.Reference(cells[unit.cell], (x, 0)))
        heads.append((x, x + unit.w, unit.l + 0.28, unit.top, +1, unit.l))
        heads.append((x, x + unit.w, -0.28, unit.bottom, -1, unit.l))
        x += unit.w + pitch_extra

    # join neighbouring heads of one net, then give every run a pin
    runs = []
    for head in heads:
        for run in runs:
            last = run[-1]
            if (last[3] == head[3] and last[4] == head[4] and last[5] == head[5]
                    and head[0] - last[1] < 1.6):
                run.append(head)
                break
        else:
            runs.append([head])
    nets = {}
    for run in runs:
        nets.setdefault(run[0][3], []).append(run)
    for run in runs:
        x0, x1, y, net, side = run[0][0], run[-1][1], run[0][2], run[0][3], run[0][4]
        if len(run) > 1:
            box(block.cell, METAL1, x0 + 0.02, y - 0.15, x1 - 0.02, y + 0.15)
        if net.startswith("_") and len(nets[net]) == 1:
            continue
        centres = [(head[0] + head[1]) / 2 for head in run]
        for centre in centres:
            via(block.cell, centre, y, 1, 2)
        box(block.cell, METAL2, centres[0] - 0.15, y - 0.15, centres[-1] + 0.15, y + 0.15)
        block.pins.append(Pin(net, centres[0], centres[-1], y, side))
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    block.extent = ((x0 - 0.5, y0 - 0.5), (x1 + 0.5, y1 + 0.5))
    return block


# compensation capacitor
def draw_capacitor(name, top_net, bottom_net, side, cells):
    """Cc on cap_cmim, its top plate brought out on TopMetal1 and its bottom plate on a Metal5 tab."""
    block = Block(name)
    cell = block.cell
    cell.add(gdstk.Reference(cells[kit("cmim", w=microns(side), l=microns(side))], (0, 0)))

    # bottom plate tab
    box(cell, METAL5, 5.0, side, 9.0, side + 4.5)
    via(cell, 7.0, side + 3.5, 2, 5)
    block.pins.append(Pin(bottom_net, 7.0, 7.0, side + 3.5, +1, fixed=True))

    # top plate tab down to an island of Metal5
    x = side - 13.0
    box(cell, TOPMETAL1, x - 2.0, side - 0.45, x + 2.0, side + 4.5)
    box(cell, METAL5, x - 1.0, side + 1.5, x + 1.0, side + 4.0)
    box(cell, TOPVIA1, x - 0.21, side + 2.54, x + 0.21, side + 2.96)
    via(cell, x, side + 3.5, 2, 5)
    block.pins.append(Pin(top_net, x, x, side + 3.5, +1, fixed=True))
    block.obstacles = [(6.5, 7.5), (x - 0.5, x + 0.5)]
    block.extent = ((-1.0, -1.0), (side + 1.0, side + 5.5))
    return block


# rows, channels and trunks
def place_row(name, parts, gap=3.0):
    row = Block(name)
    x = 0.0
    for part in parts:
        x = part.place(row, x, 0.0) + gap
    return row


def assemble(top, rows, wide, ports, sense):
    """Stack rows with a routing channel above each and one below the last.

    Every pin runs on Metal2 to a Metal3 track of its net in the channel on its
    side, and nets that reach more than one channel join on a Metal4 trunk. A
    sense net (sense maps it to its port) runs apart from the port's bus and
    joins it under the port's pin.
    """
    # line the rows up on the left
    for row in rows:
        (x0, y0), _ = row.bbox()
        for pin in row.pins:
            pin.x0 -= x0
            pin.x1 -= x0
            pin.y -= y0
        row.obstacles = [(a - x0, b - x0) for a, b in row.obstacles]
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for pin in row.pins:
            channels[index if pin.side > 0 else index + 1].append((index, pin))

    # order each channel's tracks so that nets fed from above run high
    order = []
    for stubs in channels:
        score = {}
        for _, pin in stubs:
            score.setdefault(pin.net, []).append(-pin.side)
        order.append(sorted(score, key=lambda net: (-sum(score[net]) / len(score[net]), net)))

    # stack channels and rows from the top down
    y = 0.0
    track_y, row_y = {}, []
    for index, nets in enumerate(order):
        y -= CHANNEL_MARGIN
        for net in nets:
            width = wide.get((index, net), TRACK)
            y -= width / 2 + (TRACK_PITCH - TRACK) / 2
            track_y[(index, net)] = (y, width)
            y -= width / 2 + (TRACK_PITCH - TRACK) / 2
        y -= CHANNEL_MARGIN
        if index < len(rows):
            (x0, y0), (x1, y1) = rows[index].bbox()
            y -= y1 - y0
            row_y.append(y)
            rows[index].place(top, 0.0, y)

    # choose stub positions, fixed ones first, clear of other nets' stubs
    for index, stubs in enumerate(channels):
        taken = []
        for row_index, pin in sorted(stubs, key=lambda item: (not item[1].fixed,
                                                                 item[1].x1 - item[1].x0)):
            y_pin = pin.y + row_y[row_index]
            y_track, width = track_y[(index, pin.net)]
            reach = width / 2 + 0.15
            low, high = min(y_pin, y_track) - reach, max(y_pin, y_track) + reach
            candidates = [pin.x0] if pin.fixed else _spread(pin.x0, pin.x1)
            # A stub of the same net may share another's x but not crowd it, because
            # their Via2 cuts would then sit closer than the via space.
            for x in candidates:
                if all((net == pin.net and abs(x - other) < 0.005) or abs(x - other) > STUB + 0.22
                       or b + 0.22 < low or a - 0.22 > high
                       for net, other, a, b in taken):
                    break
            else:
                near = [(net, round(other, 2)) for net, other, a, b in taken
                        if abs(other - pin.x0) < 1 and not (b < low or a > high)]
                raise SystemExit(f"regulator_core: no room for a stub of {pin.net} at "
                                 f"x={pin.x0:.2f}..{pin.x1:.2f}, channel {index}, near {near}")
            pin.x = x
            pin.span = (y_pin, y_track)
            taken.append((pin.net, x, low, high))

    # Tap each bus in the middle of its bus pins. The port's pin is drawn there
    # alone, and a sense net of the port joins the bus only there.
    taps = {}
    for (index, net), (y, width) in track_y.items():
        bus = sorted(pin.x for _, pin in channels[index] if pin.net == net and pin.bus)
        if bus:
            taps[net] = (index, (bus[0] + bus[-1]) / 2, bus[0], bus[-1])

    # trunks for nets in more than one channel, sense trunks first at their taps
    reach = {}
    for index, stubs in enumerate(channels):
        for _, pin in stubs:
            reach.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
    trunks = {}
    obstacles = [span for row in rows for span in row.obstacles]
    for net, port in sense.items():
        index, x = taps[port][:2]
        if any(a - 0.5 < x < b + 0.5 for a, b in obstacles):
            raise SystemExit(f"regulator_core: the sense trunk of {port} at x={x:.2f} hits an obstacle")
        trunks[net] = (x, min(index, *reach[net]), max(index, *reach[net]))
        for channel in reach[net]:
            reach[net][channel].append(x)
    for net in sorted(reach, key=lambda n: -len(reach[n])):
        if len(reach[net]) < 2 or net in trunks:
            continue
        first, last = min(reach[net]), max(reach[net])
        xs = sorted(x for positions in reach[net].values() for x in positions)
        for x in _around(xs[len(xs) // 2]):
            clash = any(abs(x - other) < TRUNK_PITCH and not (last < a or first > b)
                        for other, a, b in trunks.values())
            clash = clash or any(a - 0.5 < x < b + 0.5 for a, b in obstacles)
            if not clash:
                break
        trunks[net] = (x, first, last)
        for index in reach[net]:
            reach[net][index].append(x)

    # draw tracks, at bus width over the bus pins only, then stubs and trunks
    for (index, net), (y, width) in track_y.items():
        xs = reach[net][index]
        if net in taps:
            _, _, first, last = taps[net]
            box(top.cell, METAL3, first - STUB, y - width / 2, last + STUB, y + width / 2)
            width = TRACK
        box(top.cell, METAL3, min(xs) - 0.4, y - width / 2, max(xs) + 0.4, y + width / 2)
    for index, stubs in enumerate(channels):
        for row_index, pin in stubs:
            y_pin, y_track = pin.span
            width = track_y[(index, pin.net)][1]
            if pin.bus:
                count = int((width - 0.5) / 0.5) + 1
                offsets = [(cut - (count - 1) / 2) * 0.5 for cut in range(count)]
            elif width > TRACK and pin.net not in taps:
                offsets = [-0.3, 0.3]
            else:
                offsets = [0.0]
            direction = 1 if y_track > y_pin else -1
            box(top.cell, METAL2, pin.x - STUB / 2, y_pin - 0.15 * direction,
                pin.x + STUB / 2, y_track + (0.15 + offsets[-1]) * direction)
            for offset in offsets:
                box(top.cell, VIA2, pin.x - 0.095, y_track + offset - 0.095,
                    pin.x + 0.095, y_track + offset + 0.095)
    for net, (x, first, last) in trunks.items():
        cuts = [track_y[(index, net)][0] for index in reach[net]]
        if net in sense:
            y = track_y[(taps[sense[net]][0], sense[net])][0]
            cuts += [y - 0.3, y + 0.3]
        box(top.cell, METAL4, x - TRUNK / 2, min(cuts) - 0.2, x + TRUNK / 2, max(cuts) + 0.2)
        for y in cuts:
            box(top.cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # label the ports, on their bus taps or else along their tracks
    for port in ports:
        if port in taps:
            index, x = taps[port][:2]
            y, width = track_y[(index, port)]
            box(top.cell, METAL3_PIN, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
            top.cell.add(gdstk.Label(port, (x, y), layer=30, texttype=2))
            continue
        where = [index for index, net in track_y if net == port]
        if not where:
            raise SystemExit(f"regulator_core: port {port} has no track")
        y, width = track_y[(where[0], port)]
        xs = reach[port][where[0]]
        box(top.cell, METAL3_PIN, min(xs) - 0.4, y - width / 2, max(xs) + 0.4, y + width / 2)
        top.cell.add(gdstk.Label(port, ((min(xs) + max(xs)) / 2, y), layer=30, texttype=2))

    # stop on a net with a single pin, which would be an open
    for net, where in reach.items():
        count = sum(len(xs) for xs in where.values()) - (len(where) if net in trunks else 0)
        if count < 2 and net not in ports and net not in sense:
            raise SystemExit(f"regulator_core: net {net} has only one pin")


def _spread(x0, x1):
    """Candidate stub positions over x0..x1, the middle first."""
    count = max(1, int((x1 - x0) / 0.7) + 1)
    positions = [x0 + (x1 - x0) * index / max(count - 1, 1) for index in range(count)]
    middle = (x0 + x1) / 2
    return sorted(positions, key=lambda x: abs(x - middle))


def _around(x):
    yield x
    for step in range(1, 400):
        yield x + step * TRUNK_PITCH
        yield x - step * TRUNK_PITCH


# error amplifier, pMOS row
def amplifier_pmos():
    """pMOS groups of the error amplifier, one list per well, named by body net.

    A device added to the amplifier goes into the list of its well, and its nets
    are routed with the rest.
    """
    return {
        "VRECT": [
            Mos("XMENP", "p", "ENB", "EN", "VRECT", 1, 0.5, 1),
            Mos("XMOFFP", "p", "PBIAS", "EN", "VRECT", 2, 0.5, 1),
            Mos("XMOFFG", "p", "GATE", "EN", "VRECT", 4, 0.5, 1),
            Mos("XMSHIELDBIAS", "p", "NSHIELD", "PBIAS", "VRECT", 10, 1, 1),
            Mos("XMREF", "p", "PBIAS", "PBIAS", "VRECT", 20, 1, 2),
            Mos("XMBIAS", "p", "NCAS", "PBIAS", "VRECT", 20, 1, 2),
            Mos("XMTAIL", "p", "TAIL", "PBIAS", "VRECT", 80, 1, 8),
            Mos("XMLIMIT", "p", "COPYLIMIT", "PBIAS", "VRECT", 5, 1, 1),
            Mos("XMCOPY", "p", "COPY", "GATEPASS", "COPYLIMIT", 0.5, 2, 1),
        ] + interdigitate("XMLOAD", "p", "ABBAABBAABBA",
                          ("LOADF", "MIRROR", "LOADSOURCEF"), ("LOADR", "MIRROR", "LOADSOURCER"),
                          ("VRECT", "VRECT", "VRECT"), 40, 2),
        "LOADF": [Mos("XMPCASF", "p", "MIRROR", "IBAMP", "LOADF", 120, 1, 12)],
        "LOADR": [Mos("XMPCASR", "p", "GATE", "IBAMP", "LOADR", 120, 1, 12)],
        "TAIL": interdigitate("XMIN", "p", "ABBAABBA",
                              ("FOLD", "FBAMP", "SOURCEF"), ("CC", "VREF", "SOURCER"),
                              ("TAIL", "TAIL", "TAIL"), 24, 2),
    }


# error amplifier, nMOS row
def amplifier_nmos():
    return [
        Mos("XMCASF", "n", "SHIELDF", "NCAS", "FOLD", 160, 1, 16),
        Mos("XMCASR", "n", "SHIELDR", "NCAS", "CC", 160, 1, 16),
        Mos("XMSHIELDF", "n", "MIRROR", "NSHIELD", "SHIELDF", 40, 1, 4),
        Mos("XMSHIELDR", "n", "GATE", "NSHIELD", "SHIELDR", 40, 1, 4),
    ] + interdigitate("XMSINK", "n", "ABBAABBA", ("FOLD", "NBIAS", "SINKF"), ("CC", "NBIAS", "SINKR"),
                      ("VSS", "VSS", "VSS"), 18.5, 4) + [
        Mos("XMNREF", "n", "NBIAS", "NBIAS", "NREF", 6, 4, 1),
        Mos("XMSTACK3", "n", "NSHIELD", "NSHIELD", "STACK2", 2, 2, 1),
        Mos("XMSTACK2", "n", "STACK2", "STACK2", "STACK1", 2, 2, 1),
        Mos("XMSTACK1", "n", "STACK1", "STACK1", "VSS", 2, 2, 1),
        Mos("XMENN", "n", "ENB", "EN", "VSS", 1, 0.6, 1),
        Mos("XMOFFN", "n", "NBIAS", "ENB", "VSS", 2, 0.6, 1),
        Mos("XMCOPYOFF", "n", "COPY", "ENB", "VSS", 2, 0.6, 1),
    ]


# error amplifier, resistors
def amplifier_resistors():
    return (chain("rhigh", 1, 56, 4, "PBIAS", "IBAMP", "RPCAS")
            + chain("rhigh", 1, 50, 2, "NCAS", "NBIAS", "RNCAS")
            + chain("rppd", 1, 55, 14, "NREF", "VSS", "RNREF")
            + chain("rppd", 2, 62, 5, "TAIL", "SOURCEF", "RDEGF")
            + chain("rppd", 2, 62, 5, "TAIL", "SOURCER", "RDEGR")
            + chain("rppd", 2, 59.3, 2, "SINKF", "VSS", "RSINKF")
            + chain("rppd", 2, 59.3, 2, "SINKR", "VSS", "RSINKR")
            + chain("rppd", 2, 38.5, 2, "VRECT", "LOADSOURCEF", "RLOADF")
            + chain("rppd", 2, 38.5, 2, "VRECT", "LOADSOURCER", "RLOADR")
            + chain("rhigh", 1, 46, 16, "COPY", "VSS", "RCOPY"))


# trim ladder
def ladder(top):
    """Equal rppd units in series order from top, with the trim taps and two dummies at each end."""
    stages = [(top, "_UPPER1", 1)]
    stages += [(f"_UPPER{index}", f"_UPPER{index + 1}", 1) for index in range(1, 26)]
    stages += [("_UPPER26", "_UPPEREND", 1), ("_UPPEREND", "FB", 8), ("FB", "_LOWER1", 1)]
    stages += [(f"_LOWER{index}", f"_LOWER{index + 1}", 1) for index in range(1, 24)]
    stages += [("_LOWER24", "TAP4", 1), ("TAP4", "_SEGMENT4MID", 1), ("_SEGMENT4MID", "TAP3", 1),
               ("TAP3", "TAP2", 1), ("TAP2", "TAP1", 2), ("TAP1", "TAP0", 4), ("TAP0", "VSS", 8)]
    units = [Resistor("rppd", 2, 8.5, top, top) for _ in range(2)]
    upward = True
    for start, end, count in stages:
        for _ in range(count):
            top, bottom = (end, start) if upward else (start, end)
            units.append(Resistor("rppd", 2, 8.5, top, bottom))
        upward = not upward
    units += [Resistor("rppd", 2, 8.5, "VSS", "VSS") for _ in range(2)]
    return units


def ladder_switches():
    return [
        Mos("XMINVN", "n", "MSBON", "TRIM4", "VSS", 1, 0.6, 1),
        Mos("XMSWITCH4", "n", "TAP4", "MSBON", "TAP3", 20, 0.45, 1),
        Mos("XMSWITCH3", "n", "TAP3", "TRIM3", "TAP2", 40, 0.45, 2),
        Mos("XMSWITCH2", "n", "TAP2", "TRIM2", "TAP1", 80, 0.45, 4),
        Mos("XMSWITCH1", "n", "TAP1", "TRIM1", "TAP0", 160, 0.45, 8),
        Mos("XMSWITCH0", "n", "TAP0", "TRIM0", "VSS", 320, 0.45, 16),
    ]


def main():
    pmos = amplifier_pmos()
    nmos = amplifier_nmos()
    switches = ladder_switches()
    passing = Mos("XMPASS", "p", "VOUT", "GATEPASS", "VRECT", 480, 0.5, 24, stripes=True)
    inverter = Mos("XMINVP", "p", "MSBON", "TRIM4", "VOUT", 1, 0.5, 1)
    resistors = amplifier_resistors()
    units = ladder(SENSE)
    kit("cmim", w=microns(CC_SIDE), l=microns(CC_SIDE))
    kit("cmim", w=microns(CCOPY_SIDE), l=microns(CCOPY_SIDE))
    cells = kit_cells(list(KIT.values()))

    # pMOS row: pass device, amplifier wells, MSB inverter
    groups = [draw_group("pass", "p", "VRECT", [passing], cells, tie_side=-1)]
    groups += [draw_group(f"pmos_{body.lower()}", "p", body, devices, cells)
               for body, devices in pmos.items()]
    groups.append(draw_group("inverter_p", "p", "VOUT", [inverter], cells))
    row_pmos = place_row("row_pmos", groups)

    # nMOS row: amplifier and ladder switches on one substrate tie
    row_nmos = place_row("row_nmos", [draw_group("nmos", "n", "VSS", nmos, cells),
                                      draw_group("switches", "n", "VSS", switches, cells)])

    # ladder row, then the amplifier resistors and Cc
    row_ladder = place_row("row_ladder", [draw_resistors("ladder", units, cells)])
    row_passive = place_row("row_passive", [draw_resistors("amplifier_resistors", resistors, cells),
                                            draw_capacitor("cc", "CC", SENSE, CC_SIDE, cells),
                                            draw_capacitor("ccopy", "NCAS", "COPY", CCOPY_SIDE, cells)],
                            gap=6.5)

    top = Block("regulator_core")
    print("regulator_core: routing")
    assemble(top, [row_pmos, row_nmos, row_ladder, row_passive],
             {(0, "VOUT"): BUS, (1, "VRECT"): BUS}, PORTS, {SENSE: "VOUT"})

    library = gdstk.Library("regulator_core", unit=1e-6, precision=1e-9)
    library.add(top.cell, *top.cell.dependencies(True))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"regulator_core: wrote {os.path.relpath(OUTPUT, ROOT)}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
