from parts import DEVICE_GAP, Leaf, snap

# the dummy load on the left, at the input port, then the pass gate, inverter
# and gate load, whose jumper and port x below are moved right past the dummy
JUMPERS = {"OSCS": 0.37, "oscs_g": 2.0, "VSSA": 3.13, "VDDA": 4.815, "oscs_load": 6.05, "OSCS_N": 7.285}
XIN_JUMPER = 1.3
PORTS = {"OSCS": 1.185, "OSCS_N": 7.285, "VDDA": 4.815, "VSSA": 3.13}


def draw(library):
    """Dummy load, pass gate, inverter and gate load side by side; the pass
    gate's gates take VDDA and VSSA from rows of the other half through
    jumpers."""
    cell = Leaf("align_dummy", library)
    shift = snap(max(cell.place("p", ["xpxin"]), cell.place("n", ["xnxin"])) + DEVICE_GAP)
    cell.place("p", ["xppass", "xpin", "xpload"], start=shift)
    cell.place("n", ["xnpass", "xnin", "xnload"], start=shift)
    return cell.finish(
        lower=[["OSCS", "oscs_load"], ["oscs_xin", "oscs_g"], ["OSCS_N"], ["VDDA"], ["VSSA"]],
        upper=[["OSCS", "oscs_load"], ["oscs_xin", "oscs_g"], ["OSCS_N"], ["VSSA"], ["VDDA"]],
        jumpers={net: snap(x + shift) for net, x in JUMPERS.items()} | {"oscs_xin": XIN_JUMPER},
        ports={net: snap(x + shift) for net, x in PORTS.items()})
