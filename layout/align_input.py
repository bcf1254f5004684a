from parts import Leaf


def draw(library):
    cell = Leaf("align_input", library)
    cell.place("p", ["xpin", "xprise", "xpout", "xpbuf", "xpcnf"])
    cell.place("n", ["xnin", "xnrise", "xnout", "xnbuf", "xncnf"])
    return cell.finish(
        lower=[["OSCF", "OSCF_R", "CNF"], ["oscf_n", "oscf_bn"], ["OSCF_B"], ["VSSA"]],
        upper=[["OSCF", "OSCF_R", "CNF"], ["oscf_n", "oscf_bn"], ["OSCF_B"], ["VDDA"]],
        jumpers={"CNF": 11.59, "OSCF": 0.37, "OSCF_B": 6.68, "OSCF_R": 5.84, "oscf_bn": 9.89,
                 "oscf_n": 3.23},
        ports={"OSCF": 1.185, "OSCF_R": 7.505, "OSCF_B": 8.31, "CNF": 12.42, "VDDA": 5.025,
               "VSSA": 4.18})
