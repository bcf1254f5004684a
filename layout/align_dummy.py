from parts import Leaf

# delay load inverters from the input inverter outward, then one nmos gate
LOADS = [0, 1]
LOAD_JUMPERS = {0: 3.96, 1: 6.47}


def draw(library):
    cell = Leaf("align_dummy", library)
    cell.place("p", ["xpin"] + [f"xpload{k}" for k in LOADS])
    cell.place("n", ["xnin"] + [f"xnload{k}" for k in LOADS] + ["xnload2"])
    nets = [f"oscs_load{k}" for k in LOADS]
    return cell.finish(
        lower=[["OSCS"] + nets + ["oscs_load2"], ["OSCS_N"], ["VSSA"]],
        upper=[["OSCS"] + nets, ["OSCS_N"], ["VDDA"]],
        jumpers={"OSCS": 0.37, "OSCS_N": 5.625} | {f"oscs_load{k}": LOAD_JUMPERS[k] for k in LOADS},
        ports={"OSCS": 1.185, "OSCS_N": 7.285, "VDDA": 4.815, "VSSA": 3.13})
