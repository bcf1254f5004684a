# Hestoa

Hestoa is a cyclic Vernier time-to-digital converter hard macro for SKY130 (sky130A, 1.8 V devices). It timestamps a received pulse against the reference edge of an impulse-radio ranging transceiver, over at least 300 ns with a trimmed LSB near 390 ps, and gives a 13-bit word of an edge bit, 5 coarse bits and 7 fine bits.

START starts a slow DCO and STOP a fast one. Both are five-stage current-starved rings enabled at their last stage, so each starts one stage delay after its enable. The coarse count ends on the arbiter's decision at the fast DCO's own first edge rather than on STOP, so the startup times of the two rings cancel at every multiple of the slow period (startup-time correction, after "A Cyclic Vernier Two-Step TDC for High Input Range Time-of-Flight Sensor Using Startup Time Correction Technique", section 2.A). The interval is rebuilt as

    T = (NC - 1) Ts + EDGE Th + (NF - 1/2) tau,    tau = Ts - Tf

with Ts and Tf the periods timed from each DCO's first edge and Th the slow DCO's high time.

```
                          vernier_core (drawn)
           +-------------+  ENS  +--------------------------------------+ GS, GF, FALL_S, FALL_F  +-------------+  CNC
 START --->| edge_pulse  |------>| dco (slow) --OSCS--+--> arbiter      |------------------------>| align_logic |------> +------------+
           +-------------+       |                   +--> align_fall    | OSCS_N, OSCF_B          |             | DETECT | logic      | --> DOUT<12:0>
           +-------------+  ENF  |                   +--> (input stages |------------------------>|             |------> | (Verilog,  | --> DONE, OVF
 STOP  --->| edge_pulse  |------>| dco (fast) --OSCF-+     and falling  |                         +-------------+  CNF   |  d_cosim)  |
           +-------------+       |                         element)     |------------------------------------------------> +------------+
                  ^              +--------------------------------------+                                 ^                    |
                  |           VBN, VBP from replica_bias (IREF)                                          |                    |
                  +--------------------------------------------------------------------------------------+------- RUN ------+
```

The rising threshold (OSCS rising against OSCF rising) is decided by the arbiter inside the drawn core, the falling one (OSCS falling against OSCF rising) by a second copy of the same arbiter in `align_fall`, also inside the core, between OSCS_N (a pass gate and an inverter from OSCS in `align_dummy`) and OSCF_R (two inverters from OSCF in `align_input`). `align_input` also buffers OSCF for align_logic (OSCF_B) and the counter (CNF).

The whole analog part is drawn as one cell, `hestoa_core` (227.5 by 106.7 um, section Layout), with its LEF, and every converter bench simulates it extracted from its layout.

## Results

Every figure below is from `.ci/run` on a clean clone of 3f1d89a (2026-12-24), which runs `signoff run` on each configuration in `signoff/`, unless it names another run. The converter benches simulate the whole analog part `hestoa_core` extracted from its layout: both DCOs, both elements and their input stages, the replica bias, both edge pulse generators and align_logic, with every wire between them. Only the kit's logic cells that stand for the controller's input and output cells are schematics, which is why signoff prints "met on the schematic" for the rows of `signoff/hestoa.toml`. The trim rows and the model's INL and DNL rows are at 1.8 V and 27 C with each corner's process, the drift figures over 1.62 and 1.98 V and -40 and 125 C with the code chosen there, and the other rows at the sign-off corners themselves (tt, ss at 1.62 V and -40 C, ff at 1.98 V and 125 C). The model's rows take every parameter from block simulations of the extracted analog part that their bench runs at that corner (section Model and trim).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion, four back-to-back inputs (`convert_typical`) | 1 LSB | 0.37 LSB | | |
| Conversion at 150.3 ns (`convert`) | 1 LSB | 0.34 LSB | 0.48 LSB | 0.36 LSB |
| Range, 31 Ts from the first edges | 300 ns min | 408 ns | 482 ns | 433 ns |
| Overflow after a 300 ns input | 0 | 0 | 0 | 0 |
| Code error at Ts and 2Ts, 0 and 0.1 ns either side | 1 LSB | 0.56 LSB | 0.51 LSB | 0.60 LSB |
| Trimmed LSB at 1.8 V and 27 C, code from the search on model codes, LSB from the transistor conversions | 350 to 430 ps | 405 ps | 377 ps | 390 ps |
| Lowest LSB over supply and temperature with that code | 300 ps min | 373 ps | 349 ps | 355 ps |
| Highest LSB over supply and temperature with that code | 500 ps max | 468 ps | 418 ps | 474 ps |
| Smallest full scale over supply and temperature (project row `range_ends`) | 300 ns min | 395 ns | 430 ns | 369 ns |
| Arbiter rising threshold with the rings' own edges, mean and 3 sigma of 30 mismatch samples (`arbiter_skew`) | 40 ps | -9.3 to +9.9 ps | -13.5 to +15.3 ps | -7.4 to +7.8 ps |
| Falling threshold with the rings' own edges, mean and 3 sigma of 30 mismatch samples (`arbiter_skew_falling`) | 40 ps | -6.9 to +9.2 ps | -16.4 to +11.0 ps | -10.6 to +1.1 ps |
| Average analog power, 300 ns input | 0.55 mW | 0.433 mW | | |
| Enable to first output edge, worse DCO | 2.5 ns | 2.01 ns | 2.18 ns | 2.05 ns |
| Rising threshold with the rings' own edges, detector alone, nominal (project row) | 20 ps | -0.2 ps | +0.4 ps | +0.2 ps |
| Falling threshold with the rings' own edges, detector alone, nominal (project row) | 20 ps | +1.2 ps | -3.5 ps | -5.0 ps |
| Rising threshold at OSCS and OSCF with the drawn rings' edges (project row `rising_lag`) | 20 ps | +1.0 ps | +1.1 ps | +0.6 ps |
| Falling threshold at OSCS and OSCF with the drawn rings' edges (project row `falling_lag`) | 25 ps | -7.5 ps | -15.9 ps | -8.3 ps |
| Falling threshold, mean and 3 sigma of 30 samples (project row `falling_threshold_mismatch`) | 25 ps | -6.9 to +9.2 ps | | |
| DCO pair, trim margin of the worst of 30 samples (project row) | 0 ps min | +173.9 ps (30 of 30 trimmable) | | |
| DCO pair, sigma/mean of Ts over 30 samples (project row) | 2.32 % | 1.64 % | | |
| First edges of the two rings at the arbiter, drawn core (`signoff/vernier_core.toml`) | 5 ps | +0.2 ps | +0.8 ps | -0.1 ps |
| Enable skew, START to ENS against STOP to ENF, drawn analog part (`signoff/hestoa_core.toml`) | 5 ps | -0.1 ps | -0.1 ps | -0.2 ps |
| Wake-up, IREF's return to a conversion within 1 LSB (project row `wakeup`, section Power) | 1000 ns | 199 ns | 199 ns | 199 ns |
| INL after trim, model (`inl`) | 1.5 LSB rms | 0.067 LSB | 0.059 LSB | 0.057 LSB |
| DNL after trim, model (stretch row `dnl`) | 0.3 LSB rms | 0.090 LSB | 0.107 LSB | 0.113 LSB |
| INL at -40 and 125 C with the words of 27 C, model (stretch row `inl_temperature`) | 3 LSB rms | 0.241 LSB | 0.276 LSB | 0.230 LSB |
| Single-shot spread at 250 ns, model with jitter and wander, an estimate from .noise (`spread`) | 1.2 LSB rms | 0.48 LSB | 0.31 LSB | 0.29 LSB |
| Overflowed conversions of the spread input, model (project row `spread_overflow`) | 0 | 0 | 0 | 0 |
| Rebuilt time after a field refresh at 1.62 and 1.98 V and -40 and 125 C, worst over 0.5 to 300 ns in the end's tau, model (project row `refresh_error`, section Field refresh) | 1 LSB | 0.73 LSB | 0.80 LSB | 0.71 LSB |
| Beat and period counts against the same run's edges and periods, whole converter with the logic (project row `count_error`, section Logic) | 1 count | 0.29 | 0.41 | 0.10 |
| Model against transistor codes at four intervals (`agreement`) | 1 LSB | 0 LSB | 0 LSB | 1 LSB |
| Logic bench failures (`logic_bench`) | 0 | 0 | | |
| Unknown outputs after reset in Icarus (`logic_reset`) | 0 | 0 | | |
| Flow violations (`flow_violations`) | 0 | 0 | | |
| Setup and hold slack at the flow's slow and fast corners, 5 % derate (`flow`) | 0 ns min | 0.333, 0.148 ns | | |
| Logic power from the flow, every clock at its period (stretch, reported) | | 2.881 mW | | |
| Logic power from the flow, one conversion every 10 us (reported, no row) | | 1.609 mW | | |

