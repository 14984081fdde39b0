"""Draws amp_core from the kit's PCells into build/amp_core.gds and generates doc/amp_core_layout.png."""

import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
SCHEMATIC = ROOT / "cells" / "amp_core.spice"
GDS = ROOT / "build" / "amp_core.gds"
PICTURE = ROOT / "doc" / "amp_core_layout.png"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

# Spacings in um
DEVICE_GAP = 1.0
GROUP_GAP = 2.0
TRACK_PITCH = 0.6
LINE = 0.3
STRAP = 0.2

# Units of the matched devices; a unit keeps the schematic's finger
UNITS = {"xm1": 2, "xm2": 2, "xm3": 16, "xm4": 16, "xm5": 4, "xm6": 4, "xm7": 2, "xm8": 2}

# Device rows, left to right, in groups; the units of a shared row abut on common strips
PAIR = ["xm1r", "dummy xm1", "xm1", "xm2", "xm2", "xm1", "dummy xm1"]
MIRROR = ["dummy xm3"] + ["xm3", "xm4"] * 8 + ["xm4", "xm3"] * 8 + ["dummy xm3"]
PMOS_CASCODES = ["xm5", "xm6", "xm5", "xm6", "xm6", "xm5", "xm6", "xm5"]
NMOS_CASCODES = ["xm7", "xm8", "xm8", "xm7"]


@dataclass
class Row:
    name: str
    channel: int  # +1: its routing channel lies above it, -1: below
    groups: list
    tracks: list  # the channel's nets, outward from the row
    shared: bool = False


# xcx spans from the x track of n1 to the vss track of n2 with 0.2 um to spare, so n1 takes
# new tracks only inside x and n2 only inside vss. The devices on V1 in p1 sit together after
# xm9, so that its v1 track stops there instead of running to the row's end.
ROWS = {
    "n1": Row("n1", +1, [PAIR, ["xm0r"], ["xm7r", "xvh"]],
              ["t", "b", "f", "inp", "fb", "vss", "nh", "pdb", "x", "tr", "vcn", "nr"]),
    "n2": Row("n2", -1, [["xmb1", "xmb2"], NMOS_CASCODES, ["xm0"], ["xm10", "xm11"], ["xm12", "xh2"], ["xmon"],
                         ["xnc", "xen1", "xen2"]],
              ["b", "assist", "ready", "za", "zb", "z", "vss", "f", "t", "vtail", "vbleed", "vcn", "d",
               "v1", "n9", "v2", "out", "hold2"]),
    "p1": Row("p1", +1, [PMOS_CASCODES, ["xmop"], ["xm9"], ["xmh", "xcl", "xpv"], ["xs13", "xm13", "xm14"],
                         ["xmrp"], ["xmrf", "xmrs"], ["xmsd"], ["xzp"]],
              ["vdd", "c", "e", "d", "v1", "vcp", "out", "n9", "v2", "vbp", "vb2", "x", "vcn", "nr",
               "nk", "range_slow", "ready", "s13", "assist", "z", "vss"]),
    "p2": Row("p2", -1, [MIRROR], ["vdd", "c", "e", "d"], shared=True),
}

# Compensation array, rows from the bottom: A is a CC1 unit, B a CC2 unit, D a dummy
CAP_ARRAY = ["ABDBA", "BABAB", "ABDBA"]
CAP_UNITS = {"A": "xcc1", "B": "xcc2"}
PLATE_TRACK = {"A": "e", "B": "f", "D": "out"}
CAP_SPACE = 0.6
CAP_ROW_GAP = 2.4
CAP_TRACKS = ["e", "f", "out", "nr", "tr", "v1", "vdd", "nd", "nk"]

# Left of the array, on the same channel, so that the v1 and vdd tracks stay short: the
# low-power damping and the supply cancellation. Drawn right of the array, their v1 track
# crossed the core and put 78 fF of wiring on V1 (62 fF here, before the wake assist). A
# capacitor's two tracks lie two pitches apart, so that the vias onto its plates keep their space.
SIDE_CAPACITORS = ["xcd", "xcs"]

# xrr and xrd in four stripes
RESISTOR_BENDS = 3

