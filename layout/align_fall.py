import gdstk

from parts import (MET3, MET4, PITCH, TRACK, VIA3, Drawn, column, drawn, instance_nets, label, place_cell,
                   rect, row, snap, square, x_span)

CELL_GAP = 2.0
# the dummy's input wire couples to its inverted output more than the oscf
# stage's does, so OSCF gets a spur of met3 above the rows to match the two
# rings' output loads
OSCF_SPUR = 2.0


def draw(library):
    """The falling element on the axis, the oscs stage left of it and the
    oscf stage mirrored on the right, their input ports at mirrored x."""
    dummy, stage, arbiter = (drawn(library, name) for name in ("align_dummy", "align_input", "arbiter"))
    ax0, ax1 = x_span(arbiter.cell)
    half = max(-ax0, ax1)
    _, dx1 = x_span(dummy.cell)
    _, ix1 = x_span(stage.cell)

    # input ports at -x and +x, both cells clear of the arbiter
    dummy_x = snap(-half - CELL_GAP - dx1)
    input_x = snap(stage.ports["OSCF"][0] - (dummy_x + dummy.ports["OSCS"][0]))
    shift = max(0.0, half + CELL_GAP - (input_x - ix1))
    dummy_x, input_x = snap(dummy_x - shift), snap(input_x + shift)

    cell = gdstk.Cell("align_fall")
    ends = {}
    for child, instance, origin, mirrored in (
            (dummy, "xdummy", (dummy_x, -dummy.top), False),
            (arbiter, "xfall", (0.0, -arbiter.top), False),
            (stage, "xinput", (input_x, -stage.top), True)):
        nets = instance_nets(library, "align_fall", instance)
        for port, (x, _) in place_cell(cell, child, origin, mirrored).items():
            ends.setdefault(nets[port], []).append(x)

    # rows of the nets that two cells share
    rows = {"OSCS_N": 0, "OSCF_R": 0, "VSSA": 1, "VDDA": 2}
    y = {net: snap(0.8 + index * PITCH) for net, index in rows.items()}
    for net in rows:
        row(cell, snap(min(ends[net]) - 0.3), snap(max(ends[net]) + 0.3), y[net])
        for x in ends[net]:
            column(cell, x, 0.0, y[net], vias=[y[net]])

    spur_y = snap(max(y.values()) + PITCH)
    spur_x = ends["OSCF"][0]
    rect(cell, MET3, spur_x - 0.3, spur_y - TRACK / 2, spur_x + OSCF_SPUR, spur_y + TRACK / 2)
    square(cell, VIA3, spur_x, spur_y, 0.2)
    ceiling = snap(spur_y + 1.0)

    # every port leaves upwards, from its row or straight from its cell
    result = Drawn(cell, top=ceiling)
    columns = {"OSCS_N": -11.275, "VDDA": -0.805, "VSSA": -1.625}
    for net in ("OSCS", "OSCF", "OSCS_N", "OSCF_B", "CNF", "FALL_S", "FALL_F", "VDDA", "VSSA"):
        if net in rows:
            x = columns[net]
            column(cell, x, y[net], ceiling - 0.2, vias=[y[net]])
        else:
            x = ends[net][0]
            column(cell, x, 0.0, ceiling - 0.2)
        label(cell, net, MET4, x, ceiling - 0.2)
        result.ports[net] = (x, ceiling)
    return result
