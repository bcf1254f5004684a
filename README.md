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

Every figure below is from transistor-level schematic runs (estimated wire loads, no layout yet) of `signoff run signoff/hestoa.toml`, unless it names another run.

RESULTS_TABLE

Rows of the specification that are not met or not built yet stand in `signoff/pending`, which CI prints.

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

CPU_TABLE
