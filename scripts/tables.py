#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from runs import DEFAULT_CODES  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
DCO = ROOT / "circuits/dco.spice"
REPLICA = ROOT / "circuits/replica_bias.spice"

SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
TEMPERATURES = (-40, 27, 125)
CORNERS = (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 125))
REFERENCES = (6e-6, 8e-6, 10e-6, 12e-6, 15e-6, 18e-6)
NOMINAL_REFERENCE = 10e-6
CTL = format(DEFAULT_CODES[0], "04b")
STAGE = 2

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ROLES = ("starve_nmos", "starve_pmos", "switch_nmos", "switch_pmos")
DEVICE_PARAMETERS = ("id", "gm", "gds", "vdsat", "vth")

# the knee is the highest VDS below VDD/2 at which gds has risen to this
# multiple of its value at VDD/2. Margins are taken against the larger of
# the knee and BSIM's vdsat.
KNEE_FACTOR = 2.0

STEP = 0.01
TRAN_STEP = "20p"
TRAN_STOP = 42e-9
INPUT_RISE = 2e-9
INPUT_FALL = 22e-9


def temperature_tag(temperature):
    return f"m{-temperature}" if temperature < 0 else f"p{temperature}"


def current_tag(current):
    return f"{current * 1e6:g}u"


def vector(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def read_subckt(path, name):
    elements, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and elements:
            elements[-1].extend(line[1:].split())
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside:
            elements.append(words)
    if not elements:
        raise SystemExit(f"no subckt {name} in {path}")

    # a subcircuit of the same file flat, named as scripts/layout.py reads it
    ports = {words[1].lower(): words[2:] for words in map(str.split, path.read_text().splitlines())
             if words and words[0].lower() == ".subckt"}
    flat = []
    for words in elements:
        model = words[-1].lower()
        if not (words[0].lower().startswith("x") and model in ports and model != name):
            flat.append(words)
            continue
        suffix = words[0][1:]
        nets = dict(zip(ports[model], words[1:-1]))
        for inner in read_subckt(path, model):
            end = next(index for index, word in enumerate(inner) if word.startswith("sky130_fd_pr__"))
            flat.append([inner[0] + suffix, *(nets.get(net, net + suffix) for net in inner[1:end]), *inner[end:]])
    return flat


def is_mosfet(words):
    return words[0].lower().startswith("x") and len(words) > 5 and words[5] in (NFET, PFET)


def size(words, key):
    for word in words[6:]:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    raise SystemExit(f"{words[0]} has no {key}")


class Stage:
    def __init__(self, elements, number):
        output, drain, source = f"n{number}", f"p{number}", f"s{number}"
        rename = {f"n{number - 1}": "in", output: "out", drain: "p", source: "s"}
        own = {output, drain, source}
        lines, trims = [], set()

        # stage devices, then capacitors and trim units on its output
        for words in elements:
            if is_mosfet(words):
                d, g, s = words[1:4]
                if d == s and g == output:
                    trims.add(d)
                    lines.append(words)
                elif d != s and (d in own or s in own):
                    lines.append(words)
            elif output in words[1:3]:
                lines.append(words)

        # inverters that drive the trim units' channels
        for words in elements:
            if is_mosfet(words) and words[1] in trims and words[1] != words[3]:
                lines.append(words)

        self.lines = [[rename.get(word, word) for word in words] for words in lines]
        self.devices = {}
        for words in self.lines:
            if not is_mosfet(words):
                continue
            kind = "nmos" if words[5] == NFET else "pmos"
            gate = words[2]
            if gate in ("VBN", "VBP"):
                self.devices[f"starve_{kind}"] = words
            elif gate == "in":
                self.devices[f"switch_{kind}"] = words
            elif gate == "VTUNE":
                self.devices[f"tune_{kind}"] = words
        for role in ROLES:
            if role not in self.devices:
                raise SystemExit(f"stage {number} of {DCO.name} has no {role}")

    def subckt(self):
        body = "\n".join(" ".join(words) for words in self.lines)
        return (
            ".subckt stage in out VBN VBP VTUNE VDDA VSSA CTL0 CTL1 CTL2 CTL3\n"
            f"{body}\n"
            ".ends stage\n"
        )

    def width(self, role):
        return size(self.devices[role], "w")

    def instance(self, role, drain, gate, source, bulk, name=None):
        words = self.devices[role]
        return " ".join([name or words[0], drain, gate, source, bulk] + words[5:])


def control(lines):
    head = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(head + lines + ["quit", ".endc", ".end", ""])


def gmid_deck(stage, process, folder):
    vdd = SUPPLY[process]
    half = round(vdd / 2, 3)
    names = {role: f"x{role}" for role in ROLES}
    models = {role: stage.devices[role][5] for role in ROLES}
    sweep = [vector(names[role], models[role], parameter) for role in ROLES for parameter in DEVICE_PARAMETERS]
    knee = [vector(names[role], models[role], "gds") for role in ROLES]

    # pmos gate and drain are referred to VDD, so one sweep drives all four devices
    text = [
        f"gm/ID of the starved stage's devices, {process}",
        f".lib {MODELS} {process}",
        f"vdd vdd 0 {vdd}",
        "vgs gate 0 0",
        f"vds drain 0 {half}",
        "egate pgate vdd gate 0 -1",
        "edrain pdrain vdd drain 0 -1",
        stage.instance("starve_nmos", "drain", "gate", "0", "0", names["starve_nmos"]),
        stage.instance("switch_nmos", "drain", "gate", "0", "0", names["switch_nmos"]),
        stage.instance("starve_pmos", "pdrain", "pgate", "vdd", "vdd", names["starve_pmos"]),
        stage.instance("switch_pmos", "pdrain", "pgate", "vdd", "vdd", names["switch_pmos"]),
        "",
    ]
    commands = ["save gate drain " + " ".join(sweep)]
    for temperature in TEMPERATURES:
        tag = f"{process}_{temperature_tag(temperature)}"
        commands += [
            f"option temp={temperature}",
            f"dc vgs 0 {vdd} {STEP}",
            f"wrdata {folder / f'gmid_{tag}.dat'} " + " ".join(sweep),
            f"dc vds 0 {half} {STEP} vgs 0 {vdd} {2 * STEP}",
            f"wrdata {folder / f'knee_{tag}.dat'} v(gate) " + " ".join(knee),
        ]
    return "\n".join(text) + "\n" + control(commands)


def transient_vectors(stage):
    vectors = {"a": "a", "b": "b", "s": "xb.s", "p": "xb.p", "vbn": "VBN", "vbp": "VBP"}
    for role, side in (("starve_nmos", "n"), ("starve_pmos", "p")):
        words = stage.devices[role]
        for parameter in ("id", "gm", "vdsat"):
            vectors[f"{parameter}_{side}"] = vector(f"xb.{words[0]}", words[5], parameter)
    if "tune_nmos" in stage.devices:
        words = stage.devices["tune_nmos"]
        vectors["id_tune"] = vector(f"xb.{words[0]}", words[5], "id")
    return vectors


def stage_deck(stage, process, folder):
    vdd = SUPPLY[process]
    half = round(vdd / 2, 3)
    bits = dict(zip(("CTL3", "CTL2", "CTL1", "CTL0"), CTL))
    ports = "VBN VBP VTUNE VDDA VSSA CTL0 CTL1 CTL2 CTL3"
    transient = list(transient_vectors(stage).values())
    curves = [vector("xtn", NFET, "id"), vector("xtn", NFET, "gds"),
              vector("xtp", PFET, "id"), vector("xtp", PFET, "gds")]

    text = [
        f"starved stage delay, {process}",
        f".lib {MODELS} {process}",
        f".include {REPLICA}",
        "",
        stage.subckt(),
        f"vdd VDDA 0 {vdd}",
        "vss VSSA 0 0",
        f"vtune VTUNE 0 {vdd / 2:g}",
        *[f"v{name.lower()} {name} 0 {vdd * int(bit):g}" for name, bit in bits.items()],
        f"iref VDDA IREF {NOMINAL_REFERENCE:g}",
        "xbias IREF VBN VBP VDDA VSSA replica_bias",
        "",
        "* a shapes the edge, b is measured, c and d load it like the ring",
        f"vin in 0 pulse(0 {vdd} {INPUT_RISE:g} 50p 50p {INPUT_FALL - INPUT_RISE:.4g} 100n)",
        f"xa in a {ports} stage",
        f"xb a b {ports} stage",
        f"xc b c {ports} stage",
        f"xd c d {ports} stage",
        "",
        "* starve devices on the stage's own bias, for their output curves",
        "vdsn tdn 0 0",
        "vsdp VDDA tdp 0",
        stage.instance("starve_nmos", "tdn", "VBN", "VSSA", "VSSA", "xtn"),
        stage.instance("starve_pmos", "tdp", "VBP", "VDDA", "VDDA", "xtp"),
        "",
    ]
    commands = ["save " + " ".join(transient + ["tdn", "tdp"] + curves)]
    for temperature in TEMPERATURES:
        commands.append(f"option temp={temperature}")
        for current in REFERENCES:
            tag = f"{process}_{temperature_tag(temperature)}_{current_tag(current)}"
            commands += [
                f"alter @iref[dc] = {current:g}",
                f"tran {TRAN_STEP} {TRAN_STOP:g} 0 {TRAN_STEP}",
                f"wrdata {folder / f'stage_{tag}.dat'} " + " ".join(transient),
                f"dc vdsn 0 {half} {STEP / 2}",
                f"wrdata {folder / f'curve_n_{tag}.dat'} " + " ".join(curves[:2]),
                f"dc vsdp 0 {half} {STEP / 2}",
                f"wrdata {folder / f'curve_p_{tag}.dat'} " + " ".join(curves[2:]),
            ]
    return "\n".join(text) + "\n" + control(commands)


def run(deck):
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    failed = [line.strip() for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode or failed:
        raise SystemExit(f"{deck.name} failed, see {log}: {failed[:3]}")
    return deck.name, time.monotonic() - start


def load(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not data.size:
        raise SystemExit(f"{path} holds no data")
    return data


def knee(vds, gds):
    limit = KNEE_FACTOR * gds[-1]
    above = np.nonzero(gds >= limit)[0]
    if not above.size:
        return 0.0
    i = above[-1]
    if i == len(vds) - 1:
        return vds[i]
    a, b = math.log(gds[i]), math.log(gds[i + 1])
    return vds[i] + (vds[i + 1] - vds[i]) * (a - math.log(limit)) / (a - b)


def knees(path):
    data = load(path)
    vds, gates = data[:, 0], data[:, 1]
    count = int(np.sum(np.isclose(gates, gates[0])))
    vds = vds[:count]
    shaped = data[:, 2:].reshape(-1, count, len(ROLES))
    values = shaped.transpose(2, 0, 1)
    table = {}
    for role, block in zip(ROLES, values):
        table[role] = np.array([knee(vds, np.abs(row)) for row in block])
    return gates[::count], table


def gmid_tables(stage, folder):
    rows = {role: [] for role in ROLES}
    for process in ("tt", "ss", "ff"):
        vdd = SUPPLY[process]
        for temperature in TEMPERATURES:
            tag = f"{process}_{temperature_tag(temperature)}"
            data = load(folder / f"gmid_{tag}.dat")
            gate = data[:, 0]
            knee_gate, knee_table = knees(folder / f"knee_{tag}.dat")
            count = len(DEVICE_PARAMETERS)
            for index, role in enumerate(ROLES):
                columns = np.abs(data[:, 1 + index * count:1 + (index + 1) * count])
                current, gm, gds, vdsat, vth = columns.T
                with np.errstate(divide="ignore", invalid="ignore"):
                    gm_id, gain = gm / current, gm / gds
                knee_at = np.interp(gate, knee_gate, knee_table[role])
                width = stage.width(role)
                for i in range(len(gate)):
                    rows[role].append({
                        "process": process, "vdd_v": vdd, "temp_c": temperature,
                        "vds_v": round(vdd / 2, 3), "vgs_v": round(gate[i], 4),
                        "id_ua": current[i] * 1e6, "id_w_ua_per_um": current[i] * 1e6 / width,
                        "gm_us": gm[i] * 1e6, "gm_id_per_v": gm_id[i], "gds_us": gds[i] * 1e6, "gm_gds": gain[i],
                        "vth_v": vth[i], "vdsat_v": vdsat[i], "vds_knee_v": knee_at[i],
                    })
    for role in ROLES:
        write_csv(folder / f"gmid_{role}.csv", rows[role])
    return rows


def crossing(t, v, level, rising, after):
    d = (v - level) if rising else (level - v)
    found = np.nonzero((t[:-1] >= after) & (d[:-1] < 0) & (d[1:] >= 0))[0]
    if not found.size:
        return float("nan")
    i = found[0]
    return t[i] + (t[i + 1] - t[i]) * -d[i] / (d[i + 1] - d[i])


def curve_point(path, vds):
    data = load(path)
    sweep, current, gds = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 2])
    return float(np.interp(vds, sweep, current)), knee(sweep, gds)


def stage_row(stage, folder, process, temperature, current):
    vdd = SUPPLY[process]
    half = vdd / 2
    tag = f"{process}_{temperature_tag(temperature)}_{current_tag(current)}"
    data = load(folder / f"stage_{tag}.dat")
    t = data[:, 0]
    trace = dict(zip(transient_vectors(stage), data[:, 1:].T))
    a, b = trace["a"], trace["b"]

    def at(time_point, name):
        return float(np.interp(time_point, t, np.abs(trace[name])))

    # b rises after the input's rising edge and falls after its falling edge
    a_fall = crossing(t, a, half, False, INPUT_RISE)
    b_rise = crossing(t, b, half, True, INPUT_RISE)
    a_rise = crossing(t, a, half, True, INPUT_FALL)
    b_fall = crossing(t, b, half, False, INPUT_FALL)
    rise_time = crossing(t, b, 0.8 * vdd, True, INPUT_RISE) - crossing(t, b, 0.2 * vdd, True, INPUT_RISE)
    fall_time = crossing(t, b, 0.2 * vdd, False, INPUT_FALL) - crossing(t, b, 0.8 * vdd, False, INPUT_FALL)

    # nmos figures at the falling mid-swing, pmos figures at the rising one
    bias_n, knee_n = curve_point(folder / f"curve_n_{tag}.dat", half)
    bias_p, knee_p = curve_point(folder / f"curve_p_{tag}.dat", half)
    vds_n, vds_p = at(b_fall, "s"), vdd - at(b_rise, "p")
    id_n, id_p = at(b_fall, "id_n"), at(b_rise, "id_p")
    vdsat_n, vdsat_p = at(b_fall, "vdsat_n"), at(b_rise, "vdsat_p")
    return {
        "process": process, "vdd_v": vdd, "temp_c": temperature, "iref_ua": current * 1e6,
        "vbn_v": at(0, "vbn"), "vbp_v": at(0, "vbp"),
        "istarve_n_ua": bias_n * 1e6, "istarve_p_ua": bias_p * 1e6,
        "delay_ps": (b_fall - a_rise + b_rise - a_fall) / 2 * 1e12,
        "delay_fall_ps": (b_fall - a_rise) * 1e12, "delay_rise_ps": (b_rise - a_fall) * 1e12,
        "fall_20_80_ps": fall_time * 1e12, "rise_20_80_ps": rise_time * 1e12,
        "slope_fall_v_per_ns": 0.6 * vdd / fall_time * 1e-9, "slope_rise_v_per_ns": 0.6 * vdd / rise_time * 1e-9,
        "id_n_ua": id_n * 1e6, "id_tune_ua": at(b_fall, "id_tune") * 1e6 if "id_tune" in trace else 0.0,
        "id_w_n_ua_per_um": id_n * 1e6 / stage.width("starve_nmos"),
        "gm_id_n_per_v": at(b_fall, "gm_n") / id_n, "vds_n_v": vds_n, "vdsat_n_v": vdsat_n, "knee_n_v": knee_n,
        "margin_n_v": vds_n - max(vdsat_n, knee_n),
        "id_p_ua": id_p * 1e6, "id_w_p_ua_per_um": id_p * 1e6 / stage.width("starve_pmos"),
        "gm_id_p_per_v": at(b_rise, "gm_p") / id_p, "vsd_p_v": vds_p, "vdsat_p_v": vdsat_p, "knee_p_v": knee_p,
        "margin_p_v": vds_p - max(vdsat_p, knee_p),
    }


def stage_table(stage, folder):
    rows = [stage_row(stage, folder, process, temperature, current)
            for process in ("tt", "ss", "ff") for temperature in TEMPERATURES for current in REFERENCES]
    write_csv(folder / "stage_delay.csv", rows)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def operating_point(rows, process, temperature):
    for row in rows:
        if (row["process"], row["temp_c"]) == (process, temperature) \
                and math.isclose(row["iref_ua"], NOMINAL_REFERENCE * 1e6):
            return row
    raise SystemExit(f"no operating point at {process}, {temperature} C")


def summary(rows):
    print(f"starve devices at mid-swing, IREF {NOMINAL_REFERENCE * 1e6:g} uA, CTL {CTL}")
    print(f"{'corner':8} {'device':6} {'delay ps':>8} {'ID uA':>6} {'gm/ID':>6} {'VDSAT':>6} {'knee':>6} "
          f"{'VDS':>6} {'margin':>7}  saturated")
    for corner, process, temperature in CORNERS:
        row = operating_point(rows, process, temperature)
        for kind, side in (("nmos", "n"), ("pmos", "p")):
            vds = row["vds_n_v"] if side == "n" else row["vsd_p_v"]
            margin = row[f"margin_{side}_v"]
            print(f"{corner:8} {kind:6} {row['delay_ps']:8.0f} {row[f'id_{side}_ua']:6.1f} "
                  f"{row[f'gm_id_{side}_per_v']:6.1f} {row[f'vdsat_{side}_v']:6.3f} {row[f'knee_{side}_v']:6.3f} "
                  f"{vds:6.3f} {margin:7.3f}  {'yes' if margin > 0 else 'no'}")


def plot(stage, gmid, stage_rows, path):
    try:
        import matplotlib
    except ImportError:
        print("matplotlib is missing (pip install matplotlib), no plot written", file=sys.stderr)
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    traces = (("tt", -40, "tab:blue", "-"), ("tt", 125, "tab:red", "-"),
              ("ss", -40, "tab:blue", "--"), ("ff", 125, "tab:red", "--"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, role, side in ((axes[0], "starve_nmos", "n"), (axes[1], "starve_pmos", "p")):
        for process, temperature, colour, style in traces:
            points = [row for row in gmid[role] if row["process"] == process and row["temp_c"] == temperature
                      and row["id_w_ua_per_um"] > 1e-3]
            axis.semilogx([row["id_w_ua_per_um"] for row in points], [row["gm_id_per_v"] for row in points],
                          color=colour, linestyle=style, linewidth=1.2,
                          label=f"{process} {SUPPLY[process]:g} V {temperature} C")
            point = operating_point(stage_rows, process, temperature)
            axis.plot(point[f"id_w_{side}_ua_per_um"], point[f"gm_id_{side}_per_v"], marker="o", color=colour,
                      markerfacecolor="white" if style == "--" else colour, markersize=7)
        words = stage.devices[role]
        title = f"starve {role.split('_')[1]}, W/L = {size(words, 'w'):g}/{size(words, 'l'):g}"
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_xlim(1e-3, 1e3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8, loc="lower left")
    note = f"curves at VDS = VDD/2, dots at the stage's mid-swing with IREF {NOMINAL_REFERENCE * 1e6:g} uA"
    figure.text(0.5, 0.01, note, ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/tables")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc/starve_tables.png")
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    stage = Stage(read_subckt(DCO, "dco"), STAGE)
    decks = []
    for name, writer in (("stage", stage_deck), ("gmid", gmid_deck)):
        for process in ("tt", "ss", "ff"):
            deck = folder / f"{name}_{process}.sp"
            deck.write_text(writer(stage, process, folder))
            decks.append(deck)

    # at most two runs at once, with the long stage decks first
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, seconds in pool.map(run, decks):
            print(f"{name}: {seconds:.0f} s")

    gmid = gmid_tables(stage, folder)
    rows = stage_table(stage, folder)
    plot(stage, gmid, rows, arguments.plot.resolve())
    summary(rows)
    print(f"tables in {folder}, {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
