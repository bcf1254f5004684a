"""Devices from Magic's sky130 generators, their contacts, and straight wires.

Every drawn cell has its own file in this folder that places its devices and
writes its wires out with the helpers below.
"""

import argparse
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

NWELL = (64, 20)
DIFF = (65, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

GRID = 0.005
STUB2 = 0.28         # met2 stub width
STUB4 = 0.34         # met4 column width
TRACK = 0.34         # met3 row width
PITCH = 0.7          # met3 row pitch
MET4_PITCH = 0.8     # met4 columns across a channel
CONTACT_PITCH2 = 0.44  # met2 stubs, set by the 0.15 um device's contacts
CONTACT_PITCH4 = 0.9   # met4 stubs inside a device
DEVICE_GAP = 0.4     # keeps implant and tap spacing between guard rings
MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, net, layer, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def row(cell, x0, x1, y, layer=MET3, width=TRACK):
    """A horizontal wire centred on y."""
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def column(cell, x, y0, y1, vias=(), width=STUB4):
    """A met4 vertical from y0 to y1 with a via to met3 at each y of vias."""
    low, high = min(y0, y1), max(y0, y1)
    rect(cell, MET4, x - width / 2, low - 0.2, x + width / 2, high + 0.2)
    for y in vias:
        square(cell, VIA3, x, y, 0.2)


METALS = [MET1, MET2, MET3, MET4, MET5]
VIAS = {MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2), MET4: (VIA4, 0.8)}


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with a pad on each
    metal between them."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        layer = METALS[index]
        via, size = VIAS[layer]
        square(cell, via, x, y, size)
        if index > first:
            pad = 1.2 if layer == MET4 else 0.5
            square(cell, layer, x, y, pad)
    if high == MET5:
        square(cell, MET5, x, y, 1.6)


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


def value(text, scope):
    """A number, or a {} expression of the subcircuit's parameters."""
    return float(eval(text.strip("{}'"), {"__builtins__": {}}, dict(scope)))


