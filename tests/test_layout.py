import importlib.util
import pathlib

import pytest

pytest.importorskip("gdstk")

PATH = pathlib.Path(__file__).resolve().parent.parent / "layout" / "parts.py"
SPEC = importlib.util.spec_from_file_location("parts", PATH)
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CELL = """* two devices and a cap
.subckt other A B
xz A B sky130_fd_pr__nfet_01v8 w=9 l=9
.ends
.subckt stage IN OUT
+ VDDA VSSA
* comment between devices
xn OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5
+ l=0.25 as=1.3 ad=1.3 ps=9.58 pd=9.58
xc OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xsub IN OUT VDDA VSSA other_cell
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "stage.spice"
    path.write_text(text)
    return path


def test_reader_takes_the_named_subcircuit_only(tmp_path):
    subckt = layout.read_subckt("stage", write(tmp_path, CELL))
    assert subckt.ports == ["IN", "OUT", "VDDA", "VSSA"]
    assert [d.name for d in subckt.devices] == ["xn", "xp", "xc"]
    xp = subckt.devices[1]
    assert (xp.w, xp.l) == (4.5, 0.25)
    assert xp.nets == ["OUT", "IN", "VDDA", "VDDA"]
    assert subckt.devices[2].nets == ["OUT", "VSSA"]
    assert subckt.instances == [("xsub", "other_cell", ["IN", "OUT", "VDDA", "VSSA"])]


def test_reader_refuses_a_missing_cell_or_size(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        layout.read_subckt("absent", write(tmp_path, CELL))
    with pytest.raises(ValueError, match="numeric"):
        layout.read_subckt("stage", write(tmp_path, CELL.replace("w=0.84", "w={wn}")))
    with pytest.raises(ValueError, match="not drawn"):
        layout.read_subckt("stage", write(tmp_path, CELL.replace("w=0.84", "w=0.84 m=2")))


RING = """* a stage drawn flat in its parent
.subckt half IN OUT VDDA VSSA
xp OUT IN p VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15
xps p VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends half
.subckt pair A VDDA VSSA
x1 A b VDDA VSSA half
xn b A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
x2 b A VDDA VSSA half
.ends pair
"""


def test_reader_draws_a_subcircuit_of_the_same_file_flat(tmp_path):
    subckt = layout.read_subckt("pair", write(tmp_path, RING))
    assert subckt.instances == []
    assert [d.name for d in subckt.devices] == ["xp1", "xps1", "xn", "xp2", "xps2"]
    assert [d.nets for d in subckt.devices] == [
        ["b", "A", "p1", "VDDA"], ["p1", "VSSA", "VDDA", "VDDA"], ["b", "A", "VSSA", "VSSA"],
        ["A", "b", "p2", "VDDA"], ["p2", "VSSA", "VDDA", "VDDA"]]
    assert (subckt.devices[4].w, subckt.devices[4].l) == (2.0, 0.5)


def test_wide_devices_get_two_fingers():
    wide = layout.Device("xa", "sky130_fd_pr__pfet_01v8", ["d", "g", "s", "b"], 4.5, 0.25)
    narrow = layout.Device("xb", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], 0.84, 0.15)
    cap = layout.Device("xc", "sky130_fd_pr__cap_mim_m3_1", ["t", "b"], 3.4, 3.4)
    assert [layout.fingers(d) for d in (wide, narrow, cap)] == [2, 1, 1]
    assert layout.device_cell_name(wide) == "pfet_01v8_w4p5_l0p25_nf2"


def test_mirrored_cell_ports_land_at_mirrored_x():
    child = layout.Drawn(layout.gdstk.Cell("child"), {"A": (1.2, 3.0), "B": (-0.4, 3.0)}, 3.0)
    top = layout.gdstk.Cell("top")
    plain = layout.place_cell(top, child, (10.0, -3.0))
    mirrored = layout.place_cell(top, child, (-10.0, -3.0), mirrored=True)
    assert plain == {"A": (11.2, 0.0), "B": (9.6, 0.0)}
    assert mirrored == {"A": (-11.2, 0.0), "B": (-9.6, 0.0)}


def test_instance_nets_follow_the_parent_schematic(tmp_path):
    library = layout.Library.__new__(layout.Library)
    library.subckts = {
        "pair": layout.read_subckt("pair", write(tmp_path, RING.replace("x1 A b VDDA VSSA half\n", "")
                                                  .replace("x2 b A VDDA VSSA half\n", "xh b A VDDA VSSA other\n"))),
        "other": layout.Subckt("other", ["IN", "OUT", "VDDA", "VSSA"], [], []),
    }
    assert layout.instance_nets(library, "pair", "xh") == {"IN": "b", "OUT": "A", "VDDA": "VDDA", "VSSA": "VSSA"}
    with pytest.raises(ValueError, match="no instance"):
        layout.instance_nets(library, "pair", "xq")


GATES = """* a parametrised gate drawn flat
.subckt inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l}
.ends
.subckt chain IN OUT VDDA VSSA
x1 IN mid VDDA VSSA inv
x2 mid OUT VDDA VSSA inv wp=2*0.42 l=1.5
.ends
"""


def test_reader_sets_a_gate_parameters_from_its_instance(tmp_path):
    subckt = layout.read_subckt("chain", write(tmp_path, GATES))
    sizes = {d.name: (d.w, d.l) for d in subckt.devices}
    assert sizes == {"xn1": (0.42, 0.15), "xp1": (0.84, 0.15), "xn2": (0.42, 1.5), "xp2": (0.84, 1.5)}
    assert subckt.devices[2].nets == ["OUT", "mid", "VSSA", "VSSA"]
