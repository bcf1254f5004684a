from parts import Leaf


def draw(library):
    cell = Leaf("align_dummy", library)
    cell.place("p", ["xpin", "xpload0", "xpload2", "xpload1", "xpload3"])
    cell.place("n", ["xnin", "xnload0", "xnload2", "xnload1", "xnload3"])
    loads = ["oscs_load0", "oscs_load2", "oscs_load1", "oscs_load3"]
    return cell.finish(
        lower=[["OSCS"] + loads, ["OSCS_N"], ["VSSA"]],
        upper=[["OSCS"] + loads, ["OSCS_N"], ["VDDA"]],
        jumpers={"OSCS": 0.37, "OSCS_N": 5.625, "oscs_load0": 3.96, "oscs_load1": 8.87,
                 "oscs_load2": 6.47, "oscs_load3": 11.33},
        ports={"OSCS": 1.185, "OSCS_N": 7.285, "VDDA": 4.815, "VSSA": 3.13})