def read_subckt(name, path=None, scope=None):
    """Ports, devices and instances of one subcircuit; a subcircuit of the same
    file is read flat, its inner nets and devices suffixed with the instance's
    name less its x, and its parameters set by the instance."""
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
    local = {line.split()[1] for line in lines if line.split()[0].lower() == ".subckt"}

    ports = None
    devices, instances = [], []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if key == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            scope = {k: value(v, {}) for k, v in params.items()} | (scope or {})
            continue
        if ports is None:
            continue
        if key.startswith(".ends"):
            break
        if not key.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model in local and model != name:
            inner = read_subckt(model, path, {k: value(v, scope) for k, v in params.items()})
            if inner.instances:
                raise ValueError(f"{path}: {model} is drawn flat and must hold devices only")
            suffix = words[0][1:]
            nets = dict(zip(inner.ports, plain[:-1]))
            for device in inner.devices:
                renamed = [nets.get(net, net + suffix) for net in device.nets]
                devices.append(Device(device.name + suffix, device.model, renamed, device.w, device.l))
        elif model.startswith("sky130_fd_pr__"):
            try:
                w, l = value(params["w"], scope), value(params["l"], scope)
            except (KeyError, NameError, SyntaxError, ValueError) as error:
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
        script += [
            f"load {name}",
            f"set p [sky130::{device.model}_defaults]",
            f"dict set p w {snap(device.w / nf)}",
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
    pads: list         # (x0, y0, x1, y1) of each gate contact pad
    ring_left: float   # x of the guard ring's left and right li sides
    ring_right: float


def mos_shape(cell):
    diff = boxes(cell, DIFF)
    dy0 = min(b[1] for b in diff)
    dy1 = max(b[3] for b in diff)
    stripes, pads = [], []
    for box in boxes(cell, MET1):
        centre = (box[1] + box[3]) / 2
        (stripes if dy0 <= centre <= dy1 else pads).append(box)
    stripes.sort()
    sides = [b for b in boxes(cell, LI) if b[3] - b[1] > 2 * (b[2] - b[0])]
    left = min(sides, key=lambda b: b[0])
    right = max(sides, key=lambda b: b[2])
    return MosShape(
        stripes=[snap((b[0] + b[2]) / 2) for b in stripes],
        pads=pads,
        ring_left=snap((left[0] + left[2]) / 2),
        ring_right=snap((right[0] + right[2]) / 2))


class Library:
    """The devices of the named cells' schematics, each drawn once by Magic."""

    def __init__(self, names):
        self.subckts = {}
        pending = list(names)
        while pending:
            name = pending.pop(0)
            if name not in self.subckts:
                self.subckts[name] = read_subckt(name)
                pending += [model for _, model, _ in self.subckts[name].instances
                            if not model.startswith("sky130_")]
        devices = [d for subckt in self.subckts.values() for d in subckt.devices]
        with tempfile.TemporaryDirectory(prefix="layout-") as workdir:
            self.cells = generate(devices, Path(workdir))
        self.shapes = {name: mos_shape(cell) for name, cell in self.cells.items()
                       if not name.startswith("cap_mim")}
        self.drawn = {}

    def size(self, device):
        (x0, y0), (x1, y1) = self.cells[device_cell_name(device)].bounding_box()
        return x1 - x0, y1 - y0


# a drawn cell

@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: str        # "met2" (stub to a met3 row) or "met4"


@dataclass
class Drawn:
    cell: gdstk.Cell
    ports: dict = field(default_factory=dict)     # net -> (x, y) of its met4 port's top end
    top: float = 0.0
    rows: dict = field(default_factory=dict)      # name -> (x0, x1) of rows the parent joins


def place_device(cell, library, device, x0, y0, mirror, side, layer):
    """One device with its contact stacks; side +1 faces a channel above.
    Returns the pins at which its nets leave on met2 or met4."""
    reference = library.cells[device_cell_name(device)]
    sign = -1 if mirror else 1
    if mirror:
        cell.add(gdstk.Reference(reference, (x0, y0), rotation=math.pi, x_reflection=True))
    else:
        cell.add(gdstk.Reference(reference, (x0, y0)))
    pins = []

    def at(x):
        return snap(x0 + sign * x)

    def contact(x, y, net):
        square(cell, VIA1, x, y, 0.15)
        if layer == "met4":
            rect(cell, MET2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)
            square(cell, VIA2, x, y, 0.2)
            square(cell, MET3, x, y, 0.5)
            square(cell, VIA3, x, y, 0.2)
        pins.append(Pin(net, x, y, layer))

    # mim capacitor: both plates leave on its own met4
    if device.kind.startswith("cap_mim"):
        top, bottom = device.nets
        capm = boxes(reference, CAPM)[0]
        for box in boxes(reference, MET4):
            over = box[0] < capm[2] and box[2] > capm[0]
            x = snap(x0 + sign * (box[0] + box[2]) / 2)
            pins.append(Pin(top if over else bottom, x, snap(y0 + box[3] - 0.2), "met4"))
        return pins

    shape = library.shapes[device_cell_name(device)]
    drain, gate, source, body = device.nets
    pitch = CONTACT_PITCH4 if layer == "met4" else CONTACT_PITCH2

    # source and drain stripes, source outermost
    nets = [source if k % 2 == 0 else drain for k in range(len(shape.stripes))]
    for x, net in zip(shape.stripes, nets):
        rect(cell, MET1, at(x) - 0.13, y0 - 0.175, at(x) + 0.13, y0 + 0.175)
        contact(at(x), y0, net)

    # body, strapped to an outer stripe of the same net
    if body == nets[0]:
        ring = at(shape.ring_left)
        rect(cell, MET1, ring - sign * 0.145, y0 - 0.13, at(shape.stripes[0]), y0 + 0.13)
        square(cell, MCON, ring, y0, 0.17)
    else:
        ring = at(shape.ring_right)
        square(cell, MCON, ring, y0, 0.17)
        rect(cell, MET1, ring - 0.16, y0 - 0.16, ring + 0.16, y0 + 0.16)
        contact(ring, y0, body)

    # gate, from the pad facing the channel (every pad when fingers alternate)
    span = shape.stripes[-1] - shape.stripes[0]
    pads = shape.pads
    if len(shape.stripes) == 2:
        pads = [max(pads, key=lambda b: side * (b[1] + b[3]))]
        # the far pad alone is under the met1 minimum area
        for pad in shape.pads:
            if pad not in pads:
                middle, py = (pad[0] + pad[2]) / 2, y0 + (pad[1] + pad[3]) / 2
                rect(cell, MET1, at(middle - 0.18), py - 0.13, at(middle + 0.18), py + 0.13)
    gx = 0.0 if len(shape.stripes) == 2 and span >= 2 * pitch else shape.stripes[0] - pitch
    for pad in pads:
        py = y0 + (pad[1] + pad[3]) / 2
        rect(cell, MET1, at(min(gx - 0.16, pad[0])), py - 0.13, at(max(gx + 0.16, pad[2])), py + 0.13)
        contact(at(gx), snap(py), gate)
    return pins


def stub(cell, pin, track_y):
    """A device pin straight to its net's met3 row."""
    if pin.layer == "met2":
        if track_y < pin.y:
            rect(cell, MET2, pin.x - STUB2 / 2, track_y - 0.185, pin.x + STUB2 / 2, pin.y + 0.16)
        else:
            rect(cell, MET2, pin.x - STUB2 / 2, pin.y - 0.16, pin.x + STUB2 / 2, track_y + 0.185)
        square(cell, VIA2, pin.x, track_y, 0.2)
    else:
        column(cell, pin.x, pin.y, track_y, vias=[track_y])


class Leaf:
    """Devices in a pmos row over a met3 channel over an nmos row, with mim
    capacitors and long devices in a met4 row below. Every pin drops straight
    to its net's row in the half of the channel next to it; met4 jumpers join
    a net's two rows and met4 ports rise from its row to the cell's top."""

    def __init__(self, name, library):
        self.name = name
        self.library = library
        self.subckt = library.subckts[name]
        self.devices = {device.name: device for device in self.subckt.devices}
        self.placed = {"p": [], "n": [], "m4": []}

    def place(self, row, names, start=0.0, gap=DEVICE_GAP):
        """Devices left to right from start; returns the right edge of the last."""
        x = start
        for name in names:
            device = self.devices[name]
            width = self.library.size(device)[0]
            self.placed[row].append((device, snap(x + width / 2), False))
            x += width + gap
        return x - gap

    def place_at(self, row, name, x, mirror=False):
        self.placed[row].append((self.devices[name], snap(x), mirror))

    def finish(self, lower, upper, jumpers, ports):
        """lower and upper list the channel's rows from the devices inward, each
        row a list of nets; jumpers and ports give each net's met4 x."""
        placed = [name for row in self.placed.values() for device, _, _ in row for name in [device.name]]
        missing = set(self.devices) - set(placed)
        if missing:
            raise ValueError(f"{self.name}: devices not placed: {' '.join(sorted(missing))}")
        cell = gdstk.Cell(self.name)
        height = {row: max((self.library.size(d)[1] for d, _, _ in self.placed[row]), default=0.0)
                  for row in self.placed}

        lower_pins = []
        for device, x, mirror in self.placed["n"]:
            y = snap(-self.library.size(device)[1] / 2)
            lower_pins += place_device(cell, self.library, device, x, y, mirror, +1, "met2")
        m4_top = snap(-height["n"] - 1.0)
        for device, x, mirror in self.placed["m4"]:
            y = snap(m4_top - self.library.size(device)[1] / 2)
            lower_pins += place_device(cell, self.library, device, x, y, mirror, +1, "met4")

        first = 0.8
        lower_y = {net: snap(first + index * PITCH) for index, nets in enumerate(lower) for net in nets}
        upper_first = snap(first + (len(lower) + len(upper) - 1) * PITCH + 0.7)
        upper_y = {net: snap(upper_first - index * PITCH) for index, nets in enumerate(upper) for net in nets}
        p_bottom = snap(upper_first + 0.8)
        upper_pins = []
        for device, x, mirror in self.placed["p"]:
            y = snap(p_bottom + self.library.size(device)[1] / 2)
            upper_pins += place_device(cell, self.library, device, x, y, mirror, -1, "met2")
        top = snap(p_bottom + height["p"] + 1.0)

        # nwell over the pmos row, which joins the guard rings' wells
        if self.placed["p"]:
            edges = []
            for device, x, _ in self.placed["p"]:
                width = self.library.size(device)[0]
                edges += [x - width / 2, x + width / 2]
            rect(cell, NWELL, min(edges), p_bottom, max(edges), p_bottom + height["p"])

        # rows, each as long as the pins and met4 that it joins
        for half, pins, rows in (("lower", lower_pins, lower_y), ("upper", upper_pins, upper_y)):
            for net, y in rows.items():
                xs = [pin.x for pin in pins if pin.net == net]
                xs += [jumpers[net]] if net in jumpers else []
                if net in ports and (half == "upper") == (net in upper_y):
                    xs.append(ports[net])
                if not xs:
                    raise ValueError(f"{self.name}: {half} row of {net} joins nothing")
                x0, x1 = min(xs), max(xs)
                if x1 - x0 < 0.8:
                    x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
                row(cell, snap(x0 - 0.3), snap(x1 + 0.3), y)
            for pin in pins:
                if pin.net not in rows:
                    raise ValueError(f"{self.name}: {pin.net} has no {half} row")
                stub(cell, pin, rows[pin.net])

        for net, x in jumpers.items():
            column(cell, x, lower_y[net], upper_y[net], vias=[lower_y[net], upper_y[net]])
        drawn = Drawn(cell, top=top)
        for net in self.subckt.ports:
            x = ports[net]
            y = upper_y.get(net, lower_y.get(net))
            column(cell, x, y, top, vias=[y])
            label(cell, net, MET4, x, top - 0.2)
            drawn.ports[net] = (x, top)
        return drawn


def place_cell(top, drawn, origin, mirrored=False):
    """A drawn cell at origin, mirrored about its own y axis; returns where
    each of its ports ends."""
    ox, oy = origin
    if mirrored:
        top.add(gdstk.Reference(drawn.cell, origin, rotation=math.pi, x_reflection=True))
        return {net: (snap(ox - x), snap(oy + y)) for net, (x, y) in drawn.ports.items()}
    top.add(gdstk.Reference(drawn.cell, origin))
    return {net: (snap(ox + x), snap(oy + y)) for net, (x, y) in drawn.ports.items()}


def instance_nets(library, parent, instance):
    """Port to net of one instance in the parent's schematic."""
    for name, model, nets in library.subckts[parent].instances:
        if name == instance:
            return dict(zip(library.subckts[model].ports, nets))
    raise ValueError(f"{parent}: no instance {instance}")


def x_span(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return x0, x1


def write(cell, path):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


# drawing by cell name, children before their parents

def drawn(library, name):
    """The cell drawn by layout/NAME.py, drawn once a run."""
    if name not in library.drawn:
        spec = importlib.util.spec_from_file_location(name, Path(__file__).parent / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        library.drawn[name] = module.draw(library)
    return library.drawn[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells as GDS, one file a cell in layout/")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    library = Library(args.cells)
    for name in args.cells:
        write(drawn(library, name).cell, Path(args.out) / f"{name}.gds")
    return 0


if __name__ == "__main__":
    # the cell files import this module as parts, so run that one copy
    sys.path.insert(0, str(Path(__file__).parent))
    import parts
    sys.exit(parts.main())
