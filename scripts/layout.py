#!/usr/bin/env python3
"""Draw the Vernier core (both DCOs, the arbiters and their input stages) as GDS.

Devices come from Magic's sky130 generators; W, L and device lists are read
from the schematics in circuits/ at every run.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

NWELL = (64, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
DIFF = (65, 20)
TEXT = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
STUB2 = 0.28         # met2 stub width
PITCH2 = 0.44        # met2 stub pitch, set by the 0.15 um device's contacts
STUB4 = 0.34         # met4 stub width
PITCH4 = 0.9         # met4 stub pitch inside a device
TRACK = 0.34         # met3 track width
TRACK_PITCH = 0.7
MET4_PITCH = 0.8     # met4 verticals across a channel
DEVICE_GAP = 0.4     # keeps implant and tap spacing between guard rings
MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# schematic reader

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0

    @property
    def kind(self):
        return self.model.replace("sky130_fd_pr__", "")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    instances: list


def read_subckt(name, path=None):
    path = Path(path) if path else ROOT / "circuits" / f"{name}.spice"
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # a subcircuit of the same file is drawn flat in its instance's place, its
    # inner nets and devices suffixed with the instance's name less its x
    local = {line.split()[1] for line in lines if line.split()[0].lower() == ".subckt"}

    ports = None
    devices, instances = [], []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if key.startswith(".ends"):
            break
        if not key.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = plain[-1]
        if model in local and model != name:
            inner = read_subckt(model, path)
            if inner.instances:
                raise ValueError(f"{path}: {model} is drawn flat and must hold devices only")
            suffix = words[0][1:]
            nets = dict(zip(inner.ports, plain[:-1]))
            for device in inner.devices:
                renamed = [nets.get(net, net + suffix) for net in device.nets]
                devices.append(Device(device.name + suffix, device.model, renamed, device.w, device.l))
        elif model.startswith("sky130_fd_pr__"):
            try:
                w, l = float(params["w"]), float(params["l"])
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: {words[0]} needs numeric w and l") from error
            if "m" in params or "nf" in params:
                raise ValueError(f"{path}: {words[0]}: m and nf are not drawn")
            devices.append(Device(words[0], model, plain[:-1], w, l))
        else:
            instances.append((words[0], model, plain[:-1]))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return Subckt(name, ports, devices, instances)


# device generation

def fingers(device):
    """Two fingers for wide devices, so that source outside and drain inside
    make the device its own mirror image."""
    if device.kind in MOS_MODELS and device.w >= 1.5:
        return 2
    return 1


def device_cell_name(device):
    text = f"{device.kind}_w{device.w:g}_l{device.l:g}_nf{fingers(device)}"
    return text.replace(".", "p")


def generate(devices, workdir):
    """Run Magic once for every distinct device and read the GDS back."""
    wanted = {}
    for device in devices:
        wanted.setdefault(device_cell_name(device), device)
    script = []
    for name, device in sorted(wanted.items()):
        nf = fingers(device)
        width = snap(device.w / nf)
        script += [
            f"load {name}",
            f"set p [sky130::{device.model}_defaults]",
            f"dict set p w {width}",
            f"dict set p l {device.l}",
        ]
        if device.kind in MOS_MODELS:
            script.append(f"dict set p nf {nf}")
        script += [f"sky130::{device.model}_draw $p", f"gds write {name}.gds"]
    script.append("quit -noprompt")
    (workdir / "devices.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
        cwd=workdir, capture_output=True, text=True, timeout=300)
    cells = {}
    for name in wanted:
        path = workdir / f"{name}.gds"
        if not path.exists():
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            raise RuntimeError(f"Magic drew no {name}")
        library = gdstk.read_gds(str(path))
        found = [cell for cell in library.cells if cell.name == name]
        if len(found) != 1 or len(library.cells) != 1:
            raise RuntimeError(f"{path}: expected the single cell {name}")
        cells[name] = found[0]
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


@dataclass
class MosShape:
    stripes: list      # x of each source/drain met1 stripe, left to right
    stripe_half: float
    pads: list         # (x0, y0, x1, y1) of each gate contact pad
    ring_left: float   # x of the guard ring's left and right li sides
    ring_right: float
    ring_width: float
    box: tuple


def mos_shape(cell):
    diff = boxes(cell, DIFF)
    dy0 = min(b[1] for b in diff)
    dy1 = max(b[3] for b in diff)
    stripes, pads = [], []
    for box in boxes(cell, MET1):
        centre = (box[1] + box[3]) / 2
        if dy0 <= centre <= dy1:
            stripes.append(box)
        else:
            pads.append(box)
    stripes.sort()
    sides = [b for b in boxes(cell, LI) if b[3] - b[1] > 2 * (b[2] - b[0])]
    left = min(sides, key=lambda b: b[0])
    right = max(sides, key=lambda b: b[2])
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return MosShape(
        stripes=[snap((b[0] + b[2]) / 2) for b in stripes],
        stripe_half=min(b[3] for b in stripes),
        pads=pads,
        ring_left=snap((left[0] + left[2]) / 2),
        ring_right=snap((right[0] + right[2]) / 2),
        ring_width=left[2] - left[0],
        box=(bx0, by0, bx1, by1))


# one drawn cell

@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: str        # "met2" (stub to the channel) or "met4"


@dataclass
class Placed:
    device: Device
    row: str          # "p", "n" or "m4"
    x: float = 0.0
    mirror: bool = False


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    y: float = 0.0


@dataclass
class Drawn:
    cell: gdstk.Cell
    ports: dict = field(default_factory=dict)     # net -> (x, top y) of its met4 port stub
    width: float = 0.0
    top: float = 0.0
    bottom: float = 0.0


class CellBuilder:
    def __init__(self, name, subckt, shapes, device_cells, mirror_nets=None, quiet=()):
        self.name = name
        self.subckt = subckt
        self.shapes = shapes
        self.device_cells = device_cells
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.mirror_nets = mirror_nets or {}
        self.quiet = set(quiet)

    # devices

    def device_size(self, device):
        cell = self.device_cells[device_cell_name(device)]
        (x0, y0), (x1, y1) = cell.bounding_box()
        return x1 - x0, y1 - y0

    def place_device(self, placed, y_centre, side):
        """Draw one device with its contact patches; side +1 has the channel above."""
        device = placed.device
        cell = self.device_cells[device_cell_name(device)]
        sign = -1 if placed.mirror else 1
        x0, y0 = placed.x, y_centre
        if placed.mirror:
            self.cell.add(gdstk.Reference(cell, (x0, y0), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (x0, y0)))

        if device.kind.startswith("cap_mim"):
            self.place_cap(placed, cell, x0, y0)
            return

        shape = self.shapes[device_cell_name(device)]
        drain, gate, source, body = device.nets
        layer = "met4" if placed.row == "m4" else "met2"
        pitch = PITCH4 if layer == "met4" else PITCH2

        def at(x):
            return snap(x0 + sign * x)

        # source and drain stripes, source outermost
        nets = [source if k % 2 == 0 else drain for k in range(len(shape.stripes))]
        for x, net in zip(shape.stripes, nets):
            rect(self.cell, MET1, at(x) - 0.13, y0 - 0.175, at(x) + 0.13, y0 + 0.175)
            self.contact(at(x), y0, net, layer)

        # body, strapped to an outer stripe of the same net
        if body == nets[0]:
            ring = at(shape.ring_left)
            stripe = at(shape.stripes[0])
            rect(self.cell, MET1, ring - sign * 0.145, y0 - 0.13, stripe, y0 + 0.13)
            square(self.cell, MCON, ring, y0, 0.17)
        else:
            ring = at(shape.ring_right)
            square(self.cell, MCON, ring, y0, 0.17)
            rect(self.cell, MET1, ring - 0.16, y0 - 0.16, ring + 0.16, y0 + 0.16)
            self.contact(ring, y0, body, layer)

        # gate, from the pads facing the channel (every pad when fingers alternate)
        span = shape.stripes[-1] - shape.stripes[0]
        pads = shape.pads
        if len(shape.stripes) == 2:
            pads = [max(pads, key=lambda b: side * (b[1] + b[3]))]
            # the far pad alone is under the met1 minimum area
            for pad in shape.pads:
                if pad not in pads:
                    middle, py = (pad[0] + pad[2]) / 2, y0 + (pad[1] + pad[3]) / 2
                    rect(self.cell, MET1, at(middle - 0.18), py - 0.13, at(middle + 0.18), py + 0.13)
        if len(shape.stripes) == 2 and span >= 2 * pitch:
            gx = 0.0
        else:
            gx = shape.stripes[0] - pitch
        for pad in pads:
            py = y0 + (pad[1] + pad[3]) / 2
            reach = min(gx - 0.16, pad[0])
            far = max(gx + 0.16, pad[2])
            rect(self.cell, MET1, at(reach), py - 0.13, at(far), py + 0.13)
            self.contact(at(gx), snap(py), gate, layer)

    def contact(self, x, y, net, layer):
        square(self.cell, VIA1, x, y, 0.15)
        if layer == "met4":
            rect(self.cell, MET2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)
            square(self.cell, VIA2, x, y, 0.2)
            square(self.cell, MET3, x, y, 0.5)
            square(self.cell, VIA3, x, y, 0.2)
        self.pins.append(Pin(net, x, y, layer))

    def place_cap(self, placed, cell, x0, y0):
        top, bottom = placed.device.nets
        sign = -1 if placed.mirror else 1
        capm = boxes(cell, CAPM)[0]
        for box in boxes(cell, MET4):
            over = box[0] < capm[2] and box[2] > capm[0]
            x = snap(x0 + sign * (box[0] + box[2]) / 2)
            self.pins.append(Pin(top if over else bottom, x, snap(y0 + box[3] - 0.2), "met4"))

    # rows and channel

    def build(self, placement):
        """placement: list of Placed with x set; returns Drawn."""
        rows = {"p": [], "n": [], "m4": []}
        for placed in placement:
            rows[placed.row].append(placed)

        height = {row: max((self.device_size(p.device)[1] for p in rows[row]), default=0.0)
                  for row in rows}

        # nmos row tops at y = 0, the channel above, the met4 row below
        n_top = 0.0
        for placed in rows["n"]:
            self.place_device(placed, snap(n_top - self.device_size(placed.device)[1] / 2), +1)
        m4_top = snap(n_top - height["n"] - 1.0)
        for placed in rows["m4"]:
            self.place_device(placed, snap(m4_top - self.device_size(placed.device)[1] / 2), +1)

        # nets by the sub-channel that their pins reach; the pmos pins are
        # found on a trial copy of the row, as x does not depend on the channel
        lower = {}
        for pin in self.pins:
            lower.setdefault(pin.net, []).append(pin)
        probe = CellBuilder(self.name + "_probe", self.subckt, self.shapes, self.device_cells)
        for placed in rows["p"]:
            probe.place_device(placed, 0.0, -1)
        upper = {}
        for pin in probe.pins:
            upper.setdefault(pin.net, []).append(pin)

        # met4 verticals: the met4 row's stubs are fixed
        met4_x = [pin.x for pin in self.pins if pin.layer == "met4"]
        jumpers, port_x = {}, {}
        both = [net for net in lower if net in upper]
        for net in sorted(both):
            lo = (min(p.x for p in lower[net]), max(p.x for p in lower[net]))
            hi = (min(p.x for p in upper[net]), max(p.x for p in upper[net]))
            a, b = max(lo[0], hi[0]), min(lo[1], hi[1])
            want = (a + b) / 2 if a <= b else (lo[0] + lo[1] + hi[0] + hi[1]) / 4
            jumpers[net] = free_x(met4_x, want)
            met4_x.append(jumpers[net])
        for net in self.subckt.ports:
            pins = upper.get(net) or lower.get(net)
            if not pins:
                raise ValueError(f"{self.name}: port {net} reaches no device")
            xs = [p.x for p in pins] + ([jumpers[net]] if net in jumpers else [])
            port_x[net] = free_x(met4_x, (min(xs) + max(xs)) / 2)
            met4_x.append(port_x[net])

        def spans(group, extra):
            tracks = []
            for net, pins in group.items():
                xs = [p.x for p in pins] + extra.get(net, [])
                x0, x1 = min(xs), max(xs)
                if x1 - x0 < 0.8:
                    middle = (x0 + x1) / 2
                    x0, x1 = middle - 0.4, middle + 0.4
                tracks.append(Track(net, snap(x0 - 0.3), snap(x1 + 0.3)))
            return tracks

        extra_lower = {net: [jumpers[net]] for net in jumpers}
        extra_upper = {net: [jumpers[net]] for net in jumpers}
        for net, x in port_x.items():
            (extra_upper if net in upper else extra_lower).setdefault(net, []).append(x)
        lower_tracks = pack(spans(lower, extra_lower), self.mirror_nets, self.quiet)
        upper_tracks = pack(spans(upper, extra_upper), self.mirror_nets, self.quiet)
        n_lower = 1 + max((t.y for t in lower_tracks), default=-1)
        n_upper = 1 + max((t.y for t in upper_tracks), default=-1)

        first = snap(n_top + 0.8)
        for track in lower_tracks:
            track.y = snap(first + track.y * TRACK_PITCH)
        upper_first = snap(first + (n_lower + n_upper - 1) * TRACK_PITCH + 0.7)
        for track in upper_tracks:
            track.y = snap(upper_first - track.y * TRACK_PITCH)
        p_bottom = snap(upper_first + 0.8)

        for placed in rows["p"]:
            self.place_device(placed, snap(p_bottom + self.device_size(placed.device)[1] / 2), -1)
        top = snap(p_bottom + height["p"] + 1.0)

        # nwell over the pmos row, which joins the guard rings' wells
        if rows["p"]:
            xs = []
            for placed in rows["p"]:
                w, h = self.device_size(placed.device)
                xs += [placed.x - w / 2, placed.x + w / 2]
            rect(self.cell, NWELL, min(xs), p_bottom, max(xs), p_bottom + height["p"])

        # metal
        track_of = {}
        for track in lower_tracks:
            track_of[("lower", track.net)] = track
        for track in upper_tracks:
            track_of[("upper", track.net)] = track
        for track in lower_tracks + upper_tracks:
            rect(self.cell, MET3, track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)

        for pin in self.pins:
            if pin.y > first:
                self.stub(pin, track_of[("upper", pin.net)].y, down=True)
            else:
                self.stub(pin, track_of[("lower", pin.net)].y, down=False)

        for net, x in jumpers.items():
            self.met4(x, track_of[("lower", net)].y, track_of[("upper", net)].y, vias=True)

        ports = {}
        for net, x in port_x.items():
            track = track_of.get(("upper", net)) or track_of[("lower", net)]
            self.met4(x, track.y, top, vias=True, top_via=False)
            self.cell.add(gdstk.Label(net, (snap(x), snap(top - 0.2)), layer=TEXT[MET4][0],
                                      texttype=TEXT[MET4][1]))
            ports[net] = (x, top)

        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Drawn(self.cell, ports, x1 - x0, top, y0)

    def stub(self, pin, track_y, down):
        if pin.layer == "met2":
            if down:
                rect(self.cell, MET2, pin.x - STUB2 / 2, track_y - 0.185,
                     pin.x + STUB2 / 2, pin.y + 0.16)
            else:
                rect(self.cell, MET2, pin.x - STUB2 / 2, pin.y - 0.16,
                     pin.x + STUB2 / 2, track_y + 0.185)
            square(self.cell, VIA2, pin.x, track_y, 0.2)
        else:
            self.met4(pin.x, pin.y, track_y, vias=False)
            square(self.cell, VIA3, pin.x, track_y, 0.2)

    def met4(self, x, y0, y1, vias, top_via=True):
        low, high = min(y0, y1), max(y0, y1)
        rect(self.cell, MET4, x - STUB4 / 2, low - 0.2, x + STUB4 / 2, high + 0.2)
        if vias:
            square(self.cell, VIA3, x, y0, 0.2)
            if top_via:
                square(self.cell, VIA3, x, y1, 0.2)


def free_x(used, want, pitch=MET4_PITCH):
    """Nearest x to want that keeps pitch from every used met4 vertical."""
    for step in range(0, 2000):
        for x in (want + step * 0.05, want - step * 0.05):
            if all(abs(x - u) >= pitch for u in used):
                return snap(x)
    raise RuntimeError("no free met4 column")


def pack(tracks, mirror_nets, quiet=()):
    """Left-edge packing into rows, switching nets first so that they take the
    rows nearest the devices; a net and its mirror image share a row or take
    neighbouring rows."""
    rows = []   # list of lists of (x0, x1)

    def fits(row, track):
        return all(track.x1 + 0.4 <= a or track.x0 >= b + 0.4 for a, b in row)

    by_net = {track.net: track for track in tracks}
    done = set()
    for track in sorted(tracks, key=lambda t: (t.net in quiet, t.x0, t.net)):
        if track.net in done:
            continue
        partner = by_net.get(mirror_nets.get(track.net))
        group = [track] + ([partner] if partner and partner.net not in done else [])
        index = 0
        while True:
            while len(rows) < index + len(group):
                rows.append([])
            if len(group) == 2 and fits(rows[index], group[0]) and fits(rows[index], group[1]) \
                    and fits([(group[0].x0, group[0].x1)], group[1]):
                targets = [index, index]
            else:
                targets = list(range(index, index + len(group)))
            if all(fits(rows[r], t) for r, t in zip(targets, group)):
                break
            index += 1
        for r, t in zip(targets, group):
            t.y = r
            rows[r].append((t.x0, t.x1))
            done.add(t.net)
    return tracks


# placements

def stage_of(device):
    """Ring stage that a DCO device belongs to; the trim control goes last."""
    drain, gate = device.nets[0], device.nets[1]
    if re.fullmatch(r"[a-z]+\d", drain) and not drain.startswith("cb"):
        return int(drain[-1])
    if re.fullmatch(r"n\d", gate):
        return int(gate[-1])
    return 6


# stage columns of the ring, folded so that every ring node, n5 back to
# stage 1 included, spans at most two columns, and the last stage sits at the
# side that faces the arbiter
STAGE_ORDER = [6, 2, 3, 1, 4, 5]


def in_row(builder, devices, row, start=0.0, gap=DEVICE_GAP, mirror=False):
    placed, x = [], start
    for device in devices:
        width = builder.device_size(device)[0]
        placed.append(Placed(device, row, snap(x + width / 2), mirror))
        x += width + gap
    return placed


def row_of(device):
    if device.kind.startswith("cap_mim"):
        return "m4"
    if device.kind.startswith("pfet"):
        return "p"
    return "m4" if device.l > 2 else "n"


def leaf_placement(builder, subckt):
    placement = []
    for row in ("p", "n", "m4"):
        gap = 1.0 if row == "m4" else DEVICE_GAP
        placement += in_row(builder, [d for d in subckt.devices if row_of(d) == row], row, gap=gap)
    return placement


def dco_placement(builder, subckt):
    stages = sorted({stage_of(d) for d in subckt.devices}, key=STAGE_ORDER.index)
    placement, x = [], 0.0
    for stage in stages:
        members = [d for d in subckt.devices if stage_of(d) == stage]
        width = 0.0
        for row in ("p", "n", "m4"):
            gap = 1.0 if row == "m4" else DEVICE_GAP
            placed = in_row(builder, [d for d in members if row_of(d) == row], row, start=x, gap=gap)
            placement += placed
            if placed:
                last = placed[-1]
                width = max(width, last.x + builder.device_size(last.device)[0] / 2 - x + gap)
        x += width
    return placement


def arbiter_placement(builder, subckt):
    """Mirror pairs xNs_X / xNf_X, the s side mirrored left of x = 0, the
    feedback pair next to the axis."""
    by_name = {device.name: device for device in subckt.devices}
    order = []
    for device in subckt.devices:
        match = re.fullmatch(r"x[pn][sf]_(\w+)", device.name)
        if match and match[1] not in order:
            order.append(match[1])
    if "fb" in order:
        order.remove("fb")
        order.insert(0, "fb")
    placement = []
    for kind in ("p", "n"):
        pairs = []
        for role in order:
            slow = by_name.get(f"x{kind}s_{role}")
            fast = by_name.get(f"x{kind}f_{role}")
            if slow is None and fast is None:
                continue
            if slow is None or fast is None or (slow.w, slow.l, slow.model) != (fast.w, fast.l, fast.model):
                raise ValueError(f"arbiter: {role} is not a matched {kind} pair")
            pairs.append((slow, fast))
        left = in_row(builder, [f for s, f in pairs], kind, start=DEVICE_GAP / 2)
        for (slow, fast), right in zip(pairs, left):
            placement.append(Placed(slow, kind, -right.x, True))
            placement.append(Placed(fast, kind, right.x, False))
    placed = {p.device.name for p in placement}
    rest = [d.name for d in subckt.devices if d.name not in placed]
    if rest:
        raise ValueError(f"arbiter: devices with no mirror pair: {' '.join(rest)}")
    return placement


def arbiter_mirror_nets(subckt):
    by_name = {device.name: device for device in subckt.devices}
    mirror = {}
    for device in subckt.devices:
        match = re.match(r"x([pn])s_(\w+)$", device.name)
        if match:
            partner = by_name[f"x{match[1]}f_{match[2]}"]
            for a, b in zip(device.nets, partner.nets):
                if a != b:
                    mirror[a], mirror[b] = b, a
    return mirror


SHIELDED = [("VSSA", "VBN", "VSSA"), ("VDDA", "VBP", "VDDA")]
CELL_GAP = 2.0
OSCF_SPUR = 2.0      # um of met3 on OSCF in align_fall


def reference_map(origin, mirror):
    ox, oy = origin
    if mirror:
        return lambda x, y: (snap(ox - x), snap(oy + y))
    return lambda x, y: (snap(ox + x), snap(oy + y))


def instances_of(subckt, counts):
    instances = {}
    for name, model, nets in subckt.instances:
        instances.setdefault(model, []).append((name, nets))
    for model, count in counts.items():
        if len(instances.get(model, [])) != count:
            wanted = ", ".join(f"{n} {m}" for m, n in counts.items())
            raise ValueError(f"{subckt.name}: expected {wanted}")
    return instances


def port_mirror(cells, name, nets):
    """Nets on mirrored ports of an arbiter instance."""
    ports = cells[name].ports
    mirror = {}
    for a, b in arbiter_mirror_nets(cells[name]).items():
        if a in ports and b in ports:
            mirror[nets[ports.index(a)]] = nets[ports.index(b)]
    return mirror


def bounds(drawn, name):
    (x0, y0), (x1, y1) = drawn[name].cell.bounding_box()
    return x0, x1


def place_cells(top, placements, cells, drawn):
    """Add each (cell, nets, origin, mirrored) and collect the x of every port
    stub by net; every cell's port stubs end at y = 0."""
    stubs = {}
    for name, nets, origin, mirrored in placements:
        if mirrored:
            top.add(gdstk.Reference(drawn[name].cell, origin, rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(drawn[name].cell, origin))
        place = reference_map(origin, mirrored)
        for port, net in zip(cells[name].ports, nets):
            x, y = place(*drawn[name].ports[port])
            stubs.setdefault(net, []).append(x)
    return stubs


def draw_fall(subckt, cells, drawn):
    """The falling element on the axis, the oscs stage left of it and the oscf
    stage mirrored on the right, with their input ports at mirrored x."""
    instances = instances_of(subckt, {"align_dummy": 1, "align_input": 1, "arbiter": 1})
    dummy_nets = instances["align_dummy"][0][1]
    input_nets = instances["align_input"][0][1]
    arbiter_nets = instances["arbiter"][0][1]
    mirror = port_mirror(cells, "arbiter", arbiter_nets)
    mirror[dummy_nets[0]], mirror[input_nets[0]] = input_nets[0], dummy_nets[0]

    ax0, ax1 = bounds(drawn, "arbiter")
    half = max(-ax0, ax1)
    dx0, dx1 = bounds(drawn, "align_dummy")
    ix0, ix1 = bounds(drawn, "align_input")
    dummy_in = drawn["align_dummy"].ports[cells["align_dummy"].ports[0]][0]
    input_in = drawn["align_input"].ports[cells["align_input"].ports[0]][0]

    # input ports at -x and +x, both cells clear of the arbiter
    dummy_x = snap(-half - CELL_GAP - dx1)
    input_x = snap(input_in - (dummy_x + dummy_in))
    shift = max(0.0, half + CELL_GAP - (input_x - ix1))
    dummy_x, input_x = snap(dummy_x - shift), snap(input_x + shift)

    top = gdstk.Cell(subckt.name)
    stubs = place_cells(top, [
        ("align_dummy", dummy_nets, (dummy_x, -drawn["align_dummy"].top), False),
        ("arbiter", arbiter_nets, (0.0, -drawn["arbiter"].top), False),
        ("align_input", input_nets, (input_x, -drawn["align_input"].top), True),
    ], cells, drawn)

    tracks = pack([Track(net, snap(min(xs) - 0.3), snap(max(xs) + 0.3))
                   for net, xs in stubs.items() if len(xs) > 1], mirror, {"VDDA", "VSSA"})
    first = 0.8
    for track in tracks:
        track.y = snap(first + track.y * TRACK_PITCH)
        rect(top, MET3, track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
    rows = {track.net: track.y for track in tracks}

    # the dummy's input wire couples to its inverted output more than the
    # oscf stage's does, so OSCF gets a spur of met3 above the rows to match
    # the two rings' output loads
    oscf = input_nets[0]
    spur_y = snap(max(rows.values(), default=first - TRACK_PITCH) + TRACK_PITCH)
    if OSCF_SPUR > 0:
        spur_x = stubs[oscf][0]
        rect(top, MET3, spur_x - 0.3, spur_y - TRACK / 2, spur_x + OSCF_SPUR, spur_y + TRACK / 2)
        square(top, VIA3, spur_x, spur_y, 0.2)
    ceiling = snap(spur_y + 1.0)

    for net, positions in stubs.items():
        for x in positions:
            if net in rows:
                rect(top, MET4, x - STUB4 / 2, -0.2, x + STUB4 / 2, rows[net] + 0.2)
                square(top, VIA3, x, rows[net], 0.2)

    # every port leaves upwards: single-stub nets straight from the cell, the
    # others from their row at a free column
    used = [x for positions in stubs.values() for x in positions]
    ports = {}
    for net in subckt.ports:
        if net in rows:
            track = next(t for t in tracks if t.net == net)
            x = free_x(used, (track.x0 + track.x1) / 2)
            used.append(x)
            rect(top, MET4, x - STUB4 / 2, rows[net] - 0.2, x + STUB4 / 2, ceiling)
            square(top, VIA3, x, rows[net], 0.2)
        else:
            x = stubs[net][0]
            rect(top, MET4, x - STUB4 / 2, -0.2, x + STUB4 / 2, ceiling)
        top.add(gdstk.Label(net, (x, snap(ceiling - 0.2)), layer=TEXT[MET4][0], texttype=TEXT[MET4][1]))
        ports[net] = (x, ceiling)

    (x0, y0), (x1, y1) = top.bounding_box()
    return Drawn(top, ports, x1 - x0, ceiling, y0)


def draw_core(subckt, cells, drawn):
    """Place the DCO twice about the arbiter's axis, run the core's nets in a
    channel above them, and set the falling element upside down over the
    channel on the same axis."""
    instances = instances_of(subckt, {"dco": 2, "arbiter": 1, "align_fall": 1})
    (slow_name, slow_nets), (fast_name, fast_nets) = instances["dco"]
    arbiter_nets = instances["arbiter"][0][1]
    fall_nets = instances["align_fall"][0][1]

    mirror = {}
    for a, b in zip(slow_nets, fast_nets):
        if a != b:
            mirror[a], mirror[b] = b, a
    mirror.update(port_mirror(cells, "arbiter", arbiter_nets))

    top = gdstk.Cell("vernier_core")

    ax0, ax1 = bounds(drawn, "arbiter")
    half = max(-ax0, ax1)
    sx0, sx1 = bounds(drawn, "dco")
    slow_origin = (snap(-half - CELL_GAP - sx1), -drawn["dco"].top)
    fast_origin = (-slow_origin[0], slow_origin[1])
    stubs = place_cells(top, [
        ("dco", slow_nets, slow_origin, False),
        ("dco", fast_nets, fast_origin, True),
        ("arbiter", arbiter_nets, (0.0, -drawn["arbiter"].top), False),
    ], cells, drawn)

    # nets with one stub leave straight up through the channel; the rest get
    # rows, the shielded bias rows first
    straight = [net for net, positions in stubs.items() if len(positions) == 1]
    shield_nets = {net for row in SHIELDED for net in row}
    xs = [x for net in shield_nets for x in stubs[net]]
    low, high = snap(min(xs) - 0.5), snap(max(xs) + 0.5)
    tracks = []
    row = 0
    for group in SHIELDED:
        for net in group:
            tracks.append(Track(net, low, high, row))
            row += 1
    others = []
    for net, positions in stubs.items():
        if net in shield_nets or net in straight:
            continue
        others.append(Track(net, snap(min(positions) - 0.3), snap(max(positions) + 0.3)))
    for track in pack(others, mirror):
        track.y += row
        tracks.append(track)

    first = 0.8
    for track in tracks:
        track.y = snap(first + track.y * TRACK_PITCH)
        rect(top, MET3, track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
    ceiling = snap(max(track.y for track in tracks) + 1.0)

    rows = {}
    for track in tracks:
        rows.setdefault(track.net, []).append(track.y)

    # links to the falling element: its ports that are core nets reach the
    # nearest stub of the same net through rows above the ceiling, and that
    # stub is carried up to them
    fall_ports = dict(zip(cells["align_fall"].ports, fall_nets))
    fall_x = {net: drawn["align_fall"].ports[port][0] for port, net in fall_ports.items()}
    links, raised = [], {}
    for net, x in fall_x.items():
        if net not in stubs:
            continue
        near = min(stubs[net], key=lambda s: abs(s - x))
        raised[net] = near
        links.append(Track(net, snap(min(x, near) - 0.3), snap(max(x, near) + 0.3)))
    pack(links, mirror)
    for track in links:
        track.y = snap(ceiling + 0.8 + track.y * TRACK_PITCH)
        rect(top, MET3, track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
    link_y = {track.net: track.y for track in links}
    base = snap(max(link_y.values(), default=ceiling) + 0.8)

    labels = {}
    for net, positions in stubs.items():
        for x in positions:
            if net in straight and net not in raised:
                rect(top, MET4, x - STUB4 / 2, -0.2, x + STUB4 / 2, ceiling)
                labels[net] = (MET4, x, snap(ceiling - 0.2))
                continue
            high = link_y[net] if raised.get(net) == x else max(rows[net])
            rect(top, MET4, x - STUB4 / 2, -0.2, x + STUB4 / 2, high + 0.2)
            for y in rows.get(net, []):
                square(top, VIA3, x, y, 0.2)
            if raised.get(net) == x:
                square(top, VIA3, x, link_y[net], 0.2)

    # the falling element, flipped so that its port stubs end at base
    top.add(gdstk.Reference(drawn["align_fall"].cell, (0.0, snap(base + drawn["align_fall"].top)),
                            x_reflection=True))
    columns = [(x, link_y[net] - 0.2) for net, x in fall_x.items() if net in link_y]
    columns += [(x, 0.0) for net, x in raised.items()]
    for net, x in fall_x.items():
        if net in link_y:
            rect(top, MET4, x - STUB4 / 2, link_y[net] - 0.2, x + STUB4 / 2, base + 0.2)
            square(top, VIA3, x, link_y[net], 0.2)
        else:
            labels[net] = (MET4, x, snap(base + 0.2))
    for index, (x, y) in enumerate(columns):
        for other, other_y in columns[index + 1:]:
            if abs(x - other) < MET4_PITCH - 1e-6:
                raise RuntimeError(f"vernier_core: met4 columns at x = {x} and {other} collide")

    for net in subckt.ports:
        if net not in labels:
            track = next(t for t in tracks if t.net == net)
            labels[net] = (MET3, snap(track.x0 + 0.2), track.y)
        layer, x, y = labels[net]
        top.add(gdstk.Label(net, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return top


def quiet_nets(subckt):
    """Supplies, bias, tuning and trim nets, which hold still while a ring runs."""
    quiet = {"VDDA", "VSSA", "VBN", "VBP"}
    nets = set(subckt.ports) | {net for device in subckt.devices for net in device.nets}
    return quiet | {net for net in nets if re.fullmatch(r"VTUNE|CTL\d|cb\d", net)}


def write(cell, path):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


ASSEMBLED = {"align_fall": draw_fall, "vernier_core": draw_core}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--cells", nargs="*",
                        default=["align_dummy", "align_input", "dco", "arbiter", "align_fall",
                                 "vernier_core"])
    args = parser.parse_args(argv)
    out = Path(args.out)

    # assembled cells after their children, leaves first
    order, pending = [], list(args.cells)
    subckts = {}
    while pending:
        name = pending.pop(0)
        if name in subckts:
            continue
        subckts[name] = read_subckt(name)
        if name in ASSEMBLED:
            pending += [model for _, model, _ in subckts[name].instances]
    leaves = [name for name in subckts if name not in ASSEMBLED]
    assembled = [name for name in ("align_fall", "vernier_core") if name in subckts]

    devices = [device for name in leaves for device in subckts[name].devices]
    with tempfile.TemporaryDirectory(prefix="layout-") as workdir:
        device_cells = generate(devices, Path(workdir))
    shapes = {name: mos_shape(cell) for name, cell in device_cells.items()
              if not name.startswith("cap_mim")}

    drawn = {}
    for name in leaves:
        subckt = subckts[name]
        mirror = arbiter_mirror_nets(subckt) if name == "arbiter" else {}
        builder = CellBuilder(name, subckt, shapes, device_cells, mirror, quiet_nets(subckt))
        if name == "arbiter":
            placement = arbiter_placement(builder, subckt)
        elif name == "dco":
            placement = dco_placement(builder, subckt)
        else:
            placement = leaf_placement(builder, subckt)
        drawn[name] = builder.build(placement)
    for name in assembled:
        cell = ASSEMBLED[name](subckts[name], subckts, drawn)
        if isinstance(cell, Drawn):
            drawn[name] = cell
        else:
            drawn[name] = Drawn(cell)
    for name in args.cells:
        write(drawn[name].cell, out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
