import gdstk

from parts import MET2, MET3, MET4, Drawn, column, drawn, label, place_cell, rect, row, snap, stack, x_span

# supply spines outside the rings, VSSA inside VDDA, each 1.2 um of met4,
# and the pins on the side edges beyond them, from the core's edge
VSSA_X = 1.4
VDDA_X = 3.2
SPINE = 1.2
EDGE_X = 4.25

# bias lines: rows under the arbiter between VSSA shields, rising through the
# 2 um gaps between the arbiter and the rings to the core's VBN and VBP rows
FEED = {"VSSA": -16.3, "VBN": -17.0, "VBP": -17.7}
SHIELD_LOW = -18.4
FEED_X = {"VBN": 13.0, "VBP": 13.8}
CORE_ROW = {"VBN": 1.5, "VBP": 3.6}
# supply and IREF rows under the rings, from the core's lower edge, which keeps
# them 1.34 um from the rings' mim capacitors
BIAS_ROWS = {"VSSA": 1.5, "VDDA": 2.2, "IREF": 2.9}
BIAS_GAP = 3.6

# the core's supply rows, carried out from the ends of its shield rows to the
# spines
CORE_SUPPLY = {"VSSA": [0.8, 2.2], "VDDA": [2.9, 4.3]}

# trim and tune pins at the side edges, from the top of each core column
SIDE_ROWS = {"CTL_S3": 1.5, "CTL_S2": 3.6, "CTL_S0": 5.0, "CTL_S1": 6.8, "VTUNE_S": 8.2}

# enables: each generator's EN runs down beside it, 1.4 um outside the
# falling element on either side, and across to the core's enable column at
# y = 7.5, the slow side mirrored on the fast side
ENABLE_GAP = 1.4
ENABLE_Y = 7.5

# align_logic upside down right of the falling element, 2.7 um clear of it,
# its ports on its lower edge over met2 rows that leave the core's ports below
# the element; each net's row has its own y, so no row crosses another net's
# vias
LOGIC_GAP = 2.7
# logic columns that reach below the core's tune row
LOW_COLUMNS = ("GS", "FALL_F", "GF", "OSCF_B", "CNC", "RUN", "DETECT")
LOGIC_Y = 10.0
DETECTOR_ROWS = {"OSCF_B": 5.2, "GS": 5.8, "GF": 6.4, "CNF": 7.0, "FALL_F": 7.6, "OSCS_N": 8.5, "FALL_S": 9.1}
# the logic's outputs and run, on rows that the detector rows leave free past
# the logic's inputs, up to the top edge beside the logic; the logic's GF and
# OSCF_B and these columns stand clear of the core's VTUNE_F and CTL_F columns
LOGIC_ROWS = {"RUN": 5.2, "DETECT": 5.8, "CNC": 6.4}
OUTPUT_ORDER = ("CNF", "CNC", "DETECT", "RUN")
LOGIC_SUPPLY = {"VDDA": 8.9, "VSSA": 9.6}


def mirrored(name):
    """The fast side's net for a slow side's."""
    for slow, fast in (("CTL_S", "CTL_F"), ("VTUNE_S", "VTUNE_F")):
        if name.startswith(slow):
            return fast + name[len(slow):]
    return name


def wire(cell, x0, x1, y):
    """A met3 row between two via centres."""
    row(cell, min(x0, x1) - 0.3, max(x0, x1) + 0.3, y)


def met2_row(cell, x0, x1, y):
    """A met2 row between two via centres."""
    rect(cell, MET2, min(x0, x1) - 0.2, y - 0.14, max(x0, x1) + 0.2, y + 0.14)


