from parts import Leaf

# input at the left end and the enable driver at the right, with each latch's
# transmission gates beside its own keeper
PMOS = ["xmpi0", "xmpi1", "xmt1p", "xmt2p", "xmpf1", "xmpa1", "xmpa2", "xmt3p", "xmt4p", "xmpf2", "xmpo1",
        "xmpo2", "xmpr", "xmpb1", "xmpb2"]
NMOS = ["xmni0", "xmni1", "xmt1n", "xmt2n", "xmnf1", "xmna1", "xmna2", "xmt3n", "xmt4n", "xmnf2", "xmno1",
        "xmno2", "xmnr", "xmnb1", "xmnb2"]


def draw(library):
    cell = Leaf("edge_pulse", library)
    cell.place("p", PMOS)
    cell.place("n", NMOS)
    return cell.finish(
        lower=[["IN", "clk", "sf", "runb", "enb"], ["clkb", "eni", "EN"], ["ma", "sa"], ["RUN"], ["mf", "mx"],
               ["mb"], ["VSSA"]],
        upper=[["IN", "clk", "eni", "EN"], ["clkb", "sf", "ox", "enb"], ["ma", "sa", "runb"], ["RUN"], ["mf"],
               ["mb"], ["VDDA"]],
        jumpers={"IN": 0.37, "clkb": 2.0, "clk": 4.0, "ma": 6.5, "RUN": 7.3, "mf": 9.6, "mb": 11.5,
                 "sa": 19.5, "sf": 22.0, "eni": 24.0, "runb": 29.0, "enb": 33.92, "EN": 36.455},
        ports={"IN": 0.37, "RUN": 7.3, "VSSA": 13.0, "VDDA": 14.0, "EN": 36.455})
