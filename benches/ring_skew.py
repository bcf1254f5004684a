"""Decision threshold of one alignment element, driven with the drawn rings' own edges.

One pair run of the extracted analog part at the default codes, START and STOP
together, records both rings' outputs. The detector (the extracted arbiter,
the falling element with its input stages, and align_logic with the wiring
between them) is then driven at OSCS and OSCF through 300 ohm with those
waveforms, the fast ring's moved in time so that its first rising edge lags
the slow ring's second rising edge (`rise`, the arbiter) or second falling
edge (`fall`, the falling element). The lag where DETECT flips is bisected to
0.4 ps within 100 ps either side, DETECT read 5 ns after the OSCF edge as
benches/thresholds.sp reads it, and printed as the lag at the pins between the
mid-supply crossings. Under a mismatch sample both simulations draw that
sample's seed, the pair run for the rings' edges and the detector deck for
the elements' devices.
"""

import argparse

import numpy as np

from runs import DEFAULT_CODES, ROOT, pair_runs, show, signoff_setup, simulate
from hestoa import waveform

CTL_S, CTL_F = DEFAULT_CODES

# the slow ring's edge that the first OSCF edge meets, and how long the pair
# run must last to hold it at ss_cold with a 3 sigma slow sample
EDGES = {"rise": ("rise", 28e-9), "fall": ("fall", 36e-9)}

DECK = """hestoa {edge} decision threshold with the drawn rings' own edges
{setup}
.include {root}/circuits/align_detector.spice

.param lag_ps=0
.csparam vdd={{vdd}}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* run from a kit buffer, released at 1 ns as in the pair run
vrun run_in 0 pwl(0 0 1n 0 1.1n {{vddd}})
xrun run_in 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* the rings' outputs of the pair run through 300 ohm, OSCF moved by shift_ns + lag_ps
vosc_s drive_s 0 pwl(
+ {slow})
vosc_f drive_f 0 pwl(
+ {fast}) td={{{shift_ns}n+lag_ps*1p}}
rdrive_s drive_s oscs 300
rdrive_f drive_f oscf 300

* the drawn nets from the rings to the elements: hestoa_core's extraction puts
* 17.5 fF on OSCS and 18.8 fF on OSCF, the rings' own output wiring included
cw_oscs oscs 0 17.5f
cw_oscf oscf 0 18.8f

xdet oscs oscf run cnc cnf detect vdda 0 align_detector

* controller input cells
xload_cnc cnc 0 0 vddd vddd cnc_in sky130_fd_sc_hd__buf_2
xload_cnf cnf 0 0 vddd vddd cnf_in sky130_fd_sc_hd__buf_2
xload_detect detect 0 0 vddd vddd detect_in sky130_fd_sc_hd__buf_2

.save v(oscs) v(oscf) v(detect)
* steps up to 50 ps away from the edges: against 20 ps steps the threshold
* moved by 0.01 ps at tt, in two thirds of the time
.tran 5p {end_ns}n 0 50p

.control
set num_threads=1
let half = vdd / 2
let lag = 0
let lag_low = -100
let lag_high = 100
let last_lag = 0
let edge_lag = 0
let sample = 0
let step = 0
while step < 9
  let lag = (lag_low + lag_high) / 2
  alterparam lag_ps = $&lag
  reset
  run
  meas tran oscs_edge when v(oscs)=$&half {edge}=2
  meas tran oscf_edge when v(oscf)=$&half rise=1
  let sample = oscf_edge + 5e-9
  meas tran detect_level find v(detect) at=$&sample
  let edge_lag = (oscf_edge - oscs_edge) * 1e12
  let last_lag = lag
  * OSCS seen high at the OSCF edge sets DETECT: for the rising element that
  * is OSCF late, for the falling one OSCF early
  if detect_level > half
    let {detect_high} = lag
  else
    let {detect_low} = lag
  end
  let step = step + 1
end

if lag_low > -100 & lag_high < 100
  let skew_ps = edge_lag + (lag_low + lag_high) / 2 - last_lag
  echo "skew_ps = $&skew_ps"
else
  echo "threshold outside the window of 100 ps either side of the slow edge"
end
.endc
.end
"""


def thinned(time, value, tolerance=1e-3):
    """The points that a straight line between kept points needs, to `tolerance` volts.

    Each PWL point is a breakpoint, at which ngspice shortens its step, so the
    flat parts of a waveform are kept as few points."""
    keep, anchor = [0], 0
    for point in range(2, len(time)):
        span = slice(anchor + 1, point)
        line = value[anchor] + (value[point] - value[anchor]) * (time[span] - time[anchor]) / (time[point] - time[anchor])
        if np.max(np.abs(line - value[span])) > tolerance:
            anchor = point - 1
            keep.append(anchor)
    keep.append(len(time) - 1)
    return time[keep], value[keep]


def points(time, value):
    """PWL pairs, eight to a continuation line."""
    pairs = [f"{t * 1e9:.5f}n {v:.5g}" for t, v in zip(*thinned(time, value))]
    return "\n+ ".join(" ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8))


def transition_ps(time, value, low, high, after, direction):
    """10 to 90 % time of the first edge of that direction after `after`."""
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    first, second = (ten, ninety) if direction == "rise" else (ninety, ten)
    start = waveform.crossings(time, value, first, direction)
    end = waveform.crossings(time, value, second, direction)
    start, end = start[start > after], end[end > after]
    if not start.size or not end.size:
        raise SystemExit(f"no {direction} edge after {after * 1e9:.3f} ns")
    return (end[0] - start[0]) * 1e12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("edge", choices=sorted(EDGES), help="the slow ring's edge that the first OSCF edge meets")
    edge = parser.parse_args().edge
    direction, end = EDGES[edge]

    setup, folder = signoff_setup()
    run, = pair_runs("rings", CTL_S, CTL_F, [5e-9], end)
    slow_edges = run.slow_rises if direction == "rise" else run.slow_falls
    if slow_edges.size < 2 or run.fast_rises.size < 1:
        raise SystemExit(f"rings: {slow_edges.size} slow {direction} edges and {run.fast_rises.size} fast rises")
    target, first_fast = float(slow_edges[1]), float(run.fast_rises[0])

    signals = waveform.read_wrdata(folder / "rings_0.txt", ("vdda", "start", "stop", "oscs", "oscf"))
    supply = float(np.median(signals["vdda"][1]))
    slow_t, slow_v = signals["oscs"]
    fast_t, fast_v = signals["oscf"]
    show("oscs_transition_ps", transition_ps(slow_t, slow_v, 0.0, supply, target - 1e-9, direction))
    show("oscf_transition_ps", transition_ps(fast_t, fast_v, 0.0, supply, first_fast - 1e-9, "rise"))

    # the fast waveform holds its first value until td, and its first rising
    # edge then meets the slow edge at lag_ps 0
    detect_high, detect_low = ("lag_high", "lag_low") if direction == "rise" else ("lag_low", "lag_high")
    text = DECK.format(edge=direction, setup=setup, root=ROOT, slow=points(slow_t, slow_v),
                       fast=points(fast_t, fast_v), shift_ns=f"{(target - first_fast) * 1e9:.5f}",
                       end_ns=f"{(target + 5.5e-9) * 1e9:.3f}", detect_high=detect_high, detect_low=detect_low)
    log = simulate(f"detector_{edge}", text, folder)
    found = [line for line in log.splitlines() if line.startswith("skew_ps = ")]
    if len(found) != 1:
        raise SystemExit(f"the detector deck printed no threshold: see {folder}/detector_{edge}.log")
    print(found[0])


if __name__ == "__main__":
    main()
