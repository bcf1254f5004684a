# Hestoa

Hestoa is a cyclic Vernier time-to-digital converter hard macro for SKY130 (sky130A, 1.8 V devices). It timestamps a received pulse against the reference edge of an impulse-radio ranging transceiver, over at least 300 ns with a trimmed LSB near 390 ps, and gives a 13-bit word of an edge bit, 5 coarse bits and 7 fine bits.

START starts a slow DCO and STOP a fast one. Both are five-stage current-starved rings enabled at their last stage, so each starts one stage delay after its enable. The coarse count ends on the arbiter's decision at the fast DCO's own first edge rather than on STOP, so the startup times of the two rings cancel at every multiple of the slow period (startup-time correction, after "A Cyclic Vernier Two-Step TDC for High Input Range Time-of-Flight Sensor Using Startup Time Correction Technique", section 2.A). The interval is rebuilt as

    T = (NC - 1) Ts + EDGE Th + (NF - 1/2) tau,    tau = Ts - Tf

with Ts and Tf the periods timed from each DCO's first edge and Th the slow DCO's high time.

```
           +-------------+  ENS  +-----------+ OSCS  +----------------------------+  CNC
 START --->| edge_pulse  |------>| dco (slow)|------>| arbiter  align_logic       |------> +------------+
           +-------------+       +-----------+       |          align_dummy       |  CNF   | controller | --> DOUT<12:0>
           +-------------+  ENF  +-----------+ OSCF  |     (align_detector)       |------> | (Verilog,  | --> DONE, OVF
 STOP  --->| edge_pulse  |------>| dco (fast)|------>|                            | DETECT |  d_cosim)  |
           +-------------+       +-----------+       +----------------------------+------> +------------+
                  ^                 ^     ^                        ^                             |
                  |           VBN, VBP from replica_bias (IREF)    |                             |
                  +------------------------------------------------+------------- RUN -----------+
```

## Results

Every figure below is from transistor-level schematic runs (estimated wire loads, no layout yet) of one `signoff run signoff/hestoa.toml` made on 2026-12-21, unless it names another run. The trim rows are at 1.8 V and 27 C with each corner's process, and their drift figures over 1.62 and 1.98 V and -40 and 125 C with the code chosen there (CTL_S 1101 and CTL_F 0010 at every process corner). The columns ss_cold and ff_hot are the sign-off corners (ss, 1.62 V, -40 C and ff, 1.98 V, 125 C).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion, four back-to-back inputs (`convert_typical`) | 1 LSB | 0.40 LSB | | | transistors, sequence bench |
| Conversion at 150.3 ns (`convert`) | 1 LSB | 0.001 LSB | 0.33 LSB | 0.27 LSB | transistors, convert bench |
| Range, 31 Ts from the first edges | 300 ns min | 386 ns | 486 ns | 356 ns | transistors, range bench |
| Overflow after a 300 ns input | 0 | 0 | 0 | 0 | transistors, range bench |
| Code error at Ts and 2Ts, 0 and 0.1 ns either side | 1 LSB | 0.55 LSB | 0.54 LSB | 0.55 LSB | transistors, code_error bench (specified on the extracted core) |
| Trimmed LSB at 1.8 V and 27 C | 350 to 430 ps | 387 ps | 393 ps | 382 ps | transistors, trim bench |
| Lowest LSB over supply and temperature with that code | 300 ps min | 348 ps | 348 ps | 349 ps | transistors, trim bench |
| Highest LSB over supply and temperature with that code | 500 ps max | 432 ps | 432 ps | 433 ps | transistors, trim bench |
| Smallest full scale over supply and temperature (project row `range_ends`) | 300 ns min | 355 ns | 406 ns | 313 ns | transistors, trim bench |
| Arbiter decision threshold, mean and 3 sigma of 30 mismatch samples | 40 ps | -5.9 to +5.4 ps | | | transistors, skew bench (specified extracted) |
| Average analog power, 300 ns input | 0.55 mW | 0.207 mW | | | transistors, range bench |
| Enable to first output edge, worse DCO | 2.5 ns | 1.54 ns | 2.03 ns | 1.21 ns | transistors, startup bench |
| INL, spread, agreement, DNL | | not built | | | model |
| Logic bench, reset test, flow | | not built | | | logic |

Other figures of the same runs: Ts 12.44 ns, Tf 12.06 ns, Th 6.37 ns and tau 387 ps at tt with the default codes (convert bench). The startup mismatch of the two DCOs is under 5 ps at every corner, and the first period lies 18 to 26 ps from the settled one (startup bench).

