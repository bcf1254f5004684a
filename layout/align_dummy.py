from parts import Leaf


def draw(library):
    """Pass gate, inverter and gate load side by side; the pass gate's gates
    take VDDA and VSSA from rows of the other half through jumpers."""
    cell = Leaf("align_dummy", library)
    cell.place("p", ["xppass", "xpin", "xpload"])
    cell.place("n", ["xnpass", "xnin", "xnload"])
    return cell.finish(
        lower=[["OSCS", "oscs_load"], ["oscs_g"], ["OSCS_N"], ["VDDA"], ["VSSA"]],
        upper=[["OSCS", "oscs_load"], ["oscs_g"], ["OSCS_N"], ["VSSA"], ["VDDA"]],
        jumpers={"OSCS": 0.37, "oscs_g": 2.0, "VSSA": 3.13, "VDDA": 4.815, "oscs_load": 6.05, "OSCS_N": 7.285},
        ports={"OSCS": 1.185, "OSCS_N": 7.285, "VDDA": 4.815, "VSSA": 3.13})