# Vertical M4 trunks that join a net's tracks in several channels
TRUNKS = ["e", "f", "out", "nr", "tr", "vss", "x", "vdd", "t", "b", "vcn", "d", "v1", "n9", "v2", "c", "nk",
          "z", "ready", "assist"]
TRUNK_PITCH = 0.8


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def snap(value):
    return round(value / 0.005) * 0.005


@dataclass
class Device:
    name: str
    model: str
    nets: list
    sizes: dict


def unit_size(device):
    """Finger width and fingers of one unit of a schematic device."""
    count = UNITS.get(device.name, 1)
    fingers = int(device.sizes.get("ng", "1"))
    if fingers % count and fingers > count:
        sys.exit(f"amp_core: {device.name} has {fingers} fingers, which do not split into {count} units")
    unit_fingers = max(1, fingers // count)
    return microns(device.sizes["w"]) / count / unit_fingers, unit_fingers


def read_schematic():
    ports, devices = [], {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "amp_core"]:
            ports = words[2:]
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        devices[words[0].lower()] = Device(words[0].lower(), nets[-1], nets[:-1], sizes)
    return ports, devices


def load_kit():
    if db.Library.library_by_name("SG13_dev") is None:
        sys.stdin = sys.stdin or open(os.devnull)  # the loader reads sys.stdin.encoding
        tempfile.tempdir = tempfile.mkdtemp()  # the loader writes scratch files there
        sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("amp_core: the kit's PCell library SG13_dev did not load")
    return library


@dataclass
class Part:
    device: str
    nets: tuple  # drain, gate, source
    cell: db.Cell
    width: float  # of a finger
    length: float
    x: float = 0.0
    y: float = 0.0


class Drawing:
    def __init__(self, library, devices):
        self.library = library
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("amp_core")
        self.cells = {}
        self.units_drawn = {}
        self.tracks = {}  # (channel, net): [y, xmin, xmax]
        self.channels = {}  # channel: {net: y}
        self.labels = {}

    # Shapes

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        declaration = self.library.layout().pcell_declaration(name)
        if declaration is None:
            sys.exit(f"amp_core: the kit has no PCell {name}")
        if unknown := set(params) - {parameter.name for parameter in declaration.get_parameters()}:
            sys.exit(f"amp_core: PCell {name} has no parameter {', '.join(sorted(unknown))}")
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"amp_core: PCell {name} {params} was not created")
        if cell.bbox().empty():
            sys.exit(f"amp_core: PCell {name} {params} drew nothing")
        self.cells[key] = cell
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def via(self, bottom, top, x, y, landing=None):
        """A one-cut via stack; landing widens the pad on that layer, which would fall short of the minimum area."""
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
        if landing == METAL1:
            self.box(METAL1, x - 0.23, y - 0.105, x + 0.23, y + 0.105)
        elif landing:
            self.box(landing, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))

    # Routing plan

    def track(self, channel, net, y, x):
        entry = self.tracks.setdefault((channel, net), [y, x, x])
        entry[1], entry[2] = min(entry[1], x), max(entry[2], x)

    def strap(self, channel, net, x, y, tracks):
        if net not in tracks:
            sys.exit(f"amp_core: channel {channel} has no track for net {net}")
        target = tracks[net]
        self.box(METAL2, x - STRAP / 2, y, x + STRAP / 2, target)
        self.via("Metal2", "Metal3", x, target)
        self.track(channel, net, target, x)

    # Devices

    def unit(self, token):
        """The PCell of a schematic device's next unit, or of a dummy finger ('dummy xm1')."""
        dummy = token.startswith("dummy ")
        name = token.split()[-1]
        device = self.devices[name]
        width, unit_fingers = unit_size(device)
        length = microns(device.sizes["l"])
        if dummy:
            unit_fingers = 1
            supply = "vss" if device.model.endswith("nmos") else "vdd"
            nets = (supply, supply, supply)
        else:
            self.units_drawn[name] = self.units_drawn.get(name, 0) + 1
            nets = (device.nets[0], device.nets[1], device.nets[2])
        kind = "nmos" if device.model.endswith("nmos") else "pmos"
        cell = self.pcell(kind, w=f"{snap(width * unit_fingers):.3f}u", l=f"{length:.3f}u", ng=str(unit_fingers))
        contacts = self.region(cell, CONT).count()
        if contacts < unit_fingers + 1:
            sys.exit(f"amp_core: the {kind} PCell of {name} ({width:.3f}u fingers) has too few contacts")
        return Part(token, nets, cell, width, length)

    def strips(self, part):
        shapes = self.region(part.cell, METAL1).each()
        return sorted({round(part.x + shape.bbox().center().x * self.layout.dbu, 3) for shape in shapes})

    def fingers(self, part):
        boxes = sorted(shape.bbox() for shape in self.region(part.cell, GATPOLY).merged().each())
        return [(part.x + box.left * self.layout.dbu, part.x + box.right * self.layout.dbu) for box in boxes]

    def activ(self, part):
        box = self.region(part.cell, ACTIV).bbox()
        return part.x + box.left * self.layout.dbu, part.x + box.right * self.layout.dbu

    def row(self, row, anchor, x0):
        """Draws a row whose fingers end at anchor on its channel's side; returns the row's right end."""
        side = row.channel
        tracks = {net: anchor + side * (1.0 + index * TRACK_PITCH) for index, net in enumerate(row.tracks)}
        self.channels[row.name] = tracks
        x = x0
        for group in row.groups:
            parts = [self.unit(token) for token in group]
            for index, part in enumerate(parts):
                part.x = x
                # Align the gate's end with the gate bar, not the Activ's edge: xzp's finger is
                # narrower than its contact pads, which reach past it toward the bar.
                gate = self.region(part.cell, GATPOLY).bbox().transformed(db.CplxTrans(self.layout.dbu))
                part.y = anchor + 0.18 - gate.top if side > 0 else anchor - 0.18 - gate.bottom
                self.place(part.cell, part.x, part.y)
                left, right = self.activ(part)
                if row.shared and index + 1 < len(parts):
                    if parts[index + 1].width != part.width:
                        sys.exit(f"amp_core: {group[index]} and {group[index + 1]} share a strip but differ in width")
                    x = right - 0.3
                else:
                    x = right + DEVICE_GAP
            x += GROUP_GAP - DEVICE_GAP
            self.terminals(row, parts, anchor, tracks)
        return x - GROUP_GAP

    def terminals(self, row, parts, anchor, tracks):
        side = row.channel
        seen, short = {}, set()
        for part in parts:
            height = self.region(part.cell, METAL1).bbox().height() * self.layout.dbu
            for index, x in enumerate(self.strips(part)):
                net = part.nets[2] if index % 2 == 0 else part.nets[0]
                if seen.setdefault(round(x, 3), net) != net:
                    sys.exit(f"amp_core: a shared strip at x={x:.3f} joins {seen[round(x, 3)]} and {net}")
                if height < 0.5:
                    short.add(round(x, 3))
        for x, net in seen.items():
            y = anchor - side * 0.105
            # Widen the via's Metal1 on a strip over a contact pad (xzp), which alone falls under Metal1's minimum area
            self.via("Metal1", "Metal2", x, y, landing=METAL1 if x in short else None)
            self.strap(row.name, net, x, y, tracks)

        # Gate bars over runs of one gate net
        runs = []
        for part in parts:
            if runs and row.shared and runs[-1][-1].nets[1] == part.nets[1]:
                runs[-1].append(part)
            else:
                runs.append([part])
        bar = (anchor + side * 0.18, anchor + side * 0.48)
        y = anchor + side * 0.33
        for index, run in enumerate(runs):
            fingers = [finger for part in run for finger in self.fingers(part)]
            left, right = self.activ(run[0])[0], self.activ(run[-1])[1]
            # A run inside a shared row has no free end, so its contacts sit over its fingers
            if row.shared and len(runs) > 1 and 0 < index < len(runs) - 1:
                if run[0].length < 0.7:
                    sys.exit(f"amp_core: {run[0].device} is too short for contacts between its strips")
                contacts = [(a + b) / 2 for a, b in fingers]
                self.box(METAL1, contacts[0], y - 0.08, contacts[-1], y + 0.08)
                strap = contacts[len(contacts) // 2]
                span = (fingers[0][0], fingers[-1][1])
            elif row.shared and len(runs) > 1 and index == 0:
                strap = left - 0.35
                contacts = [strap]
                span = (strap - 0.15, fingers[-1][1])
            else:
                strap = right + 0.35
                contacts = [strap]
                span = (fingers[0][0], strap + 0.15)
            self.box(GATPOLY, span[0], bar[0], span[1], bar[1])
            for x in contacts:
                self.via("GatPoly", "Metal1", x, y)
            self.via("Metal1", "Metal2", strap, y, landing=METAL1)
            self.strap(row.name, run[0].nets[1], strap, y, tracks)

    # Taps

    def tap(self, kind, net, x1, x2, y, height):
        """A substrate or well tie strip from x1 to x2 above y, with its own M3 rail."""
        self.place(self.pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{height:.3f}u"), x1, y)
        middle = snap(y + height / 2)
        count = max(2, int((x2 - x1) / 4))
        for step in range(count):
            self.via("Metal1", "Metal3", snap(x1 + 1.0 + step * (x2 - x1 - 2.0) / (count - 1)), middle, landing=METAL2)
        self.track(f"{kind}@{y:.2f}", net, middle, x1 + 0.5)
        self.track(f"{kind}@{y:.2f}", net, middle, x2 - 0.5)

    # Capacitors and resistor

    def capacitors(self, x0, y0):
        """The CC array from x0, y0, each unit with an M5 tab onto its track in the channel below its row."""
        size = microns(self.devices["xcc1a"].sizes["w"])
        plate = size + 2 * 0.6
        pitch_x, pitch_y = plate + CAP_SPACE, plate + CAP_ROW_GAP
        unit = self.pcell("cmim", w=f"{size:.3f}u", l=f"{size:.3f}u")
        for letter, prefix in CAP_UNITS.items():
            drawn = sum(line.count(letter) for line in CAP_ARRAY)
            wanted = [device for name, device in self.devices.items() if name.startswith(prefix)]
            if drawn != len(wanted) or any(microns(device.sizes["w"]) != size for device in wanted):
                sys.exit(f"amp_core: the array draws {drawn} units of {size}u for {prefix}, the schematic has another")
        for r, line in enumerate(CAP_ARRAY):
            bottom = y0 + r * pitch_y - 0.6
            channel = "caps" if r == 0 else f"caps{r}"
            tracks = self.channels.setdefault(channel, {"e": bottom - 0.7, "f": bottom - 0.7 - TRACK_PITCH})
            for c, letter in enumerate(line):
                x = x0 + c * pitch_x
                self.place(unit, x, y0 + r * pitch_y)
                tab = x + size / 2
                if letter == "D":
                    # A dummy's plates are both joined to out, so that LVS drops it
                    self.via("Metal5", "TopMetal1", tab, bottom - 0.9)
                    end = tracks["out"] if "out" in tracks else bottom - 0.9
                else:
                    end = tracks[PLATE_TRACK[letter]]
                self.box(METAL5, tab - 0.31, bottom + 0.01, tab + 0.31, end - 0.31)
                if letter != "D" or "out" in tracks:
                    self.via("Metal3", "Metal5", tab, end, landing=METAL4)
                    self.track(channel, PLATE_TRACK[letter], end, tab)
        right = x0 + (len(CAP_ARRAY[0]) - 1) * pitch_x + size
        top = y0 + (len(CAP_ARRAY) - 1) * pitch_y + size
        out_bottom = y0 - 0.6 - 0.9 - 0.82
        self.box(TOPMETAL1, x0 + 0.32, out_bottom, right - 0.32, top - 0.32)
        return right

    def filter_capacitor(self, name, x0, top_channel, bottom_channel):
        """A capacitor right of x0, over the end of the channels that hold its nets, joined to them from its left side."""
        device = self.devices[name]
        size = microns(device.sizes["w"])
        top_net, bottom_net = device.nets
        top_y, bottom_y = self.channels[top_channel][top_net], self.channels[bottom_channel][bottom_net]
        left = x0 + 1.5 + 0.6
        cell = self.pcell("cmim", w=f"{size:.3f}u", l=f"{size:.3f}u")
        y0 = snap(min(top_y, bottom_y) - 1.0)
        if top_y < bottom_y:
            # the top plate's strap ends flush with the plate, since a step there is a TopMetal1 sliver
            plate = self.region(cell, TOPMETAL1).bbox()
            y0 = snap(top_y - 0.82 - plate.bottom * self.layout.dbu)
        if max(top_y, bottom_y) > y0 + size + 0.2:
            sys.exit(f"amp_core: the tracks of {name} lie farther apart than its plate")
        self.place(cell, left, y0)

        # top plate through TopMetal1
        self.box(TOPMETAL1, x0 - 0.82, top_y - 0.82, left + 1.0, top_y + 0.82)
        self.via("Metal5", "TopMetal1", x0, top_y)
        self.via("Metal3", "Metal5", x0, top_y, landing=METAL4)
        self.track(top_channel, top_net, top_y, x0)

        # bottom plate through a Metal5 tab
        self.box(METAL5, x0 - 0.31, bottom_y - 0.31, left - 0.59, bottom_y + 0.31)
        self.via("Metal3", "Metal5", x0, bottom_y, landing=METAL4)
        self.track(bottom_channel, bottom_net, bottom_y, x0)
        return left + size + 0.6

    def resistor(self, name, x0, y0):
        device = self.devices[name]
        width, length = microns(device.sizes["w"]), microns(device.sizes["l"])
        bends, space = int(device.sizes.get("b", "0")), microns(device.sizes.get("ps", "0.18u"))
        # LVS compares centre lines, so the stripes keep the schematic's
        centre = (bends + 1) * length + bends * (2 * width + space)
        stripe = snap((centre - RESISTOR_BENDS * (2 * width + 0.18)) / (RESISTOR_BENDS + 1))
        cell = self.pcell("rppd", w=f"{width:.3f}u", l=f"{stripe:.3f}u", b=str(RESISTOR_BENDS))
        self.place(cell, x0, y0)
        pins = sorted(self.region(cell, METAL1).merged().each(), key=lambda box: box.bbox().left)
        if len(pins) != 2:
            sys.exit(f"amp_core: the rppd PCell of {name} drew {len(pins)} terminals")
        for pin, net in zip(pins, device.nets[:2]):
            centre_point = pin.bbox().center()
            x, y = snap(x0 + centre_point.x * self.layout.dbu), snap(y0 + centre_point.y * self.layout.dbu)
            self.via("Metal1", "Metal2", x, y)
            self.strap("caps", net, x, y, self.channels["caps"])
        return cell.dbbox().width()

    # Trunks, tracks and labels

    def trunks(self, x0):
        places = {}
        for (channel, net), (y, _, _) in self.tracks.items():
            places.setdefault(net, []).append((channel, y))
        for net, found in places.items():
            if len(found) > 1 and net not in TRUNKS:
                sys.exit(f"amp_core: net {net} has tracks in {len(found)} channels and no trunk")
        for index, net in enumerate(TRUNKS):
            if len(places.get(net, [])) < 2:
                sys.exit(f"amp_core: the trunk of {net} joins no two channels")
            x = x0 + index * TRUNK_PITCH
            heights = [y for _, y in places[net]]
            self.box(METAL4, x - LINE / 2, min(heights) - 0.1, x + LINE / 2, max(heights) + 0.1)
            for channel, y in places[net]:
                self.via("Metal3", "Metal4", x, y)
                self.track(channel, net, y, x)
        for (channel, net), (y, x1, x2) in self.tracks.items():
            self.box(METAL3, x1 - 0.25, y - LINE / 2, x2 + 0.25, y + LINE / 2)
            self.labels.setdefault(net, (x1, y))

    def label(self, ports):
        index = self.layout.layer(*METAL3_LABEL)
        for port in ports:
            if port not in self.labels:
                sys.exit(f"amp_core: port {port} has no track to label")
            x, y = self.labels[port]
            self.top.shapes(index).insert(db.DText(port, db.DTrans(db.DVector(x, y))))


def tallest(devices, row):
    return max(unit_size(devices[token.split()[-1]])[0] for group in row.groups for token in group)


def channel_depth(row):
    return 1.0 + (len(row.tracks) - 1) * TRACK_PITCH


def main():
    ports, devices = read_schematic()
    drawing = Drawing(load_kit(), devices)
    x0 = 0.6
    tap_space, poly = 0.6, 0.18

    # NMOS rows about their channels
    ptap_height = 0.78
    n1 = ptap_height + tap_space + poly + tallest(devices, ROWS["n1"])
    n2 = n1 + channel_depth(ROWS["n1"]) + TRACK_PITCH + channel_depth(ROWS["n2"])
    ends = [drawing.row(ROWS["n1"], snap(n1), x0), drawing.row(ROWS["n2"], snap(n2), x0)]
    ends.append(drawing.filter_capacitor("xcx", snap(max(ends) + 1.0), "n1", "n2"))
    ends.append(drawing.filter_capacitor("xcn", snap(ends[-1] + 2.5), "n1", "n2"))
    ends.append(drawing.filter_capacitor("xcm", snap(ends[-1] + 2.5), "n2", "n2"))
    ptap_top = snap(n2 + tallest(devices, ROWS["n2"]) + poly + tap_space)

    # PMOS rows in one well
    ntap_height = 1.0
    ntap_bottom = snap(ptap_top + ptap_height + 1.2)
    p1 = ntap_bottom + ntap_height + tap_space + poly + tallest(devices, ROWS["p1"])
    p2 = p1 + channel_depth(ROWS["p1"]) + TRACK_PITCH + channel_depth(ROWS["p2"])
    ends += [drawing.row(ROWS["p1"], snap(p1), x0), drawing.row(ROWS["p2"], snap(p2), x0)]
    ntap_top = snap(p2 + tallest(devices, ROWS["p2"]) + poly + tap_space)
    width = max(ends)

    # Ties
    drawing.tap("ptap1", "vss", x0, width, 0.0, ptap_height)
    drawing.tap("ptap1", "vss", x0, width, ptap_top, ptap_height)
    drawing.tap("ntap1", "vdd", x0, width, ntap_bottom, ntap_height)
    drawing.tap("ntap1", "vdd", x0, width, ntap_top, ntap_height)
    drawing.box(NWELL, x0 - 0.6, ntap_bottom - 0.6, width + 0.6, ntap_top + ntap_height + 0.6)

    # Capacitors and resistor above the wells
    plate_bottom = snap(ntap_top + ntap_height + 1.2 + 0.7 + (len(CAP_TRACKS) - 1) * TRACK_PITCH)
    drawing.channels["caps"] = {net: plate_bottom - 0.7 - index * TRACK_PITCH for index, net in enumerate(CAP_TRACKS)}
    caps_bottom = plate_bottom + 0.6
    resistor = drawing.resistor("xrr", x0 + 0.2, caps_bottom)
    # the side capacitors' vias start past the trunks that reach the caps channel, whose Metal4 they would touch
    reach = max(TRUNKS.index(net) for net in CAP_TRACKS if net in TRUNKS)
    right = max(x0 + resistor + 1.5, x0 + 0.4 + reach * TRUNK_PITCH + 1.0)
    for name in SIDE_CAPACITORS:
        right = drawing.filter_capacitor(name, snap(right), "caps", "caps") + 2.5
    right += drawing.resistor("xrd", snap(right), caps_bottom) + 1.0
    drawing.capacitors(snap(right), caps_bottom)

    drawing.trunks(x0 + 0.4)
    drawing.label(ports)
    for name, device in devices.items():
        if device.model.startswith("sg13_") and drawing.units_drawn.get(name, 0) != UNITS.get(name, 1):
            sys.exit(f"amp_core: {name} is drawn as {drawing.units_drawn.get(name, 0)} units, not {UNITS.get(name, 1)}")

    GDS.parent.mkdir(exist_ok=True)
    drawing.layout.write(str(GDS))
    render(drawing)
    box = drawing.top.dbbox()
    print(f"amp_core: {GDS.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


def render(drawing):
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = drawing.top.dbbox()
    height = 900
    view.save_image(str(PICTURE), round(height * box.width() / box.height()), height)


if __name__ == "__main__":
    main()