Rows of the specification that are not met or not built yet stand in `signoff/pending`, which CI prints.

## Crossing sweep

`make sweep` steps the lag between an OSCF rising edge and an OSCS rising edge (the rising threshold) or falling edge (the falling threshold) in 1 ps steps from -30 to +30 ps, at the first OSCF edge of a conversion and at a later one, and checks that NC, EDGE and NF rebuild the interval within 1 LSB. The detector and the controller are the real ones, and OSCS and OSCF come from square waves through DCO-sized inverters, because the whole converter would take hours for the 244 conversions. It prints the narrowest CNC pulse against the kit flop's minimum clock pulse width, and DETECT's margins around CNF's falling edge.

At tt (run of 2026-12-21 on the committed circuits, transistors, 244 conversions, 31 CPU minutes) every point rebuilds within 1 LSB, the worst at 0.51 LSB:

| Case | Where the code changes | Worst error |
|---|---|---|
| Rising threshold, first OSCF edge | between -0.1 and +0.9 ps | 0.50 LSB |
| Falling threshold, first OSCF edge | between -3.7 and -2.7 ps, and back and forth between +0.3 and +2.5 ps | 0.51 LSB |
| Rising threshold, later OSCF edge | between -0.1 and +0.9 ps | 0.50 LSB |
| Falling threshold, later OSCF edge | between -5.7 and -4.7 ps | 0.51 LSB |

Near the first falling threshold the decision is not monotonic over about 6 ps, and each of the two codes that it gives rebuilds within 0.51 LSB. That decision is also not repeatable: in other runs of the sweep the same lag, up to 8 ps past the crossing, gave the other decision, because a short overlap of the slow grant and the window leaves the SEEN node near its trip point. The same node dips to 1.28 V by charge sharing at each OSCF edge. Both stand in `signoff/pending`. The narrowest CNC pulse is 6.25 ns, against a minimum clock pulse width of 0.36 ns for sky130_fd_sc_hd__dfrtp_1 in the kit's ss, 1.60 V, -40 C Liberty. DETECT settles at least 5.25 ns before CNF falls and holds at least 6.73 ns after it. The sweep has not been run at ss_cold.

![crossing sweep at tt](doc/sweep.png)

## Use

A few intervals converted at typical, with codes and rebuilt times (several minutes of simulation):

    make demo

The test command, which CI runs (unit tests, then the sign-off of every configuration in `signoff/`):

    make test

`signoff` is a required tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other targets: `make tables` (gm/ID and delay tables of the starve devices at -40 and 125 C, in `build/tables/`, plot in `doc/starve_tables.png`), `make cosim` (the controller for ngspice's d_cosim).

Required tools: ngspice 45 with d_cosim, Verilator, Python 3.11 with NumPy and pytest, the SKY130 PDK under `PDK_ROOT` (sky130A), and `signoff`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One leaf cell a file (hand-written SPICE on sky130_fd_pr), and the parents `align_detector` and `hestoa_core` |
| `rtl/` | The controller and its d_cosim top |
| `benches/` | ngspice decks, the trim command bench and the figures script |
| `hestoa/` | Python: waveform measurement, rebuild formula, conversions read from a run, trim procedure |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests, `cases/` (decks written here) and `faults/` (planted bugs) |
| `doc/` | Design review, design failures, plots |

## CPU time

The whole converter runs at about 0.33 CPU seconds a simulated ns on one core (the convert bench, 920 ns in about 5 minutes at tt with nothing else running; `.tran` with a 20 ps step, which moved the period by 0.3 ps against a 5 ps step). A whole `signoff run` took 38 minutes on 8 cores shared with other simulations (its spec check 33 minutes), and `.ci/run` on a clean clone about 36 minutes, its longest runs being the sequence bench (about 1.7 us simulated) and the range and convert benches at each corner.

| Bench | Simulated | CPU per run |
|---|---|---|
| startup | 110 ns | about 1 min |
| convert | 920 ns | about 5 min |
| sequence | about 1.7 us | about 10 min |
| range | 1060 ns | about 6 min |
| code_error | DCO pair and six conversions, about 1.6 us | about 9 min |
| trim | four to ten pair runs of 75 ns, eight conversions, four pair runs | about 10 min |
| skew | nine 10.5 ns runs a sample, 30 samples | about 50 s a sample |
