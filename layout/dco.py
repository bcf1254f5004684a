from parts import DEVICE_GAP, Leaf

# stage columns, folded so that every ring node, n5 back to stage 1 included,
# spans at most two columns, and the last stage faces the arbiter
STAGES = [2, 3, 1, 4]


def column(cell, library, start, rows):
    """One column of the ring; returns where the next one starts."""
    right = start
    for row, names in rows.items():
        gap = 1.0 if row == "m4" else DEVICE_GAP
        right = max(right, cell.place(row, names, start=start, gap=gap) + gap)
    return right


def draw(library):
    cell = Leaf("dco", library)
    units = [device for device in cell.subckt.devices if device.name.startswith("xmu")]

    # trim control, then the stages with the trim units on their node
    x = column(cell, library, 0.0, {"p": [f"xmpc{bit}" for bit in range(4)],
                                     "n": [f"xmnc{bit}" for bit in range(4)]})
    for stage in STAGES:
        x = column(cell, library, x, {
            "p": [f"xmps{stage}", f"xmp{stage}"],
            "n": [f"xmn{stage}", f"xmns{stage}"] + [u.name for u in units if u.nets[1] == f"n{stage}"],
            "m4": [f"xmnt{stage}", f"xcl{stage}"]})
    column(cell, library, x, {"p": ["xmp5s", "xmp5", "xmp5e", "xmp5k", "xmpa", "xmpb", "xmpo"],
                              "n": ["xmn5", "xmn5e", "xmn5s", "xmna", "xmnb", "xmno"],
                              "m4": ["xmn5t", "xcl5"]})

    return cell.finish(
        lower=[["CTL0", "CTL1", "CTL2", "CTL3", "n1", "s4", "m5", "oa", "OUT"], ["s2", "s3", "n5"],
               ["n2", "s1", "n4", "EN", "ob"], ["cb0", "n3", "s5"], ["VSSA"], ["cb1"], ["cb2"], ["cb3"],
               ["VBN"], ["VTUNE"]],
        upper=[["CTL1", "CTL2", "p2", "p3", "p1", "p4", "p5", "oa", "OUT"],
               ["CTL0", "cb1", "cb2", "CTL3", "n1", "n4", "EN", "ob"], ["cb0", "cb3", "n2", "n5"], ["n3"],
               ["VDDA"], ["VBP"]],
        jumpers={"CTL0": 0.37, "CTL1": 2.82, "CTL2": 5.28, "CTL3": 7.73, "EN": 78.785, "OUT": 89.6,
                 "cb0": 1.275, "cb1": 3.785, "cb2": 6.295, "cb3": 8.805, "n1": 30.035, "n2": 20.64,
                 "n3": 44.47, "n4": 68.02, "n5": 64.495, "oa": 85.8, "ob": 88.0},
        ports={"EN": 79.59, "VBN": 47.585, "VBP": 41.775, "VTUNE": 45.905, "CTL0": -0.47,
               "CTL1": -1.29, "CTL2": 9.65, "CTL3": 11.63, "OUT": 91.46, "VDDA": 43.43,
               "VSSA": 40.975})