`signoff/hestoa.toml` met all 32 items of its spec check. The `core_skew` figures are from `signoff run signoff/vernier_core.toml --only spec` at 94b4efb, and the enable skew figures from `signoff run signoff/hestoa_core.toml` at 1cca83f, whose enable paths are the same. The planted faults are caught: the DCO enabled at its first stage fails `startup`, the trim units of bit 3 tied to bit 2's switch fail `spread_overflow`, the ring output rows drawn from the channel's end fail `core_skew`, and the trim registers reset by RST_N and a period run stopped before the window's synchroniser has drained fail `logic_bench`. `pair_ts_spread` reads 1.64 % on the draws of the current extraction, where earlier extractions read 2.21 to 2.44 % (`doc/failures.md`). `signoff/pending` holds the project's own items `startup_kick` and `starve_headroom`, which no row fails, and the parts of the next stage that are not built.

## Matching of the DCO pair

Both rings take their starve currents from one replica bias over shared VBN and VBP lines, so the gate charge that a starting ring pulls off the lines shortens the concurrent periods of both rings alike. The bias mirrors are long 4/2 um units (x6), and the starve devices are 4.5/0.5 um (PMOS) and 1/1 um (NMOS), which brought the spread of a starve current over local mismatch from 5 to 8 % to about 2 %. The trim units are 1.1/0.18 um, for a step of 44.5, 46.1 and 42.8 ps at 1.8 V and 27 C at tt, ss and ff (mean over the codes, `signoff sim signoff/hestoa.toml dco_pair --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.8 --at vddd=1.8 --at temp=27`, extracted core, b7656fa). Every CTL_F step at ss lies between 41.8 and 49.3 ps and the steps are monotonic (the pair deck stepped through every CTL_F code at the same conditions, extracted core). The default codes are CTL_S 1110 and CTL_F 0101 (tau 392 ps at tt), so that the trim can still raise CTL_S. The larger units raise Ts by about 2.6 %, and the range bench reads a full scale of 400, 477 and 418 ns at tt, ss_cold and ff_hot and an analog power of 0.373 mW at tt (`signoff sim signoff/hestoa.toml range --corner tt,ss_cold,ff_hot`, extracted core, b7656fa).

The `dco_pair` bench starts both rings together and prints Ts, Tf, Th, tau and the startup mismatch at the default codes, then tau at the highest (CTL_S 15, CTL_F 0) and lowest (0, 15) codes, in one ngspice run a sample. Its rows hold every one of 30 fixed-seed samples at tt trimmable into 350 to 430 ps (`pair_trim_margin`), and the spread of Ts under (1 - 300/range_ends)/3, so that 31 Ts three sigma below the mean stays above 300 ns at the worst supply and temperature end (`pair_ts_spread`).

| 30 samples at tt (schematic rings, before the drawn core) | First cut | Now |
|---|---|---|
| Ts mean, sigma | 11.79 ns, 16.6 % | 12.52 ns, 2.14 % |
| tau mean, sigma | 400 ps, 320 ps | 398 ps, 126 ps |
| tau lowest, highest | -409 ps, 1061 ps | 83 ps, 665 ps |
| Trimmable into 350 to 430 ps | 23 of 30 | 27 of 30 |
| Startup mismatch, sigma | 126 ps | 42 ps |

On the extracted core the 30 samples give the figures below (`signoff sim signoff/hestoa.toml dco_pair --corner tt --samples 30`). With the earlier 0.88/0.18 um trim units (at 6de23ac, the sizes of the CI run in the results) one sample reached only 265 ps at the highest codes. The extracted netlist lists its devices in another order once the units change, so the same seeds draw other dies and the two columns compare spreads, not samples.

| 30 samples at tt, extracted core | Trim units 0.88/0.18 um, CTL_F 0011 | Trim units 1.1/0.18 um, CTL_F 0101 (b7656fa) |
|---|---|---|
| Ts mean, sigma | 12.58 ns, 2.02 % | 12.91 ns, 2.05 % |
| tau mean, sigma | 387 ps, 115 ps | 405 ps, 119 ps |
| tau lowest, highest | 123 ps, 610 ps | 202 ps, 669 ps |
| tau at the highest codes, lowest | 265 ps | 467 ps |
| tau at the lowest codes, highest | -286 ps | -387 ps |
| Worst trim margin | -85 ps (29 of 30 trimmable) | +117 ps (30 of 30) |
| Startup mismatch, sigma | 44 ps | 57 ps |

The offset between the rings has a sigma of 118 ps in both runs, about as much as the kit's threshold mismatch gives from the starve devices and the switches' trip points. The top codes now reach about 2.8 sigma of it below 350 ps. A step large enough for three sigma would pass 50 ps at ss, and longer PMOS starve devices miss the startup row at ss_cold (`doc/failures.md`).

On the extracted core the first slow and fast periods lie 52 and 48 ps short of the settled ones at tt, and the slow period that spans STOP 37 ps short (`signoff sim signoff/hestoa.toml startup --corner tt,ss_cold,ff_hot`, b7656fa; -3, +11 and +7 ps at ss_cold, -69, -94 and -40 ps at ff_hot), over the architecture's 20 ps budget line. About half is the channel charge that the starve devices give to the bias lines when the ring starts, mostly on VBP. The rest is stage five's internal node, which the static ring leaves charged, so the first output edge comes about 22 ps late while every period after it is the same. The error is common to both rings and cancels in the code to first order, and the code-error rows include it. Four attempts are in `doc/failures.md`, and the item stands in `signoff/pending` (startup_kick).

At the stage's mid-swing the starve devices sit up to 60 mV (NMOS) and 89 mV (PMOS) below the knee of saturation at ss_cold (`make tables`, schematic stage), where their current lies 2.2 and 5.2 % under its saturated value. The loss is common to both rings, and the rows that its spread and drift could move are met. Three resizings are in `doc/failures.md`, and the item stands in `signoff/pending` (starve_headroom).

VTUNE moves Ts at tt from 13.34 to 11.85 ns (+3 and -8 % from its nominal VDDA/2) over 0 to VDDA. Over that range the duty cycle of OSCS stays within 48.5 and 51.5 % at every sign-off corner (`signoff sim signoff/hestoa.toml startup --corner tt,ss_cold,ff_hot --at vtune=0,1`, extracted core, b7656fa: 49.4 and 51.2 % at tt, 48.5 and 49.9 % at ss_cold, 49.4 and 51.5 % at ff_hot), inside the 48 to 52 % that the fine range needs, so the NMOS-only tune is kept. The first edge stays within 2.37 ns there.

## Alignment detector