def draw(library):
    core, bias, pulse, logic = (drawn(library, name) for name in
                                ("vernier_core", "replica_bias", "edge_pulse", "align_logic"))
    cell = gdstk.Cell("hestoa_core")
    place_cell(cell, core, (0.0, 0.0))
    ports = dict(core.ports)
    half = x_span(core.cell)[1]
    vssa_x, vdda_x, edge_x = snap(half + VSSA_X), snap(half + VDDA_X), snap(half + EDGE_X)
    supply_end = core.rows["shield"][1]
    core_bottom = core.cell.bounding_box()[0][1]
    bias_rows = {net: snap(core_bottom - depth) for net, depth in BIAS_ROWS.items()}
    bias_top = snap(core_bottom - BIAS_GAP)

    # bias below the arbiter
    bias_ports = place_cell(cell, bias, (0.0, snap(bias_top - bias.top)))
    x = {net: bias_ports[net][0] for net in bias_ports}
    column(cell, x["IREF"], bias_top, bias_rows["IREF"], vias=[bias_rows["IREF"]])
    column(cell, x["VDDA"], bias_top, bias_rows["VDDA"], vias=[bias_rows["VDDA"]])
    column(cell, x["VSSA"], bias_top, FEED["VSSA"], vias=[bias_rows["VSSA"], SHIELD_LOW, FEED["VSSA"]])
    for net in ("VBN", "VBP"):
        column(cell, x[net], bias_top, FEED[net], vias=[FEED[net]])
        wire(cell, -FEED_X[net], FEED_X[net], FEED[net])
        for side in (-1, 1):
            column(cell, side * FEED_X[net], FEED[net], CORE_ROW[net], vias=[FEED[net], CORE_ROW[net]])
    for y in (FEED["VSSA"], SHIELD_LOW):
        wire(cell, -FEED_X["VBP"], FEED_X["VBP"], y)

    # supplies: bias rows and core rows out to both spines
    wire(cell, -vssa_x, vssa_x, bias_rows["VSSA"])
    wire(cell, -vdda_x, vdda_x, bias_rows["VDDA"])
    row(cell, -edge_x, x["IREF"] + 0.3, bias_rows["IREF"])
    label(cell, "IREF", MET3, -edge_x + 0.2, bias_rows["IREF"])
    for net, spine in (("VSSA", vssa_x), ("VDDA", vdda_x)):
        for y in CORE_SUPPLY[net]:
            for side in (-1, 1):
                wire(cell, side * (supply_end - 0.8), side * spine, y)
    spine_vias = {"VSSA": [bias_rows["VSSA"]] + CORE_SUPPLY["VSSA"],
                  "VDDA": [bias_rows["VDDA"]] + CORE_SUPPLY["VDDA"]}

    # trim and tune pins
    for net, y in SIDE_ROWS.items():
        for side, name in ((-1, net), (1, mirrored(net))):
            column_x, top = ports[name]
            column(cell, column_x, top - 0.2, y, vias=[y])
            row(cell, column_x - side * 0.3, side * edge_x, y)
            label(cell, name, MET3, side * (edge_x - 0.2), y)

    # decision logic, moved right where one of its low columns would meet a
    # column of the core's fast ring; the grants end at the channel's top and
    # the falling element's ports at its lower edge, so each is reached from
    # its own side
    ring_x = [ports[net][0] for net in ("VTUNE_F", "CTL_F0", "CTL_F1", "CTL_F2", "CTL_F3")]
    fall = drawn(library, "align_fall")
    logic_origin = snap(x_span(fall.cell)[1] + LOGIC_GAP - x_span(logic.cell)[0])
    while any(abs(logic_origin + logic.ports[net][0] - x) < 0.9 for net in LOW_COLUMNS for x in ring_x):
        logic_origin = snap(logic_origin + 0.2)
    cell.add(gdstk.Reference(logic.cell, (logic_origin, snap(LOGIC_Y + logic.top)), x_reflection=True))
    logic_x = {net: snap(logic_origin + x) for net, (x, _) in logic.ports.items()}

    # output columns between the core's CTL_F2 and CTL_F0 columns
    first = snap(max(ports["CTL_F2"][0], logic_origin + x_span(logic.cell)[1]) + 0.85)
    outputs = {net: snap(first + 0.8 * index) for index, net in enumerate(OUTPUT_ORDER)}
    if outputs["RUN"] + 0.85 > ports["CTL_F0"][0]:
        raise ValueError("hestoa_core: no room for the output columns before CTL_F0")
    for net, y in DETECTOR_ROWS.items():
        core_x, core_y = ports[net]
        if net in ("GS", "GF"):
            column(cell, core_x, core_y - 0.2, y)
        else:
            column(cell, core_x, y, core_y)
        stack(cell, core_x, y, MET2, MET4)
        end = outputs[net] if net == "CNF" else logic_x[net]
        met2_row(cell, core_x, end, y)
        if net != "CNF":
            column(cell, end, y, LOGIC_Y - 0.2)
        stack(cell, end, y, MET2, MET4)
    for net, y in LOGIC_ROWS.items():
        column(cell, logic_x[net], y, LOGIC_Y - 0.2)
        stack(cell, logic_x[net], y, MET2, MET4)
        met2_row(cell, logic_x[net], outputs[net], y)
        stack(cell, outputs[net], y, MET2, MET4)
    for net, y in LOGIC_SUPPLY.items():
        column(cell, logic_x[net], y, LOGIC_Y - 0.2, vias=[y])
        wire(cell, logic_x[net], vssa_x if net == "VSSA" else vdda_x, y)

    # edge pulse generators above the logic, the start copy left of the axis
    enable_x = snap(max(-x_span(fall.cell)[0], x_span(fall.cell)[1]) + ENABLE_GAP)
    pulse_y = snap(LOGIC_Y + logic.top + 0.5 - pulse.cell.bounding_box()[0][1] + 1.0)
    width = pulse.ports["EN"][0]
    start = place_cell(cell, pulse, (snap(-enable_x - 0.8 - width), pulse_y))
    stop = place_cell(cell, pulse, (snap(enable_x + 0.8 + width), pulse_y), mirrored=True)
    for side, generator, enable in ((-1, start, "ENS"), (1, stop, "ENF")):
        en_x, en_y = generator["EN"]
        jog = snap(en_y + 1.0)
        column(cell, en_x, en_y - 0.2, jog, vias=[jog])
        wire(cell, en_x, side * enable_x, jog)
        column(cell, side * enable_x, jog, ENABLE_Y, vias=[jog, ENABLE_Y])
        core_x, core_top = ports[enable]
        wire(cell, side * enable_x, core_x, ENABLE_Y)
        column(cell, core_x, core_top - 0.2, ENABLE_Y, vias=[ENABLE_Y])

    # generators' inputs straight up to the top edge, run and supplies on rows
    # above them
    pin_rows = {"RUN": snap(pulse_y + pulse.top + 1.7), "VSSA": snap(pulse_y + pulse.top + 2.4),
                "VDDA": snap(pulse_y + pulse.top + 3.1)}
    top_y = snap(pin_rows["VDDA"] + 1.0)
    for side, generator, pin in ((-1, start, "START"), (1, stop, "STOP")):
        px, py = generator["IN"]
        column(cell, px, py - 0.2, top_y - 0.2)
        label(cell, pin, MET4, px, top_y - 0.2)
        for net in ("RUN", "VSSA", "VDDA"):
            gx, gy = generator[net]
            column(cell, gx, gy - 0.2, pin_rows[net], vias=[pin_rows[net]])
    run_x = [start["RUN"][0], stop["RUN"][0], outputs["RUN"]]
    wire(cell, min(run_x), max(run_x), pin_rows["RUN"])
    for net in outputs:
        y = LOGIC_ROWS.get(net, DETECTOR_ROWS.get(net))
        top = pin_rows["RUN"] if net == "RUN" else top_y - 0.2
        column(cell, outputs[net], y, top, vias=[pin_rows["RUN"]] if net == "RUN" else [])
        if net != "RUN":
            label(cell, net, MET4, outputs[net], top_y - 0.2)
    column(cell, 0.0, pin_rows["RUN"], top_y - 0.2, vias=[pin_rows["RUN"]])
    label(cell, "RUN", MET4, 0.0, top_y - 0.2)
    wire(cell, -vssa_x, vssa_x, pin_rows["VSSA"])
    wire(cell, -vdda_x, vdda_x, pin_rows["VDDA"])
    spine_vias["VSSA"].append(pin_rows["VSSA"])
    spine_vias["VDDA"].append(pin_rows["VDDA"])

    # spines from the bottom edge to the top, labelled at the top
    bottom_y = snap(bias_top - bias.top + bias.cell.bounding_box()[0][1] - 1.0)
    for net, spine in (("VSSA", vssa_x), ("VDDA", vdda_x)):
        column(cell, -spine, bottom_y + 0.2, top_y - 0.2, vias=spine_vias[net], width=SPINE)
        column(cell, spine, bottom_y + 0.2, top_y - 0.2, vias=spine_vias[net] + [LOGIC_SUPPLY[net]],
               width=SPINE)
        label(cell, net, MET4, -spine, top_y - 0.2)
    return Drawn(cell, top=top_y)
