import gdstk

from parts import (MET3, MET4, PITCH, VIA3, Drawn, column, drawn, instance_nets, label, place_cell, row,
                   snap, square, x_span)

CELL_GAP = 2.0

# channel rows from the rings up: the bias lines between their shields, then
# the ring outputs to the arbiter
ROWS = [("VSSA",), ("VBN",), ("VSSA",), ("VDDA",), ("VBP",), ("VDDA",), ("OSCS", "OSCF")]

# rows above the channel that carry the falling element's core nets
LINKS = [("OSCS", "OSCF", "VSSA"), ("VDDA",)]


def draw(library):
    """The DCO twice about the arbiter's axis, the core's nets in a channel
    above them, and the falling element upside down over the channel on the
    same axis."""
    ring, arbiter, fall = (drawn(library, name) for name in ("dco", "arbiter", "align_fall"))
    ax0, ax1 = x_span(arbiter.cell)
    half = max(-ax0, ax1)
    _, sx1 = x_span(ring.cell)
    slow_x = snap(-half - CELL_GAP - sx1)

    cell = gdstk.Cell("vernier_core")
    ends = {}
    for child, instance, origin, mirrored in (
            (ring, "xslow", (slow_x, -ring.top), False),
            (ring, "xfast", (-slow_x, -ring.top), True),
            (arbiter, "xarbiter", (0.0, -arbiter.top), False)):
        nets = instance_nets(library, "vernier_core", instance)
        for port, (x, _) in place_cell(cell, child, origin, mirrored).items():
            ends.setdefault(nets[port], []).append(x)

    # the shielded bias rows span all their nets' columns, the others their own
    shielded = {net for nets in ROWS[:6] for net in nets}
    xs = [x for net in shielded for x in ends[net]]
    low, high = snap(min(xs) - 0.5), snap(max(xs) + 0.5)
    rows, first_x = {}, {}
    for index, nets in enumerate(ROWS):
        y = snap(0.8 + index * PITCH)
        for net in nets:
            x0, x1 = (low, high) if net in shielded else (snap(min(ends[net]) - 0.3), snap(max(ends[net]) + 0.3))
            row(cell, x0, x1, y)
            rows.setdefault(net, []).append(y)
            first_x.setdefault(net, (x0, y))
    ceiling = snap(max(y for ys in rows.values() for y in ys) + 1.0)

    # each core net of the falling element reaches the nearest column of the
    # same net through a link row
    fall_nets = instance_nets(library, "vernier_core", "xfront")
    fall_x = {fall_nets[port]: x for port, (x, _) in fall.ports.items()}
    raised, link_y = {}, {}
    for index, nets in enumerate(LINKS):
        y = snap(ceiling + 0.8 + index * PITCH)
        for net in nets:
            near = min(ends[net], key=lambda end: abs(end - fall_x[net]))
            raised[net], link_y[net] = near, y
            row(cell, snap(min(fall_x[net], near) - 0.3), snap(max(fall_x[net], near) + 0.3), y)
    base = snap(max(link_y.values()) + 0.8)

    result = Drawn(cell, top=base, rows={"shield": (low, high)})
    for net, positions in ends.items():
        for x in positions:
            if len(positions) == 1 and net not in raised:
                column(cell, x, 0.0, ceiling - 0.2)
                result.ports[net] = (x, ceiling)
                continue
            high = link_y[net] if raised.get(net) == x else max(rows[net])
            column(cell, x, 0.0, high, vias=rows.get(net, []))
            if raised.get(net) == x:
                square(cell, VIA3, x, link_y[net], 0.2)

    # the falling element, flipped so that its port columns end at base
    cell.add(gdstk.Reference(fall.cell, (0.0, snap(base + fall.top)), x_reflection=True))
    for net, x in fall_x.items():
        if net in link_y:
            column(cell, x, link_y[net], base, vias=[link_y[net]])
        else:
            result.ports[net] = (x, base)

    for net in library.subckts["vernier_core"].ports:
        if net in result.ports:
            x, y = result.ports[net]
            label(cell, net, MET4, x, y - 0.2 if y == ceiling else y + 0.2)
        else:
            x, y = first_x[net]
            label(cell, net, MET3, x + 0.2, y)
    return result
