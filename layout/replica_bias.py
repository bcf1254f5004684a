from parts import DEVICE_GAP, Leaf

# the input diode among its six mirror units and the pmos diodes about their
# mirror pair, both centred on x = 0 with every unit in the same orientation
MIRROR_N = ["xmn1a", "xmn1b", "xmn1c", "xmnd0", "xmn1d", "xmn1e", "xmn1f"]
MIRROR_P = ["xmpd1a", "xmp2a", "xmp2b", "xmpd1b"]

# the vbn branch left of the mirrors and the vbp branch right
LEFT_N = ["xmnd2a", "xmnd2b", "xmnsw2a", "xmnsw2b", "xmnsw0"]
RIGHT_N = ["xmnsw1a", "xmnsw1b", "xcbn"]
LEFT_P = ["xmpsw2a", "xmpsw2b"]
RIGHT_P = ["xmpsw1a", "xmpsw1b", "xcbp"]


def draw(library):
    cell = Leaf("replica_bias", library)

    def width(names):
        return sum(library.size(cell.devices[name])[0] for name in names) + DEVICE_GAP * (len(names) - 1)

    for kind, mirror, left, right in (("n", MIRROR_N, LEFT_N, RIGHT_N), ("p", MIRROR_P, LEFT_P, RIGHT_P)):
        edge = width(mirror) / 2
        cell.place(kind, mirror, start=-edge)
        cell.place(kind, left, start=-edge - DEVICE_GAP - width(left))
        cell.place(kind, right, start=edge + DEVICE_GAP)

    return cell.finish(
        lower=[["VSSA"], ["na"], ["IREF"], ["nb", "nref", "VBP"], ["VBN"], ["VDDA"]],
        upper=[["VDDA"], ["pa"], ["pb"], ["VBP"], ["VBN"], ["VSSA"]],
        jumpers={"VBN": -0.4, "VBP": 20.0, "VDDA": 1.2, "VSSA": -1.2},
        ports={"IREF": -5.0, "VSSA": -1.2, "VBN": -0.4, "VBP": 0.4, "VDDA": 1.2})
