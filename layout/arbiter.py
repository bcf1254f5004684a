from parts import DEVICE_GAP, Leaf

# feedback pair next to the axis
ROLES = ["fb", "in", "filter", "inv", "out"]


def draw(library):
    """Each s device mirrored left of x = 0 against its f twin."""
    cell = Leaf("arbiter", library)
    for kind in "pn":
        x = DEVICE_GAP / 2
        for role in ROLES:
            fast = f"x{kind}f_{role}"
            width = library.size(cell.devices[fast])[0]
            cell.place_at(kind, f"x{kind}s_{role}", -(x + width / 2), mirror=True)
            cell.place_at(kind, fast, x + width / 2)
            x += width + DEVICE_GAP
    return cell.finish(
        lower=[["RS", "RF", "filter_s", "filter_f", "GS", "GF"], ["lock_s", "grant_sn", "grant_fn"],
               ["lock_f"], ["stack_s", "stack_f"], ["VSSA"]],
        upper=[["RS", "RF", "filter_s", "filter_f", "GS", "GF"], ["lock_f", "grant_sn", "grant_fn"],
               ["lock_s"], ["VDDA"]],
        jumpers={"GF": 11.27, "GS": -11.27, "RF": 3.02, "RS": -3.02, "filter_f": 7.12,
                 "filter_s": -7.12, "grant_fn": 9.575, "grant_sn": -9.575, "lock_f": 2.2,
                 "lock_s": -2.2},
        ports={"RS": -3.86, "RF": 3.86, "GS": -12.09, "GF": 12.09, "VDDA": 0.0, "VSSA": 0.8})
