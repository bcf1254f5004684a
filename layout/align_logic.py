import gdstk

from parts import DEVICE_GAP, MET3, MET4, NWELL, PITCH, TRACK, Drawn, column, label, place_device, rect, snap, stub

# two tiers of an nmos row, a met3 channel and a pmos row, the tier facing the
# core on top. One row a net in each channel, rather than Leaf's two halves and
# a jumper, keeps the cell 60 um wide and 23 um tall with the delay chain in one
# straight run: a pin may drop into any row, so every nmos pin's row lies below
# that of the pmos pin at the same x, which the mirrored devices allow.

# device columns from the left, nmos then pmos, "~" mirrored
LOWER = [
    ("~xnasecond_n", "~xpasecond_n"), ("~xnbsecond_n", "~xpbsecond_n"), ("xnbsecond", "xpbsecond"),
    ("~xnasecond", "~xpasecond"), ("xnafirst_n", "xpafirst_n"), ("~xnbfirst_n", "~xpbfirst_n"),
    ("xnbfirst", "xpbfirst"), ("~xnafirst", "~xpafirst"), ("xnasecond_set", "xpasecond_set"),
    ("~xnbsecond_set", "xpbsecond_set"), ("~xncsecond_set", "~xpcsecond_set"),
    ("xndelay1", "xpdelay1"), ("xndelay2", "xpdelay2"), ("xndelay3", "xpdelay3"), ("xndelay4", "xpdelay4"),
    ("xnclose1", "xpclose1"), ("xnclose2", "xpclose2"), ("xnclose3", "xpclose3"),
    ("xnaopen_n", "xpaopen_n"), ("xnbopen_n", "xpbopen_n"), ("xncopen_n", "xpcopen_n"), ("xnopen", "xpopen")]
UPPER = [
    ("xnd_oscs", "xpd_oscs"), ("~xnspare_fall", "~xpspare_fall"), ("~xnd_gs", "~xpd_gs"),
    ("xnd_fall", "xpd_fall"), ("~xnd_c", "~xpd_c"), ("~xnd_second", "~xpd_second"), ("xndecide", "xpdecide"),
    ("~xnc3", "xpc3"), ("xnagate", "xpagate"), ("~xnbgate", "xpbgate"),
    ("~xnspare_gf1", "~xpspare_gf1"), ("xnspare_gf2", "~xpspare_gf2"), ("xnspare_gf3", "~xpspare_gf3"),
    ("xncnc", "xpcnc"), ("~xnc1", "xpc1"), ("xnc2", "xpc2"), ("xnbc", "xpbc"), ("xnac", "~xpac"),
    ("~xnpass", "~xppass"), ("~xnk2", "xpk2"), ("xnalatch", "xpalatch"), ("xnblatch", "xpblatch"),
    ("~xnk1", "~xpk1"), ("xndetect", "xpdetect")]

# channel rows from the nmos row up
LOWER_ROWS = [
    ["VSSA"],
    ["midsecond_n", "midsecond", "midfirst_n", "midfirst", "mid1second_set", "OSCF_B"],
    ["second_n", "first_n", "oscf_dn", "close1", "close_n"],
    ["RUN"],
    ["second", "first", "mid2second_set", "delay1", "oscf_d", "mid2open_n"],
    ["second_set_n", "delay2", "close2", "open"],
    ["mid1open_n"],
    ["open_n"],
    ["VDDA"]]
UPPER_ROWS = [
    ["VSSA"],
    ["OSCS_N", "spare_fall", "pull_gs", "first_n", "midc", "open", "midlatch", "DETECT"],
    ["pull_fall", "push_c", "decide", "keep_n"],
    ["decide_n", "clear_n", "RUN"],
    ["push_gs", "clear_p", "open_n", "detect_n"],
    ["FALL_S", "GS", "spare_gf1", "spare_gf2", "spare_gf3", "CNC", "c_n", "latch"],
    ["FALL_F", "second", "midgate", "GF", "keep_p"],
    ["c"],
    ["cnc_n"],
    ["VDDA"]]

# met4 x of the nets that join the two tiers or leave as ports
COLUMNS = {
    "OSCS_N": 0.395, "FALL_S": 4.225, "GS": 6.735, "FALL_F": 7.925, "GF": 26.815, "OSCF_B": 27.665,
    "CNC": 33.905, "DETECT": 59.005, "RUN": 53.105, "VDDA": 20.0, "VSSA": 21.0,
    "second": 11.315, "first_n": 15.455, "open": 46.895, "open_n": 46.095}

# GF's and FALL_S's rows run on past their spares, so that each spare net
# carries as much wire as its twin (GS, FALL_F) as well as the same gates
REACH = {"GF": 39.4, "FALL_S": 1.2}

ROW_CLEAR = 1.1      # device centre to the nearest row
TIER_GAP = 0.6
TOP_MARGIN = 0.5


def draw(library):
    subckt = library.subckts["align_logic"]
    devices = {device.name: device for device in subckt.devices}
    placed = [name.lstrip("~") for pair in LOWER + UPPER for name in pair]
    if sorted(placed) != sorted(devices):
        raise ValueError("align_logic: devices placed and drawn differ")
    cell = gdstk.Cell("align_logic")
    n_half = max(library.size(devices[n[0].lstrip("~")])[1] for n in LOWER + UPPER) / 2
    p_half = max(library.size(devices[p[1].lstrip("~")])[1] for p in LOWER + UPPER) / 2

    # tiers from the bottom
    base = 0.0
    row_y = {}
    for tier, (pairs, rows) in enumerate(((LOWER, LOWER_ROWS), (UPPER, UPPER_ROWS))):
        y_n = snap(base + n_half)
        ys = {net: snap(y_n + ROW_CLEAR + k * PITCH) for k, nets in enumerate(rows) for net in nets}
        y_p = snap(y_n + 2 * ROW_CLEAR + (len(rows) - 1) * PITCH)
        pins, x = [], 0.0
        for pair in pairs:
            width = max(library.size(devices[name.lstrip("~")])[0] for name in pair)
            for name, y, side in zip(pair, (y_n, y_p), (1, -1)):
                device = devices[name.lstrip("~")]
                pins += place_device(cell, library, device, snap(x + width / 2), y, name.startswith("~"),
                                     side, "met2")
            x += width + DEVICE_GAP
        rect(cell, NWELL, 0.0, y_p - p_half, x - DEVICE_GAP, y_p + p_half)

        for net, y in ys.items():
            xs = [pin.x for pin in pins if pin.net == net]
            xs += [COLUMNS[net]] if net in COLUMNS else []
            xs += [REACH[net]] if net in REACH else []
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            rect(cell, MET3, x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
        for pin in pins:
            stub(cell, pin, ys[pin.net])
        for net, y in ys.items():
            row_y.setdefault(net, []).append(y)
        base = snap(y_p + p_half + TIER_GAP)
    top = snap(base - TIER_GAP + TOP_MARGIN)

    # columns between the tiers and up to the ports
    drawn = Drawn(cell, top=top)
    for net, x in COLUMNS.items():
        ys = row_y[net]
        end = top - 0.2 if net in subckt.ports else max(ys)
        column(cell, x, min(ys), end, vias=ys)
        if net in subckt.ports:
            label(cell, net, MET4, x, top - 0.2)
            drawn.ports[net] = (x, top)
    missing = set(subckt.ports) - set(drawn.ports)
    if missing:
        raise ValueError(f"align_logic: ports without a column: {' '.join(sorted(missing))}")
    return drawn

