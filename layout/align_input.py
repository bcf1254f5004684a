from parts import DEVICE_GAP, Leaf, snap

# the dummy load on the left, at the input port (a copy of align_dummy's pass
# gate and its loads), then the two inverters and the buffers, whose jumper
# and port x below are moved right past the dummy
JUMPERS = {"CNF": 11.59, "OSCF": 0.37, "OSCF_B": 6.68, "OSCF_R": 5.84, "oscf_bn": 9.89, "oscf_n": 3.23}
PORTS = {"OSCF": 1.185, "OSCF_R": 7.505, "OSCF_B": 8.31, "CNF": 12.42, "VDDA": 5.025, "VSSA": 4.18}
DUMMY_JUMPERS = {"oscf_g": 2.0, "oscf_gi": 4.0, "oscf_gl": 6.9}


def draw(library):
    cell = Leaf("align_input", library)
    shift = snap(max(cell.place("p", ["xppassd", "xpind", "xploadd"]),
                     cell.place("n", ["xnpassd", "xnind", "xnloadd"])) + DEVICE_GAP)
    cell.place("p", ["xpin", "xprise", "xpout", "xpbuf", "xpcnf"], start=shift)
    cell.place("n", ["xnin", "xnrise", "xnout", "xnbuf", "xncnf"], start=shift)
    return cell.finish(
        lower=[["OSCF", "OSCF_R", "CNF"], ["oscf_g", "oscf_n", "oscf_bn"], ["oscf_gi", "oscf_gl", "OSCF_B"],
               ["VSSA"], ["VDDA"]],
        upper=[["OSCF", "OSCF_R", "CNF"], ["oscf_g", "oscf_n", "oscf_bn"], ["oscf_gi", "oscf_gl", "OSCF_B"],
               ["VDDA"], ["VSSA"]],
        jumpers={net: snap(x + shift) for net, x in JUMPERS.items()} | DUMMY_JUMPERS
        | {"VSSA": snap(PORTS["VSSA"] + shift), "VDDA": snap(PORTS["VDDA"] + shift)},
        ports={net: snap(x + shift) for net, x in PORTS.items()})