The first decision is S when C is still high at the delayed OSCF edge, so a slow grant that C counts is always decided as S, and one that arrives later is neither counted nor decided. The decision is a static gate and DETECT a static latch with a clocked keeper, so no dynamic node can lose its level between two OSCF edges. The falling threshold is decided by a second mutual-exclusion element between the inverted OSCS and OSCF, each through its own input stage drawn beside it. Both elements are the same cell, a NAND pair whose regenerating current runs through one cross-coupled PMOS and one cross-coupled NMOS in series (current reuse, after the reference paper, section 2.B). `benches/arbiter_regen.sp` reads a regeneration time constant of 28, 137 and 21 ps and an average current of 6.2, 5.3 and 7.8 uA for each element with both DCOs running, at tt, ss_cold and ff_hot (`signoff sim benches/sweep.toml arbiter_regen --corner tt,ss_cold,ff_hot --schematic`, its inputs through copies of the rings' last output inverter).

`make sweep` steps the lag between an OSCF rising edge and an OSCS rising edge (rising threshold) or falling edge (falling threshold) from -30 to +30 ps, at the first OSCF edge of a conversion and at a later one, and the late falling case out past D + 0.3 ns. It runs the plain deck `benches/detector.sp` of `benches/sweep.toml` through `signoff sim --at lag_ps=...` at tt, ss_cold and ff_hot, with the real detector and controller fed by square waves through DCO-sized inverters, and checks that NC, EDGE and NF rebuild the interval within 1 LSB. The last run (`make sweep SWEEP_STEP=5 SWEEP_JOBS=8` at 6f35cc7, the arbiter, `align_fall` and `align_logic` extracted, with the wiring between them that `hestoa_core` draws, 5 ps steps refined to 1 ps around each change, 278 conversions, 19 minutes on 8 cores) rebuilt every point within 0.54 LSB, and every decision changed exactly once:

| Corner | Rising threshold, first and later edge | Falling threshold, first and later edge | D | Lowest held decision level | Narrowest CNC pulse | DETECT before and after CNF falls |
|---|---|---|---|---|---|---|
| tt | -0.2, -0.2 ps | -5.5, -5.4 ps | 1183 ps | 1.57 V | 5.76 ns | 4.46, 7.49 ns |
| ss_cold | -1.0, -1.0 ps | +12.8, +12.3 ps | 2035 ps | 1.42 V | 4.35 ns | 2.51, 8.75 ns |
| ff_hot | -0.1, -0.1 ps | -10.3, -9.3 ps | 825 ps | 1.70 V | 5.89 ns | 4.80, 6.96 ns |

The narrowest CNC pulse compares with a minimum clock pulse width of 0.36 ns for sky130_fd_sc_hd__dfrtp_1 in the kit's ss, 1.60 V, -40 C Liberty. D, from OSCF to the delayed edge, grew from 967, 1539 and 670 ps with align_logic a schematic (sweep of 18dd097), because the drawn logic loads OSCF_B and every node of the delay. A first run with the window's long stage at 0.5 um read 31.7 LSB off at the rising threshold of the first edge at ss_cold, where a grant resolved 2.1 ns after the edges, and the stage is now 1 um long (`doc/failures.md`).

The falling element and its input stages are drawn together as `align_fall`. OSCS reaches the element as OSCS_N through an always-on pass gate and an inverter (`align_dummy`), and OSCF as OSCF_R through xin and xrise (`align_input`). Both paths first fall through an NMOS (the pass gate's and xin's) and then rise through a PMOS, so their delays follow each other over the corners. The pass gate's NMOS (2.2 um) sets the delay of the OSCS path and centres the threshold, and its inverter is 1.5 times xrise for OSCS_N's heavier load (align_logic's input and the longer wire). The inverted OSCF node carries xrise and the inverter that gives OSCF_B to align_logic, which keeps OSCF_B two inverters from OSCF so that the decision latch closes before OSCS_N rises, and the pass gate's output carries a like gate load. CNF hangs behind xrise on OSCF_R. The dummy loads make both rings drive the same load: `align_dummy` puts a copy of xin's gate on OSCS, and `align_input` a copy of the pass gate with its inverter and gate load, outputs open, on OSCF (without them OSCS's first edge lay 16 to 25 ps behind OSCF's, `core_skew`). xin, xrise and the OSCS path are twice the minimum width, which halved the element's mismatch at ss_cold in scratch runs. Each ring drives its output through three inverters of rising size, the first low-vt, so the edges reach the elements in 0.16 to 0.23 ns from 10 to 90 % over the corners, where one inverter on the ring's slow node gave 0.65 ns at tt and the input stages' threshold mismatch gave the falling element 81 ps at ss_cold (`doc/failures.md`). With the rings' own edges the thresholds read as below (`signoff sim signoff/hestoa.toml skew skew_fall --corner tt,ss_cold,ff_hot --samples 30` at 94b4efb, the whole analog part extracted).

| Corner | Rising, nominal | Rising, mean and 3 sigma of 30 samples | Falling, nominal | Falling, mean and 3 sigma of 30 samples | OSCS rise, OSCS fall, OSCF rise, 10 to 90 % |
|---|---|---|---|---|---|
| tt | -0.2 ps | -9.3 to +9.9 ps | +1.2 ps | -6.9 to +9.2 ps | 173, 157, 184 ps |
| ss_cold | +0.4 ps | -13.5 to +15.3 ps | -3.5 ps | -16.4 to +11.0 ps | 218, 177, 228 ps |
| ff_hot | +0.2 ps | -7.4 to +7.8 ps | -5.0 ps | -10.6 to +1.1 ps | 167, 160, 182 ps |

On a previous version (9dda143, OSCF_B four inverters from OSCF) the decision latch closed after OSCS fell at ss_cold and the rising threshold failed there. The attempts are recorded in `doc/failures.md`.

The `skew` and `skew_fall` benches (`benches/ring_skew.py`) first run the extracted analog part once at the default codes, START and STOP together, and record both rings' outputs. They then drive the extracted elements, their input stages and align_logic (`circuits/align_detector.spice`, with the wiring that `hestoa_core` draws between them) at OSCS and OSCF through 300 Ohm with those waveforms, on the drawn nets' 17.5 and 18.8 fF. The fast ring's waveform is moved so that its first rising edge lags the slow ring's second rising edge (`skew`) or falling edge (`skew_fall`), and the lag between the mid-supply crossings at the pins where DETECT flips is bisected to 0.4 ps within 100 ps, DETECT read 5 ns after the OSCF edge. Under a mismatch sample both simulations draw its seed. `benches/thresholds.sp` measures both thresholds with the drawn rings' own edges on the core fixture, both rings started by START and STOP through the edge pulse generators. In one ngspice run it first times Ts (first-edge timed) and Th with the slow ring alone, then bisects STOP to 0.4 ps within 100 ps either side of Ts and of Ts + Th, reading DETECT 5 ns after the first OSCF edge. At each flip it prints the lag between the two edges at OSCS and OSCF of the core (mid-supply crossings), which the rows `rising_lag` and `falling_lag` hold and which a behavioural model takes, and the offset of the STOP delay against the same run's Ts and Ts + Th. The offset also holds the start-up kick and the first periods, which the model carries in its edge times, so it is compared with the model's prediction and not fed to it. The falling element's own inputs are read as OSCF_R against OSCS_N.

| Corner | Ts, Th | Rising lag, offset | Falling lag, offset | OSCF_R against OSCS_N at the falling flip |
|---|---|---|---|---|
| tt | 13.165, 6.742 ns | +1.0, -48.2 ps | -7.5, -59.6 ps | +1.6 ps |
| ss_cold | 15.538, 8.009 ns | +1.1, -18.6 ps | -15.9, -40.5 ps | +1.5 ps |
| ff_hot | 13.958, 6.909 ns | +0.6, -75.2 ps | -8.3, -88.2 ps | +1.4 ps |

The figures are from the `thresholds` bench (`signoff sim signoff/hestoa.toml thresholds --corner tt,ss_cold,ff_hot` at 94b4efb, the whole analog part extracted). The `skew` benches, which drive the extracted elements alone with the recorded edges through 300 Ohm, read the nominal rising threshold within 1.2 ps of it and the falling one 8.7, 12.4 and 3.3 ps later at tt, ss_cold and ff_hot. A threshold read at mid-supply depends on the edges that drive the detector, and every threshold row reads it with the drawn rings' edges.

![crossing sweep](doc/sweep.png)

## Model and trim

`hestoa/model.py` converts an interval the way the circuit does and returns EDGE, NC and NF. Each ring's rising edges follow its enabling pin by its startup, then by its periods one by one from the first edge until they settle within 1 ps of the settled period, then by the settled period. The slow ring's falling edges follow its rising edges by its high times. When the fast ring starts, the slow ring's edges are moved by the start-up kick, taken on the time after STOP. Every fast edge is decided with the two thresholds (OSCS is seen high when its last rising edge, delayed by the rising threshold, came after its last falling edge, delayed by the falling threshold). NC counts the slow rising edges decided before the first fast edge, EDGE is the inverted first decision, and NF counts the fast edges after the first up to the first whose decision differs. NC reaching 32 or 128 fast edges without a change give an overflow. Jitter is a seeded random walk of each ring's edges, one step a period. Wander scales each ring's periods and high times by one factor a conversion, a part drawn for both rings together plus a part drawn for each.

The parameters come from block simulations that each model bench runs at its own corner on the extracted core (`benches/blocks.py`). Nothing is carried over from an earlier run.

| Parameter | Block simulation |
|---|---|
| Slow startup, periods and high times | `benches/pair.inc` with START at 5 ns and no STOP, 200 ns |
| Fast startup and periods | the same fixture with STOP at 1.125, 1.375, 1.625 and 1.875 first slow periods after START, averaged over the four runs |
| Start-up kick | the slow ring's edges in those four runs against the run without STOP, merged on the time after STOP and interpolated, rising and falling edges apart |
| Rising and falling thresholds | `benches/thresholds.sp`, the lags at OSCS and OSCF |
| Period jitter | `benches/stage_noise.sp`, an estimate from .noise (below) |
| Period wander, common to both rings and apart | the same deck, the band from 100 to 500 kHz split by noise generator (below) |

| Block figure, default codes (`agree` bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled Ts, Th, tau | 12.909 ns, 6.445 ns, 397 ps | 15.395 ns, 7.497 ns, 385 ps | 13.486 ns, 6.775 ns, 462 ps |
| START or STOP to the first edge, slow and fast | 2.172, 2.173 ns | 2.743, 2.744 ns | 1.987, 1.987 ns |
| First period against the settled one, slow and fast | -47.8, -47.2 ps | -19.2, -19.9 ps | -74.8, -73.4 ps |
| Fast periods kept one by one | 1 | 5 | 10 |
| Kick three slow periods after STOP, rising and falling edges | -37.1, -34.9 ps | -18.8, -22.0 ps | -62.1, -59.5 ps |
| Rising and falling thresholds (lags at OSCS and OSCF) | +1.5, +3.0 ps | +2.6, -16.0 ps | +2.3, +2.4 ps |
| Period jitter, estimate from .noise (`jitter` bench) | 5.27 ps | 5.42 ps | 5.78 ps |

The slow ring settles within 1 ps from its second period at every corner. At ss_cold and ff_hot the fast ring's periods scatter by about 1 ps about their settled value through the whole run, as the 40 ps step limit allows, so the model keeps the measured ones.

The jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `benches/stage_noise.sp` instances the ring's stage (`dco_stage` in `circuits/dco.spice`, which the ring instances for stages one to four) on the replica bias with its output at the stage's trip point and its input at either rail, so that the starve current charges the node, and reads the short-circuit noise current of the node through a sense source. The white level is the mean from 1 to 5 GHz, above the flicker corner of the bias lines (near 100 MHz). Each of the ten transitions of a period integrates that noise for about Ts/10, so the period's variance is Ts/4 (S_up/I_up^2 + S_down/I_down^2). The circuits hold no poly resistors, and the bench's 10 kOhm VTUNE resistor adds 0.7 % to the white level.

Below a few MHz the density lies far above the white level (at tt 87 and 153 times at 100 kHz and 22 and 30 times at 1 MHz, pull-up and pull-down, `signoff sim signoff/hestoa.toml stage_noise --corner tt` on 46cc3c6, schematic stage), and it moves whole periods over a conversion. The model takes this part as a wander: a fractional offset of the periods, drawn once a conversion and held through it, from the density integrated between one conversion every 10 us and the longest conversion of about 2 us (100 to 500 kHz). The deck splits the band by the generators of .noise. The shared lines (the replica bias, whose reference diode gives most of it, and the bench's supply and tune resistors) move every stage of both rings alike, so their part is common to both rings. The pull-up and pull-down parts of it are taken as moving together, which the deck cannot tell apart and which is the worse case. The stage's own devices move each stage of each ring on its own, so their part is apart and is averaged over five stages. A common offset moves the code by its share of the interval, and an offset of one ring by its share of that ring's time to the edge that ends the fine count (at tt and 250 ns, 427 ns of slow and fast periods together against the 250 ns interval).

A common offset cancels only while both rings run, so the shared lines' noise counts up to about the inverse of the interval rather than that of the conversion. Weighted with the 250 ns window from 100 kHz up, it reads 1.5 to 1.7 times the effect of the band's common part (the drift row below), so the jitter bench takes the larger of the two as the common wander of its conversions.

| Noise figure at 250 ns, model with the noise of the schematic stage (`jitter` bench in `.ci/run` on a clean clone of ee693a8, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Period jitter | 5.27 ps | 5.42 ps | 5.78 ps |
| Timing sigma of the walks (slow ring to edge NC - 1 + NF, fast ring over NF periods) | 0.087 LSB | 0.084 LSB | 0.059 LSB |
| Common wander of the band from 100 to 500 kHz | 279 ppm | 279 ppm | 254 ppm |
| Shared lines' drift over the 250 ns window from 100 kHz up | 0.278 LSB | 0.278 LSB | 0.227 LSB |
| Wander taken by the conversions, common (from the drift) and apart | 441, 53 ppm | 428, 56 ppm | 420, 48 ppm |
| Wander's effect on the code | 0.283 LSB | 0.285 LSB | 0.229 LSB |
| Spread row, 200 conversions of 250 ns with jitter and wander (codes seen) | 0.50 LSB (2) | 0.34 LSB (3) | 0.44 LSB (2) |
| Spread of 200 inputs dithered within 1 LSB about 250 ns, each against its own input | 0.395 LSB | 0.411 LSB | 0.347 LSB |
| The same without jitter and wander | 0.269 LSB | 0.305 LSB | 0.273 LSB |

The spread row shows where 250 ns falls in its bin as much as the noise (it read 0 LSB at ss_cold without the wander), so the timing sigma and the dithered spread are printed beside it.

The trim procedure sees only tester intervals and codes (`hestoa/trim.py`). It estimates tau from 32 dithered intervals from 0.5 to 11.5 ns, as the inverse of one slope of NF against the interval with an offset for each (EDGE, NC), leaving out overflowed codes. It bisects CTL_F at CTL_S 1110 on that estimate, where a missing or negative estimate counts as below the 390 ps target, so a die whose tau is negative at CTL_F = 8 is still searched toward CTL_F = 0. CTL_S moves by one code when CTL_F ends at 0 more than 20 ps below the target or at 15 more than 20 ps above it, and the search says when it ends at either end of the range. It then fits Ts, Th and tau by least squares from 128 dithered intervals from 0.5 to 300 ns, and stores R = Ts/tau and H = Th/tau with 6 integer and 10 fraction bits. The baseband rebuilds T/tau = (NC - 1) R + EDGE H + NF - 1/2. The trim point also holds the counts of a beat run and a period run (R_b0, H_b0, Ts0) beside the fit's R0, H0 and tau0, for the field refresh.

In CI the search runs on model codes, and the `trim` bench converts eight tester intervals on transistors at the chosen code and reads the trimmed LSB from the periods of the conversions' own run. The `dco_pair` bench runs the same search on each mismatch sample, with a model whose periods at other codes are interpolated between the three codes that the sample's pair run simulates. `make trim-codes` (`benches/trim_codes.toml`) runs the whole search on transistor codes, each evaluation a transient of the 32 tester intervals.

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code chosen on model codes (CTL_S, CTL_F), at 1.8 V and 27 C | 14, 5 | 14, 5 | 14, 5 |
| Tau estimates of the search at CTL_F 8, 4, 6 and 5 | 269, 444, 356, 398 ps | 274, 460, 372, 407 ps | 257, 425, 343, 385 ps |
| Words R and H, fitted from 128 intervals | 32.438, 16.119 | 34.454, 17.123 | 31.297, 15.558 |
| Trimmed LSB on transistors (eight tester intervals at the chosen code) | 394.7 ps | 410.2 ps | 380.0 ps |
| INL and DNL, 0.5 to 300 ns | 0.062, 0.211 LSB | 0.051, 0.199 LSB | 0.064, 0.149 LSB |
| INL at -40 and 125 C with the words of 27 C | 0.173, 0.216 LSB | 0.215, 0.261 LSB | 0.118, 0.217 LSB |
| Spread at 250 ns with jitter and wander (codes seen in 200 conversions) | 0.50 LSB (2) | 0.34 LSB (3) | 0.44 LSB (2) |
| STOP-referred rising and falling offsets, deck against model | -47.3 and -53.2, -42.7 and -40.6 ps | -21.1 and -28.7, -46.3 and -39.3 ps | -73.3 and -78.1, -66.1 and -67.0 ps |

The agreement intervals are 3.3 ns, 3 Ts + Th + 50 ps, STOP nine tenths of a slow period after the eleventh OSCS rising edge (10.9 Ts plus the slow startup) and 251.7 ns. Model and transistors give the same codes at every interval and corner but one: at ss_cold 251.7 ns reads NF 15 on transistors and 14 in the model, whose code changes 45 ps above the interval, so after 16 slow periods the model's edges there lie at least 45 ps (0.12 LSB) from the transistors'. The spread at tt is 0.5 LSB because 250 ns lies near a code edge there, so the jitter (23 ps rms over the conversion) and the wander split the conversions between two codes.

The search on model codes and `make trim-codes` agree. On transistor codes the search evaluated CTL_F 8, 4, 6 and 5 at tt, estimated 264.6, 444.1, 351.0 and 391.2 ps, chose CTL_S 14 and CTL_F 5, and read a trimmed LSB of 395.1 ps from the periods of its own conversions (`signoff run benches/trim_codes.toml` on the tree of aacf068, SIGNOFF PASS, 51 minutes on one core beside other simulations). On the 30 `dco_pair` samples of the CI run the search on model codes brought every sample into 350 to 430 ps (361 to 412 ps). Three samples with tau of 97 to 137 ps at the default codes ended at CTL_S 15 and CTL_F 0, at the end of the range, and the others moved CTL_F alone. These LSB figures come from the model of each sample, whose periods at other codes are interpolated between the three codes of its pair run.

INL is taken at the centre of each output value's input bin against the best straight line, rms over inputs tau/7.3 apart from 0.5 to 300 ns, so quantisation is not part of it. The bins at the end of each half period are shorter than tau, which alone gives about 0.05 LSB rms. DNL is the width of each bin against the mean width, minus one, rms over the output values.

### Field refresh

With the words and tau of the trim, the rebuilt time is off by tens of LSB at the supply and temperature ends, because Ts/tau, Th/tau and tau drift. The model counts the two runs of the logic (`model.beat_run`, `model.period_run`). A beat run starts like a conversion and counts over B beats the fast edges from the first change of decision to change 2B + 1 (F) and those of them decided high (F_high), from the rings' periods one by one and then settled, and the thresholds. It leaves the start-up kick out. The kick is measured only over about eleven slow periods after STOP, where the pull between the running rings still swings with their phase (between -80 and +35 ps at ss, 1.62 V and -40 C), and its last shifts held through B beats moved the decided high time by about 100 ps there: the refresh error at that end was 0.859 LSB with the kick in the beat run (`signoff sim signoff/hestoa.toml model --corner ss_cold,ff_hot` at 596ba1d, model) and is 0.681 LSB without it. A period run counts the settled slow period's rising edges in a window of 2^W SYSCLK periods at a seeded phase. The refresh (`hestoa/refresh.py`) reads both runs from their register words and scales the trim's fitted figures:

    R = R0 R_b / R_b0,    H = H0 H_b / H_b0,    tau = tau0 (Ts / Ts0) (R_b0 / R_b)

with R_b = F/B, H_b = F_high/B and Ts = window/count. It rejects a count without its valid bit, a zero or missing count, a run of the wrong mode, a garbled register word, a Ts outside 0.84 to 1.18 of Ts0 (the drift budget is 0.88 to 1.16), an H_b/R_b outside 0.9 to 1.1 of its trim-point value (the duty cycle budget of 48 to 52 % allows 0.92 to 1.08) and a tau outside 300 to 500 ps, the specification's LSB. A bound on R_b alone would not serve, because Ts/tau moves by up to 16 % at ss, 1.62 V and -40 C.

The `model` bench simulates the pair at 1.62 and 1.98 V at -40 and 125 C at its process corner, besides -40 and 125 C at 1.8 V, counts a beat run of B = 1024 and a period run of W = 16 from each end's parameters, refreshes, and prints the worst absolute error of the rebuilt time over 0.5 to 300 ns (inputs tau/7.3 apart) in the end's own settled tau. Every end takes the thresholds that the deck bisected at 1.8 V and 27 C, because the deck costs about 1.8 minutes a run. A falling threshold that moves at an end moves H_b with it, but a rising one is an offset of every code that no refresh removes, 0.026 LSB for 10 ps. The figures below are from `signoff sim signoff/hestoa.toml model --corner tt,ss_cold,ff_hot` at 3843fb1 (model, block simulations of the extracted core), and the CI run read the same to the printed digits.

| Refresh figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Error at the trim point, 1.8 V and 27 C | 0.648 LSB | 0.603 LSB | 0.677 LSB |
| Error after the refresh at 1.62 V, -40 and 125 C | 0.658, 0.599 LSB | 0.681, 0.603 LSB | 0.666, 0.618 LSB |
| Error after the refresh at 1.98 V, -40 and 125 C | 0.683, 0.685 LSB | 0.636, 0.669 LSB | 0.723, 0.690 LSB |
| Error after the refresh at 1.8 V, -40 and 125 C (not in the row) | 0.629, 0.638 LSB | 0.641, 0.636 LSB | 0.649, 0.673 LSB |
| Worst error at the four ends without the refresh | 50.6 LSB | 61.4 LSB | 76.8 LSB |
| Ts/Ts0 over the four ends | 0.972 to 1.082 | 0.975 to 1.087 | 0.972 to 1.133 |
| R_b/R_b0 over the four ends | 0.936 to 1.126 | 0.926 to 1.162 | 0.938 to 1.095 |
| Settled tau over the four ends | 374 to 459 ps | 385 to 461 ps | 355 to 462 ps |

F lies within one edge of B R, one count in about 3 x 10^4 at B = 1024. F_high/B can lie a few hundredths of an edge from the decided high time over tau when R is close to a ratio of small whole numbers, because the fast edges then sample only a few phases of the slow period.

Rows that rebuild a code say which periods they use. The transistor conversion rows (convert, sequence, range, code_error, mismatch) use the mean first-edge periods of the run's reference conversion. The model rows use the procedure's words (inl, dnl, inl_temperature) or the model's settled periods (spread). The agreement row compares codes, and weighs a difference in NC and EDGE by the model's settled Ts/tau and Th/tau.

## Logic

The logic (`rtl/hestoa_logic.sv`) holds the conversion controller (`rtl/controller.sv`), whose counters run asynchronously on CNC and CNF, and a system side on SYSCLK: the trim and ratio registers (CTL_S, CTL_F, R and H), the count registers, the period run's window, the result register and DONE. Two count runs measure the scale in the field: a beat run counts the fast edges over B beat cycles and those decided high, and a period run counts the slow edges in a window of 2^W SYSCLK periods. The registers, their reset values and the conversion sequence are tabulated in `doc/datasheet.md`.

A conversion ends when RUN falls, for a decision, an overflow, RST_N or ARM dropped, and RUN rises again only when ARM arms the next conversion. Every fall of RUN toggles an end flag, which two SYSCLK flops take, and the load that answers it puts the word and OVF into the result register and raises DONE, two to three SYSCLK periods after the end. RUN is held low until that load, so ARM may rise again at any time after RUN falls, and the next conversion starts as DONE rises. Every end without a decision reads OVF with a saturated word. The rings take CTL_S and CTL_F from a latch that is transparent while ARM is low, so a register write never moves a ring during a conversion. The registers are reset by SYS_RST_N alone, so RST_N leaves the trim and the ratio words in place.

The converter benches drive the system side through `benches/controller.inc`: SYSCLK at 100 MHz through 200 ohm and 10 fF, SYS_RST_N, and one write of the bench's CTL_S and CTL_F through the register port at 21 ns, before ARM rises at 24 ns. It includes `benches/logic_port.inc`, which holds the d_cosim instance with its bridges and brings the read data out to nodes rd0 to rd15. The rings' codes leave the logic through kit buffers, and `hestoa/conversion.py` reads each word when DONE rises. With the clock fed straight from a pulse source, ngspice stopped the convert bench at 316 ns with a time step too small.

`benches/logic_bench.sv` drives decision sequences into the logic in Icarus and compares every word and flag with a reference function of the conversion steps. It has known answers of the counting rule (S, F reads NF 1 and S, S, F reads NF 2) and of re-arming by ARM alone (the four words of `make demo`), NC and NF overflow, no START, no STOP, RST_N in the coarse and in the fine step, ARM dropped before and after START, a second START or STOP, a CTL write at NC = 10, the registers across RST_N and SYS_RST_N, and 400 random conversions from a fixed seed. It checks the count runs against a reference of their own (known beat runs, random beat runs, period runs at W of 0 and 20, START late, runs ended by ARM and RST_N, writes during a run) and re-arms ARM from 0.1 to 40.1 ns after RUN falls in 0.5 ns steps. `benches/logic_reset.sv` leaves every pin unknown until the resets are asserted and counts the output bits that are neither 0 nor 1 in reset, after it and once armed. Both run in the command bench `logic` (rows `logic_bench` and `logic_reset`). The planted fault `tests/faults/trim_reset_by_rst_n.patch` lets RST_N reset the trim registers, and `tests/faults/window_stop_before_synchroniser.patch` stops a period run before the window's synchroniser has drained. The bench fails both.

`benches/counts.sp` (bench `counts`, row `count_error`) runs a period run of a 2^5 SYSCLK window and then a beat run of three beats on the whole converter with the logic. It writes COUNT_MODE and BEATS through the register port and reads COUNT_LOW, HIGH_LOW and COUNT_STATUS back through it after each DONE. `hestoa/counts.py` compares the period count with the window over the run's first-edge-timed Ts, and F and F_high with the decisions of the run's own ring edges, each fast edge against the slow ring's last rising and falling edges before it, counted as the logic counts them. The high count is quantised once a beat, and while Ts/tau lies near a whole number every beat meets the same phase, so it can stand up to B counts from B Th/tau, and an ideal quantiser of the run's mean periods, whose phase is a few ps off over a hundred fast periods, can be a count off in every beat (`doc/failures.md`). That quantiser, B Ts/tau and B Th/tau are printed beside the row.

| Count figure (`counts` bench in the run of 6b23979, the whole analog part extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Period run: count, window over Ts | 24, 24.16 | 20, 20.49 | 23, 22.78 |
| Beat run: F, the run's edges, mean-period quantiser, B Ts/tau | 98, 98, 99, 98.34 | 119, 119, 120, 119.81 | 88, 88, 88, 88.37 |
| Beat run: F_high, the run's edges, mean-period quantiser, B Th/tau | 50, 50, 51, 49.56 | 57, 57, 60, 58.84 | 45, 45, 45, 44.85 |
| Worst count error (row `count_error`) | 0.16 | 0.49 | 0.22 |

`flow/run.sh` (command bench `flow`, `make flow`) runs the stock OpenROAD-flow-scripts flow on sky130hd with `flow/config.mk` into `build/flow`, and stops before the flow's `make lvs`, which fails as installed. `flow/constraint.sdc` puts clocks on CNC (10.0 ns, the shortest slow period of the design's window), CNF (9.4 ns), SYSCLK (10 ns) and ARM (40 ns, shorter than any arming cycle), asynchronous to each other. ARM's clock stops where ARM gates RUN and the end flags' clear. RUN clocks the flops that hold the run's mode and overflow flag and the end toggle, on a clock generated from ARM at the gate that drives RUN, created once the tree is built. DETECT's input delays after CNF's falling edge come from the crossing sweep: at most 9.4 - 2.50 ns and at least 6.95 ns, the shortest settling and hold times of the table in the alignment detector section, rounded down. The flow repairs timing at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate, and `flow/report.tcl` extracts the routed design at maximum and minimum RC for them and at nominal RC for power at tt.

| Flow figure (`signoff sim signoff/hestoa.toml flow --corner tt` at 6f35cc7 with the DETECT delays of the drawn sweep, 5.3 minutes) | Value |
|---|---|
| Violations: routing DRC, antenna, slew and capacitance, pulse width | 0, 0, 0, 0 |
| Worst setup and hold slack, slow and fast corners, 5 % derate | 0.333 ns, 0.148 ns |
| Die, standard cells | 185.91 by 185.91 um, 1378 cells of 15928 um2 (48.5 % of the core) |
| Power at tt, every clock at its period, 0.1 transitions a period on the data inputs | 2.881 mW |
| Power at tt, one conversion of a 300 ns input every 10 us, CNC and CNF running only during it | 1.609 mW |

The conversion clocks run only during a conversion, so the first power figure is an upper bound for them. At one conversion every 10 us SYSCLK and its registers take most of the second.

## Layout

`make layout` draws every analog cell, each from its own file in `layout/`, and Magic writes the LEF of the whole analog part (`build/layout/hestoa_core.lef`). Each file places its cell's devices and writes its wires out over `layout/parts.py`, which makes the devices with Magic's sky130 generators (their sizes and nets read from the schematics in `circuits/`), draws their contact stacks, and draws straight rows, columns and vias. Most cells are a `Leaf`: a PMOS row over a met3 channel over an NMOS row, with MIM capacitors and long devices in a met4 row below. Every device pin drops straight to its net's row in the half of the channel next to it, met4 jumpers join a net's two rows, and met4 ports rise from its row to the cell's top edge. The cell's file lists the devices of each row from the left, the channel's rows from the devices inward (a row is a list of nets that share it without overlapping), and the x of every jumper and port. `align_logic` is two such tiers written out in its own file, and the assembled cells (`align_fall`, `vernier_core`, `hestoa_core`) place their children and write their rows and columns out in the same way.

A device is changed in its schematic. The rows place devices by their drawn widths, so a wider device moves its neighbours and the rows stretch to the pins. A wire is changed in its cell's file, by moving a net's name to another row or a jumper or port to another x. A new device needs its name in its row and its nets in the channel's rows. `signoff extract signoff/hestoa_core.toml hestoa_core` checks LVS in seconds, and `signoff run signoff/hestoa_core.toml` runs DRC, LVS, extraction, the LEF check and the enable skew row.

### Vernier core

`vernier_core` holds both DCOs, the rising arbiter and `align_fall`. One DCO cell is placed twice, mirrored about the arbiter's axis, and the arbiter is drawn device by device in mirror pairs with its cross-coupled devices side by side. Enable, trim and output wires leave at mirrored positions, and VBN and VBP run between VSSA and VDDA shield rows across the core. `align_fall` is drawn as a cell of its own, with the falling element on the same axis, `align_dummy` on its left and `align_input` mirrored on its right, their input ports at mirrored positions. The core places it upside down above its channel, and OSCS, OSCF, VDDA and VSSA reach it through rows above the channel's ports. The core is 219.0 by 54.9 um. When the drawing moved from one script to one file a cell, the new files drew the same polygons (an XOR of the two GDS files, every layer of every cell) and the same extracted netlist, before the changes below.

`signoff/vernier_core.toml` holds the core's cells' DRC (KLayout and Magic), LVS (netgen) and extraction, and one row on the core: the skew of the two rings' first edges at the arbiter inputs, at most 5 ps. The planted layout fault `tests/faults/output_row_from_edge.patch` draws the ring output rows from the channel's left end, which DRC and LVS pass, and the row catches it.

The drawn ring nodes carry 18 to 29 fF of wiring each, against 2 fF that the schematic estimated, so the MIM load of each stage is 1.5 by 1.5 um, which keeps Ts near 13.2 ns at tt on the extracted analog part. The input wire of `align_dummy` couples more strongly to its inverted output than that of `align_input`, so OSCF has a 2 um spur of met3 in `align_fall`. Stage five of each ring has a keeper (xmp5k, 0.42/0.15 um) that holds n5 high while EN is low, because with IREF stopped every starve device is off and n5 would drift.

![vernier core](doc/core_layout.png)

### The whole analog part

`hestoa_core` is 227.5 by 106.7 um (the LEF's size). `vernier_core` sits at its centre. The replica bias lies below the arbiter on the core's axis, its mirror units in common-centroid order (the input diode among its six NMOS units, the PMOS diodes about their mirror pair). VBN and VBP leave it on met3 rows between VSSA shields under the arbiter and rise on met4 through the 2 um gaps between the arbiter and the rings to the core's VBN and VBP rows, one column each on each side, so both rings see the same wire. One edge pulse cell is placed twice, mirrored about the axis, above the logic. EN of each copy runs down beside it, 29 um from the axis, and across to its ring's enable column on met3, so START to ENS and STOP to ENF are equal in length and layer. `align_logic` sits upside down right of the falling element, beside `align_input`. Its ports face down over met2 rows, one row a net, which reach the grants at the top of the core's channel and the falling element's ports below it. Supply spines of met4 run outside the rings, and every cell's VDDA and VSSA reach them on met3 rows.

| Pin | Layer | Edge |
|---|---|---|
| START, STOP, RUN, CNC, CNF, DETECT | met4 | top |
| VDDA, VSSA | met4 (1.2 um spines) | top and bottom |
| CTL_S0 to CTL_S3, VTUNE_S | met3 | left |
| CTL_F0 to CTL_F3, VTUNE_F | met3 | right |
| IREF | met3 | left |

![whole analog part](doc/analog_layout.png)

`signoff/hestoa_core.toml` (kind analog) holds the drawn cells, the LEF check and one row: the enable skew, START to ENS against STOP to ENF, at most 5 ps at tt, ss_cold and ff_hot, tighter than the budget line of 15 ps because both generators are one mirrored cell. `benches/cells.toml` gives `hestoa_core` its layout, so every converter bench simulates the whole analog part extracted, and the command benches leave the schematic out where the sign-off netlist defines the cell.

The drawing exposed three wirings that the schematics had estimated low (design review rows 42 to 44, `doc/failures.md`):
- OSCS_N runs 42 um across the axis to `align_logic` on the OSCF side and carries 6.7 fF more than inside the core, which put the falling threshold 35 ps late at tt. The inverter of the OSCS path is sized for that load (section Alignment detector).
- The delay D of `align_logic` doubled with its drawn node loads (3.3 ns at ss_cold against 1.4 ns), so DETECT came after the thresholds bench samples it. Its two long stages are now 0.5 um long (D of 1.6 ns at ss_cold).
- With IREF stopped n5 came to rest at 0.9 V at ff_hot, and the ring output buffers and the detector's inputs drew 104 uA. The keeper above holds n5 high.

The edge pulse generators' own drawn clock wires make START to EN 873 ps at tt against 264 ps on the schematic (`signoff sim signoff/hestoa_core.toml enable_skew --corner tt` at 49f000f, extracted, and the same deck on the schematics before the drawing), the same in both copies, so the delay cancels in a conversion.

## Crossings

`make crossings` runs the startup, convert and code_error benches of `benches/crossings.toml` at ff with 1.62 V at -40 and 125 C, ss with 1.98 V at 125 C, and the passives at the other extreme (ff_hot with res and cap high, ss_cold with low), each with vddd equal to vdd. Its run on the whole analog part extracted (`signoff run benches/crossings.toml -j 4` on 6b23979, 7 minutes on 4 cores) ended SIGNOFF PASS, with every row met at every crossing. Ts and tau are timed from the first edges, and the last column is the larger of the first slow and fast periods against their settled ones:

| Crossing | First edge | Conversion at 150.3 ns | Code error at Ts and 2Ts | Ts | tau | Duty | Startup mismatch | First against settled period |
|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, -40 C | 2.03 ns | 0.51 LSB | 0.63 LSB | 12.89 ns | 365 ps | 49.5 % | +24.7 ps | 37 ps |
| ff, 1.62 V, 125 C | 1.72 ns | 0.18 LSB | 0.58 LSB | 12.32 ns | 372 ps | 51.2 % | +17.8 ps | 39 ps |
| ss, 1.98 V, 125 C | 2.02 ns | 0.16 LSB | 0.59 LSB | 14.45 ns | 465 ps | 50.8 % | +8.7 ps | 69 ps |
| ff, 1.98 V, 125 C, passives high | 1.94 ns | 0.11 LSB | 0.61 LSB | 14.89 ns | 478 ps | 50.4 % | +4.7 ps | 78 ps |
| ss, 1.62 V, -40 C, passives low | 2.34 ns | 0.24 LSB | 0.52 LSB | 14.71 ns | 392 ps | 49.0 % | +16.2 ps | 25 ps |

The limits are those of the sign-off rows (2.5 ns, 1 LSB and 1 LSB).

`make mismatch` converts Ts less and more 20 ps on ten fixed-seed mismatch samples of the whole converter at tt (`benches/mismatch.toml`), so that a mismatch that separates the last coarse count from the first decision shows as a code error. Each sample times its own DCO pair first, and the conversions are rebuilt from periods of their own run. Its last run (`signoff run benches/mismatch.toml -j 4` on 19ee05c, 19 minutes on 4 cores, the core extracted and the rest schematic, not run since the whole analog part was drawn) ended SIGNOFF PASS: the worse of the two codes of each sample lies between 0.15 and 0.83 LSB of the sample's own tau, against 1 LSB, at the default codes, where tau spreads from 105 to 456 ps, and the slow period of the conversion run lies 13.5 to 17.3 ps from that of the pair run of the same sample.

## Use

A few intervals converted at typical on the extracted analog part, with codes and rebuilt times (several minutes of simulation):

    make demo

Both this command and `make test` first install the package with the extras that they import (`make setup`, with pip), so a fresh machine needs only the tools listed below.

Its output on 6b23979 (the whole analog part extracted, with the logic's system side driving the trim write and DONE, 2.0 minutes on one core):

    Ts 13.243 ns, Tf 12.836 ns, Th 6.673 ns, tau 406.6 ps (from the conversion with the longest fine step)
      input ns  EDGE   NC   NF   DOUT  rebuilt ns  error LSB
         7.100     1    1    2   1082       7.283       0.45
        55.500     0    5    7    287      55.615       0.28
        99.900     1    8    2   1402      99.983       0.21
         5.400     0    1   14     8e       5.489       0.22

The test command, which CI runs (unit tests, the layout, then the sign-off of every configuration in `signoff/`):

    make test

`signoff` is a required tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other targets: `make plots` (`doc/dco_period.png` and `doc/transfer.png` at tt, `benches/plots.toml`, about 5 minutes on 3 cores), `make flow` (the logic through the stock OpenROAD flow), `make trim-codes` (the whole trim search on transistor codes at tt, about an hour on one core), `make layout` (every drawn cell and the LEF of `hestoa_core` in `build/layout/`), `make layout-plot` (`doc/core_layout.png` and `doc/analog_layout.png`), `make sweep`, `make crossings`, `make mismatch`, `make tables` (gm/ID and delay tables of the starve devices at -40 and 125 C, in `build/tables/`, plot in `doc/starve_tables.png`), `make cosim` (the logic for ngspice's d_cosim).

Required tools: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Magic, netgen and KLayout, Python 3.11 with NumPy, pytest, gdstk and matplotlib (the extras `test`, `layout` and `plot`), the SKY130 PDK under `PDK_ROOT` (sky130A), and `signoff`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One cell a file (hand-written SPICE on sky130_fd_pr), the drawn core `vernier_core` with its falling element `align_fall`, the drawn analog part `hestoa_core`, and the detector benches' parent `align_detector` |
| `layout/` | One file a drawn cell and the shared module `parts.py` (devices from Magic's generators, contacts, straight wires) |
| `rtl/` | The logic (controller, registers and result register) and its d_cosim top |
| `benches/` | ngspice decks, the fixtures `core.inc`, `converter.inc`, `pair.inc` and `record.inc`, the command benches with the model's block simulations (`blocks.py`), and the configurations that CI does not run |
| `hestoa/` | Python: the behavioural model, waveform measurement, rebuild formula, conversions and count registers read from a run, linearity, trim procedure, field refresh |
| `scripts/` | Layout pictures, crossing sweep, tables, demo |
| `signoff/` | The configurations, the locked limits and the pending list |
| `tests/` | Unit tests, `cases/` (decks written here) and `faults/` (planted bugs) |
| `doc/` | Datasheet, design review, design failures, plots |

## CPU time

`signoff run signoff/hestoa.toml` on 6b23979, with the whole analog part extracted, took 1453 s for the spec check and 413 s for the four planted faults on 8 cores (183 CPU minutes of benches), against 1295 s and 385 s in `.ci/run` on a clean clone of ee693a8 with the core alone extracted. The spec check keeps the eight cores busy, so its time follows the CPU minutes of the benches, and the faults' time follows the model fault, which reruns the jitter bench at three corners on two cores. The wake-up bench adds 9 CPU minutes and the extracted analog part about a tenth to every converter bench. The locked mismatch rows with the rings' own edges at three corners (`skew` and `skew_fall`) take 63 CPU minutes, against about 13 for the pulse-source decks at tt alone that they replace, and the run of 1cca83f took 2181 s for the spec check and 458 s for the faults; the two rows of the table for them are from that run. With `signoff/vernier_core.toml`, `signoff/hestoa_core.toml` (about 1 minute each), the unit tests and the set-up, CI runs over the 30-minute aim, and a bench added to it must come with a saving elsewhere. The converter benches limit the time step to 40 ps and the threshold bisections to 20 ps between edges. Against a run limited to 5 ps, the startup bench at tt reads each period within 1.3 ps and tau within 0.1 ps with a 40 ps limit, and the 20 ps limit moves each threshold by less than the bisection's 0.5 ps at tt and ss_cold (scratch runs of the extracted core at 6de23ac). The table gives the wall time of one run in the run of 6b23979, from the times of the first and last file in its run folder, with up to eight simulations sharing the cores, so a run alone is faster.

| Bench | Simulated | Runs | Wall time a run | Wall time, all runs together |
|---|---|---|---|---|
| startup | 110 ns | 3 corners | 11 s | 0.6 min |
| convert | 920 ns | 3 corners | 1.8 to 1.9 min | 5.6 min |
| sequence | about 1.7 us | tt | 3.7 min | 3.7 min |
| range | 1060 ns | 3 corners | 2.2 min | 6.5 min |
| code_error | DCO pair and six conversions, about 1.6 us | 3 corners | 2.2 to 2.7 min | 7.4 min |
| counts | a period run of a 320 ns window and a beat run of three beats, 2.94 us | 3 corners | 5.4 to 5.9 min | 17.0 min |
| wakeup | IREF off from the operating point, two conversions 200 and 800 ns after its return and a reference conversion, 1.7 us | 3 corners | 3.0 to 3.2 min | 9.1 min |
| trim | threshold deck, the search on model codes (a 200 ns pair run alone and one 155 ns run with STOP for each code), four 160 ns runs at the chosen code, eight conversions, four 75 ns pair runs | 3 corners | 7.6 to 8.6 min | 24.2 min |
| skew | a 28 ns pair run of the analog part, then nine detector runs of about 27 ns, a sample | 30 samples at each of 3 corners, and 3 nominal runs | 14 to 25 s | 30.2 min |
| skew_fall | a 36 ns pair run of the analog part, then nine detector runs of about 35 ns, a sample | 30 samples at each of 3 corners, and 3 nominal runs | 17 to 27 s | 32.4 min |
| dco_pair | three 75 ns runs a sample, then the search on its model codes | 30 samples | 21 to 22 s | 10.7 min |
| thresholds | one 85 ns run, then eighteen runs of 27 to 38 ns | 3 corners | 1.8 to 2.0 min | 5.6 min |
| model | as trim without the conversions, then the pair runs at -40 and 125 C at 1.8 V and at both ends of 1.62 and 1.98 V, and about 5,500 model conversions and two count runs at each end | 3 corners | 13.1 to 16.1 min | 43.3 min |
| jitter | threshold deck, pair runs at the default codes, .noise on one stage, 600 model conversions | 3 corners | 3.2 to 4.8 min | 11.5 min |
| agree | threshold deck, pair runs at the default codes, four conversions of about 700 ns in all | 3 corners | 5.6 to 7.4 min | 18.8 min |
| the four planted faults, two of them drawing the analog part again | startup, jitter and the logic bench twice | 3 corners each for the first two | | 6.9 min |
| `signoff/vernier_core.toml` | DRC, LVS, extraction, core_skew at 3 corners, layout fault | | | about 1 min |
| `signoff/hestoa_core.toml` | DRC, LVS and extraction of ten cells, the LEF check, enable_skew at 3 corners | | | about 1 min |
| logic | the logic bench and the reset test in Icarus | one | 16 s | 16 s |
| flow | the stock OpenROAD flow on 2 cores and the report | one | 5.3 min | 5.3 min |

Each model bench runs its block simulations once for each corner, and the benches share no results, so the threshold deck and the pair runs at the default codes are simulated by four benches at every corner.
