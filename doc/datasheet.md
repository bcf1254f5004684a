# Hestoa datasheet

Hestoa is a cyclic Vernier time-to-digital converter hard macro for SKY130 (sky130A, 1.8 V devices). It measures the interval from a rising edge on START to a rising edge on STOP over at least 300 ns, with a trimmed LSB near 390 ps, and gives a 13-bit word of an edge bit, 5 coarse bits and 7 fine bits. It serves as the timestamp converter of an impulse-radio ranging transceiver.

START enables a slow DCO and STOP a fast one. Both are five-stage current-starved rings, enabled at their last stage and biased from one replica bias. The coarse count NC counts slow periods until the fast ring's first edge, and the fine count NF counts fast periods until the fast edge overtakes a slow one. The coarse count ends on the arbiter's own decision at the fast ring's first edge, so the startup times of the two rings cancel at every multiple of the slow period (startup-time correction, after "A Cyclic Vernier Two-Step TDC for High Input Range Time-of-Flight Sensor Using Startup Time Correction Technique", section 2.A). A second mutual-exclusion element decides against the slow ring's falling edge, which gives the edge bit EDGE and halves the longest fine step.

The interval is rebuilt as

    T / tau = (NC - 1) R + EDGE H + NF - 1/2,    R = Ts / tau,    H = Th / tau,    tau = Ts - Tf

where Ts and Tf are the slow and fast periods timed from each ring's first edge and Th is the slow ring's high time. The baseband applies the words R and H that the trim procedure stores in the macro's registers.

Every figure below names its source: transistors (schematics with estimated wire loads), extracted (the whole analog part `hestoa_core` from its layout, with only the kit's logic cells between it and the logic as schematics) or model (the behavioural model with parameters from block simulations of the extracted analog part at the same corner). Unless a row says otherwise, the figures come from `.ci/run` on a clean clone of 3f1d89a (2026-12-24), which runs `signoff run` on every configuration in `signoff/`.

## Pins

| Pin | Type | Direction | Voltage range | Description |
|---|---|---|---|---|
| VDDA | power | input | 1.62 to 1.98 V | Analog supply (replica bias, DCOs, detector, edge pulse generators) |
| VSSA | ground | input | 0 V | Analog ground |
| VDDD | power | input | 1.62 to 1.98 V | Logic supply, equal to VDDA in every characterisation run |
| VSSD | ground | input | 0 V | Logic ground |
| IREF | analog | input | set by the replica bias | Reference current, 10 uA into the replica bias |
| VTUNE_S, VTUNE_F | analog | input | 0 to VDDA | Fine tune of the slow and fast DCO, nominal VDDA/2, through 10 kOhm |
| START | digital | input | 0 to VDDA | Rising edge starts the interval |
| STOP | digital | input | 0 to VDDA | Rising edge ends the interval |
| RST_N | digital | input | 0 to VDDD | Conversion reset, active low, asynchronous |
| ARM | digital | input | 0 to VDDD | Arms the next conversion or count run on its rising edge |
| SYSCLK | digital | input | 0 to VDDD | System clock of the registers, 100 MHz |
| SYS_RST_N | digital | input | 0 to VDDD | Register reset, active low, asserted asynchronously and released on SYSCLK |
| REG_WRITE | digital | input | 0 to VDDD | Register write enable, sampled on SYSCLK |
| REG_ADDRESS<3:0> | digital | input | 0 to VDDD | Register address |
| REG_WRITE_DATA<15:0> | digital | input | 0 to VDDD | Register write data |
| REG_READ_DATA<15:0> | digital | output | 0 to VDDD | Register read data of REG_ADDRESS |
| DOUT<12:0> | digital | output | 0 to VDDD | Result: EDGE (bit 12), NC<4:0> (bits 11:7), NF<6:0> (bits 6:0) |
| DONE | digital | output | 0 to VDDD | Result valid, on SYSCLK |
| OVF | digital | output | 0 to VDDD | The last conversion ended without a code, or the last count run without a valid count, on SYSCLK |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| IREF | | 10 | | uA |
| VTUNE_S, VTUNE_F | 0 | VDDA/2 | VDDA | V |
| SYSCLK frequency | | 100 | 100 | MHz |
| Input interval | 0 | | 300 | ns |

The default conditions of every table are 1.8 V, 27 C, IREF of 10 uA, VTUNE at VDDA/2 through 10 kOhm, the default trim codes (CTL_S 1110, CTL_F 0101) and typical process. The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C). The trim rows and the model's linearity rows are at 1.8 V and 27 C with each corner's process.

## Registers

| Address | Name | Bits | Reset | Access | Description |
|---|---|---|---|---|---|
| 0 | CTL | 7:4 CTL_F, 3:0 CTL_S | 0x005E | read, write | Trim codes of the fast and slow DCO |
| 1 | R | 15:0 | 0x8000 (32.0) | read, write | Ratio word Ts/tau, 6 integer and 10 fraction bits |
| 2 | H | 15:0 | 0x4000 (16.0) | read, write | Edge weight Th/tau, 6 integer and 10 fraction bits |
| 3 | RESULT | 15 DONE, 14 OVF, 12:0 DOUT | 0x5FFF | read | The result register |
| 4 | COUNT_MODE | 6:2 W, 1:0 MODE | 0x0000 | read, write | MODE 0 conversion, 1 beat run, 2 period run, 3 conversion. The period run's window is 2^W SYSCLK periods, and W above 20 is taken as 20 |
| 5 | BEATS | 11:0 B | 0x0400 (1024) | read, write | Beat cycles of a beat run |
| 6 | COUNT_LOW | 15:0 | 0x0000 | read | F of a beat run, or the slow edges of a period run, bits 15:0 |
| 7 | HIGH_LOW | 15:0 | 0x0000 | read | F_high of a beat run, bits 15:0, and 0 after a period run |
| 8 | COUNT_STATUS | 15 VALID, 9:5 high count 20:16, 4:0 count 20:16 | 0x0000 | read | VALID marks a count taken to its end |

The registers are written on SYSCLK and reset only by SYS_RST_N. RST_N does not reach them. Other addresses read 0. The rings take CTL_S and CTL_F, and the count runs take COUNT_MODE and BEATS, from a copy that is transparent while ARM is low and held while ARM is high, so a write during a conversion or a count run is taken at the next arming. Registers 6 to 8 are loaded together with DOUT, OVF and DONE at the end of every run. A conversion, and a count run without a valid count, load VALID 0 and zero counts.

## Conversion

1. With ARM low, RUN is low, both DCOs are stopped and the counters are cleared. CTL may be written.
2. ARM rising raises RUN. ARM must stay high for at least two SYSCLK periods.
3. START runs the slow DCO, and each slow edge granted before the fast ring's first edge increments NC.
4. STOP runs the fast DCO. Its first edge gives EDGE, the inverted first decision.
5. NF counts the fast edges after the first, up to and including the first whose decision differs from the first one.
6. RUN falls and both DCOs stop. Two SYSCLK flops take the end, and two to three SYSCLK periods later the result register loads DOUT and OVF together and DONE rises. DONE falls two to three SYSCLK periods after the next arming, and the result register keeps its word until the next conversion ends.

ARM may fall and rise again at any time after RUN falls. An arming that comes before the result has been loaded is held, and RUN rises at the load, as DONE rises. START must come after DONE has risen.

A conversion ends without a code, with OVF set and DOUT at 0x1FFF, when NC reaches 32 (no STOP within 31 slow periods), when 127 fast edges after the first bring no change (no START), when RST_N falls during it, or when ARM falls before the decision. Each of these ends in DONE as well. A second START or STOP edge gives no count. Inputs of 0 to 31 Ts convert, and STOP up to Ts/2 ahead of START rebuilds to the negative interval.

### Conversion time

A conversion lasts from START to RUN's fall: the interval, the fast ring's startup, and a fine step of up to NF fast periods, where NF reaches max(Th, Ts - Th)/tau + 1. The result is loaded 20 to 30 ns later, and the next START may follow one SYSCLK period after DONE. The table takes the settled periods of the model's block simulations at the default codes (`agree` bench, extracted core with the rest schematic, `.ci/run` on a clean clone of ee693a8), and the typical figure is the mean over inputs spread evenly from 0 to 300 ns.

| Conversion time | tt | ss_cold | ff_hot |
|---|---|---|---|
| Typical, inputs of 0 to 300 ns | 259 ns | 310 ns | 250 ns |
| Longest, a 300 ns input | 515 ns | 618 ns | 497 ns |
| Longest, a full-scale input (31 Ts) | 615 ns | 795 ns | 615 ns |
| Highest conversion rate, inputs up to 300 ns | 1.8 MHz | 1.5 MHz | 1.9 MHz |

An overflow ends a conversion later: a missing STOP after 32 slow periods (up to 493 ns) and a missing START after 127 fast periods (up to 1.9 us at ss_cold). The rates assume that the system re-arms while the result is loaded.

## Count runs

Two count runs measure the converter's scale in the field. Each is selected by MODE in COUNT_MODE and armed by ARM like a conversion, and neither changes an analog block.

In a beat run (MODE 1) the system gives START and then STOP, as for a conversion. The conversion's steps and overflows hold up to the first change of decision, and DOUT reads the conversion's word. The rings then run on. F counts the fast edges after the first change up to and including change 2B + 1, that is over B whole beat cycles, and F_high counts those of them decided high (OSCS high). F/B is then Ts/tau and F_high/B is Th/tau as the detector sees them. The run ends at change 2B + 1 with VALID set and OVF low, and B = 0 ends it at the first change with zero counts. 127 fast edges without a change after the first change end it with OVF.

In a period run (MODE 2) the system gives START alone, and CNC passes every slow edge. A window flag on SYSCLK rises 8 SYSCLK periods after the arming is seen on SYSCLK and falls 2^W periods later. Two flops on CNC synchronise it, and the counter counts the slow edges while the synchronised flag is high, so both ends carry the same latency and the count is window/Ts rounded down or up. NC's overflow is held off. RUN falls once the window has closed and both synchroniser flops are low, and the count is held until it has been loaded. START must come within the 8 periods of lead: when the slow ring has given no edge by the time the window opens, the run still ends at the close, but with OVF. DOUT reads 0x1FFF after a period run.

A count run that ends in any other way (an overflow, RST_N or ARM falling) ends in DONE with OVF set and VALID 0. A conversion after a count run and a count run after a conversion are unchanged.

| Count figure | Width | Largest value |
|---|---|---|
| F, F_high | 21 bits | 2 x 4095 x 127 = 1040130 |
| Slow edges of a period run | 21 bits | 1.05 x 10^6 at a 10 ns slow period and W = 20 |

## Characteristics

Each row of the specification, with the figure at every corner it is judged at, its worst corner, and its margin to the limit. "Source" names the figures' origin as above.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Worst | Margin | Source |
|---|---|---|---|---|---|---|---|---|
| Range, 31 Ts from the first edges | default codes | at least 300 ns | 408 ns | 482 ns | 433 ns | tt | 108 ns | extracted |
| Overflow after a 300 ns input | default codes | 0 | 0 | 0 | 0 | every | | extracted |
| Code error at one mid-range input (150.3 ns) | default codes | at most 1 LSB | 0.34 | 0.48 | 0.36 | ss_cold | 0.52 LSB | extracted |
| Code error, four back-to-back inputs re-armed by ARM | tt only | at most 1 LSB | 0.37 | | | tt | 0.63 LSB | extracted |
| Code error at Ts and 2Ts, 0 and 0.1 ns either side | before trim | at most 1 LSB | 0.56 | 0.51 | 0.60 | ff_hot | 0.40 LSB | extracted |
| Trimmed LSB | 1.8 V, 27 C, code from the search on model codes | 350 to 430 ps | 404.9 ps | 377.0 ps | 390.2 ps | tt | 25.1 ps | extracted, code from the model |
| Lowest LSB with the trimmed code | 1.62 and 1.98 V, -40 and 125 C | at least 300 ps | 372.7 ps | 348.6 ps | 355.5 ps | ss_cold | 48.6 ps | extracted |
| Highest LSB with the trimmed code | 1.62 and 1.98 V, -40 and 125 C | at most 500 ps | 468.1 ps | 418.2 ps | 474.4 ps | ff_hot | 25.6 ps | extracted |
| Smallest full scale with the trimmed code (`range_ends`) | 1.62 and 1.98 V, -40 and 125 C | at least 300 ns | 395.3 ns | 430.4 ns | 369.2 ns | ff_hot | 69.2 ns | extracted |
| Arbiter rising threshold, mean and 3 sigma (`arbiter_skew`) | 30 mismatch samples, the rings' own edges | within 40 ps | -9.3 to +9.9 ps | -13.5 to +15.3 ps | -7.4 to +7.8 ps | ss_cold | 24.7 ps | extracted |
| Falling threshold, mean and 3 sigma (`arbiter_skew_falling`) | 30 mismatch samples, the rings' own edges | within 40 ps | -6.9 to +9.2 ps | -16.4 to +11.0 ps | -10.6 to +1.1 ps | ss_cold | 23.6 ps | extracted |
| INL after trim | 0.5 to 300 ns, 1.8 V, 27 C | at most 1.5 LSB rms | 0.067 | 0.059 | 0.057 | tt | 1.43 LSB | model |
| DNL after trim (stretch) | 0.5 to 300 ns, 1.8 V, 27 C | at most 0.3 LSB rms | 0.090 | 0.107 | 0.113 | ff_hot | 0.187 LSB | model |
| INL at -40 and 125 C with the words of 27 C (stretch) | 0.5 to 300 ns | at most 3 LSB rms | 0.241 | 0.276 | 0.230 | ss_cold | 2.72 LSB | model |
| Single-shot spread at 250 ns | 200 seeded conversions with jitter and wander, an estimate from .noise | at most 1.2 LSB rms | 0.48 | 0.31 | 0.29 | tt | 0.72 LSB | model |
| Overflowed conversions of the spread input (`spread_overflow`) | 200 conversions | 0 | 0 | 0 | 0 | every | | model |
| Model against transistor codes | four intervals | at most 1 LSB | 0 | 0 | 1 | ff_hot | 0 | model and extracted |
| Rebuilt time after a field refresh (`refresh_error`) | 1.62 and 1.98 V, -40 and 125 C, 0.5 to 300 ns | at most 1 LSB | 0.73 | 0.80 | 0.71 | ss_cold | 0.20 LSB | model |
| Beat and period counts against the run's edges and periods (`count_error`) | period run of 2^5 SYSCLK, beat run of 3 beats | at most 1 count | 0.29 | 0.41 | 0.10 | ss_cold | 0.59 count | extracted |
| Average analog power | 300 ns input | at most 0.55 mW | 0.433 mW | | | tt | 0.117 mW | extracted |
| Enable to first output edge, worse DCO | | at most 2.5 ns | 2.01 ns | 2.18 ns | 2.05 ns | ss_cold | 0.32 ns | extracted |
| Rising threshold, nominal (`rising_threshold`) | the rings' own edges, detector alone | within 20 ps | -0.2 ps | +0.4 ps | +0.2 ps | ss_cold | 19.6 ps | extracted |
| Falling threshold, nominal (`falling_threshold`) | the rings' own edges, detector alone | within 20 ps | +1.2 ps | -3.5 ps | -5.0 ps | ff_hot | 15.0 ps | extracted |
| Falling threshold, mean and 3 sigma (`falling_threshold_mismatch`) | 30 mismatch samples, the rings' own edges | within 25 ps | -6.9 to +9.2 ps | | | tt | 15.8 ps | extracted |
| Rising threshold with the rings' own edges (`rising_lag`) | whole analog part | within 20 ps | +1.0 ps | +1.1 ps | +0.6 ps | ss_cold | 18.9 ps | extracted |
| Falling threshold with the rings' own edges (`falling_lag`) | whole analog part | within 25 ps | -7.5 ps | -15.9 ps | -8.3 ps | ss_cold | 9.1 ps | extracted |
| Trim margin of the worst mismatch sample (`pair_trim_margin`) | 30 samples, 1.8 V, 27 C | at least 0 ps | +173.9 ps | | | tt | 173.9 ps | extracted |
| Sigma/mean of Ts over mismatch (`pair_ts_spread`) | 30 samples, default codes | at most 2.32 % | 1.64 % | | | tt | 0.68 % | extracted |
| First edges of the two rings at the arbiter (`core_skew`) | equal codes | within 5 ps | +0.2 ps | +0.8 ps | -0.1 ps | ss_cold | 4.2 ps | extracted |
| Enable skew, START to ENS against STOP to ENF (`enable_skew`) | default codes | within 5 ps | -0.1 ps | -0.1 ps | -0.2 ps | ff_hot | 4.8 ps | extracted |
| Wake-up, IREF's return to a conversion within 1 LSB (`wakeup`) | from the operating point with IREF off | at most 1 us | 199 ns | 199 ns | 199 ns | tt | 801 ns | extracted |
| Logic bench failures | Icarus | 0 | 0 | | | | | RTL |
| Unknown outputs after reset | Icarus | 0 | 0 | | | | | RTL |
| Flow violations | routed logic | 0 | 0 | | | | | flow |
| Setup slack | slow and fast, 5 % derate | at least 0 ns | 0.333 ns | | | | 0.333 ns | flow |
| Hold slack | slow and fast, 5 % derate | at least 0 ns | 0.148 ns | | | | 0.148 ns | flow |
| Logic power (stretch, reported) | tt, every clock at its period | | 2.881 mW | | | | | flow |

The rows `range_ends`, `pair_trim_margin`, `pair_ts_spread`, `core_skew`, `enable_skew`, `wakeup`, `spread_overflow`, `refresh_error`, `count_error` and the threshold rows other than `arbiter_skew` and `arbiter_skew_falling` are the project's own rows beside the specification's. The specification's stretch rows (`dnl`, `inl_temperature`) are printed and gate nothing.

## Transfer curve and linearity

![transfer curve](transfer.png)

The model converts inputs from 0.5 to 300 ns about tau/7 apart after the trim at tt, and the baseband's rebuilt value is taken at the centre of each output value's input bin against the best straight line (`make plots`, `benches/transfer.py`, model at tt on the tree of 4eabddd). The INL is 0.065 LSB rms. Once per slow period the bin where the coarse count steps lies about 0.4 LSB off the line, because the bins at the end of each half period are shorter than tau.

## DCO period against trim code and VTUNE

![DCO period](dco_period.png)

Both rings have the same trim units, so Ts against CTL_S and Tf against CTL_F lie on one curve (`make plots`, `benches/dco_curves.py`, pair runs of the extracted core at tt on the tree of 4eabddd). The mean step is 44.4 ps for CTL_S and 44.5 ps for CTL_F (40.6 to 47.4 ps, monotonic over all 16 codes), and tau runs from 620 ps at CTL_F 0 to -47 ps at CTL_F 15 with CTL_S at 14. VTUNE moves Ts from 13.33 ns at 0 V to 11.83 ns at VDDA.

## Power

| Supply | Conditions | Figure | Limit | Source |
|---|---|---|---|---|
| VDDA, average while converting | tt, 300 ns input, about 300 ns coarse and up to 180 ns fine | 0.433 mW | 0.55 mW | extracted, `range` bench |
| VDDA, idle with IREF on | ARM low, rings stopped; tt, ss_cold, ff_hot | 117.5, 114.0, 130.2 uA | reported | extracted, `wakeup` bench |
| VDDA, idle with IREF off | operating point with IREF off; tt, ss_cold, ff_hot | under 0.1, under 0.1, 8.0 uA | reported | extracted, `wakeup` bench |
| VDDD, logic | tt, every clock at its period, 0.1 transitions a period on the data inputs | 2.881 mW | reported | the flow's netlist and parasitics in OpenSTA, `flow` bench at 6f35cc7 |
| VDDD, logic | tt, one conversion every 10 us of a 300 ns input (below) | 1.609 mW | reported | the same run |

The idle current with IREF on is almost all the replica bias's, so the system stops IREF between conversions. With IREF off every starve device is off, and the keeper of each ring holds its stage five high, so the ring outputs stay at VSSA. The figures with IREF off are from the operating point with IREF off, which is where the bias lines come to rest after a long idle (the run reads -0.05 and -0.06 uA at tt and ss_cold, at its numerical resolution). After IREF returns, VBN and VBP settle within 0.5 mV in 45, 46 and 50 ns at tt, ss_cold and ff_hot, and a conversion of 150.3 ns started 200 ns after the return rebuilds within 0.12, 0.34 and 0.42 LSB with the settled periods, the same as one started 800 ns after it. IREF must therefore be back at least 200 ns before START (row `wakeup`, at most 1 us).

## Trim

The trim sees only what a tester sees: intervals applied at START and STOP, each known to the tester's accuracy, and the codes.

1. Write CTL_S 1110 and a trial CTL_F, and convert 32 dithered intervals from 0.5 to 11.5 ns. Fit one slope of NF against the interval, with an offset for each (EDGE, NC) pair and overflowed codes left out. tau is the inverse of the slope.
2. Bisect CTL_F (at most five evaluations, starting at 8) toward the tau nearest 390 ps. A missing or negative estimate counts as below the target, so a die whose tau is negative at CTL_F 8 is still searched toward CTL_F 0.
3. Move CTL_S by one code when CTL_F ends at 0 more than 20 ps below the target or at 15 more than 20 ps above it, and search CTL_F again.
4. At the chosen codes convert 128 dithered intervals from 0.5 to 300 ns, fit Ts, Th and tau by least squares, and write R = Ts/tau and H = Th/tau, each rounded to 10 fraction bits.
5. Take a beat run and a period run (section Field refresh) and store their R_b0, H_b0 and Ts0 with the fit's R0 = Ts/tau, H0 = Th/tau and tau0, unrounded.

R and H are unsigned with 6 integer and 10 fraction bits (0 to 63.999). Rounding leaves at most 2^-11 of an LSB in each word, so at NC = 31 the rebuilt value is off by at most 30 x 2^-11 + 2^-11 = 0.015 LSB. The trim at 1.8 V and 27 C gives the words below. In CI the search runs on the model's codes and the trimmed LSB is measured on the transistors at the chosen code.

| Trim figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Codes chosen (CTL_S, CTL_F) | 14, 5 | 14, 5 | 14, 5 | model |
| tau estimates at CTL_F 8, 4, 6 and 5 | 269, 444, 356, 398 ps | 274, 460, 372, 407 ps | 257, 425, 343, 385 ps | model |
| R | 32.438 (0x81C0) | 34.454 (0x89D1) | 31.297 (0x7D30) | model |
| H | 16.119 (0x407A) | 17.123 (0x447E) | 15.558 (0x3E3B) | model |
| Trimmed LSB, eight tester intervals at the chosen code | 394.6 ps | 410.2 ps | 380.0 ps | extracted |

Over 30 fixed-seed local-mismatch samples of the DCO pair at tt the default codes give tau from 97 to 572 ps. The same search, on each sample's model codes, brought all 30 samples into 350 to 430 ps (361 to 412 ps), three of them at CTL_S 15 and CTL_F 0 (`dco_pair` bench, extracted core with the rest schematic, `.ci/run` on a clean clone of ee693a8). `make trim-codes` runs the whole search on transistor codes: at tt it chose CTL_S 14 and CTL_F 5 and read a trimmed LSB of 395.1 ps (`signoff run benches/trim_codes.toml` on the tree of aacf068, 51 minutes on one core).

## Field refresh

With the words and tau of the trim at 1.8 V and 27 C, the rebuilt time drifts with supply and temperature by up to 51, 61 and 77 LSB at tt, ss_cold and ff_hot over 1.62 and 1.98 V and -40 and 125 C (model). The system therefore refreshes R, H and tau in the field from two count runs, each started by ARM like a conversion.

| Run | Inputs | Count | Figure |
|---|---|---|---|
| Beat, B beats (1 to 4095) | START, then STOP as for a conversion | F, the fast edges after the first change of decision up to and including change 2B + 1, and F_high, those of them decided high | R_b = F/B, H_b = F_high/B |
| Period, window of 2^W SYSCLK periods (W up to 20) | START alone | Slow rising edges inside the window | Ts = 2^W x 10 ns / count |

F/B is Ts/tau as the detector sees it, with both rings running on the shared bias, and F_high/B is the decided high time over tau, thresholds included. B = 1024 takes about 0.4 ms. The counts are 21 bits wide and are read as three 16-bit words.

| Word | Bits |
|---|---|
| COUNT_LOW | count<15:0> |
| HIGH_LOW | high count<15:0> |
| COUNT_STATUS | 15 valid, 14:10 zero, 9:5 high count<20:16>, 4:0 count<20:16> |

The refresh (`hestoa/refresh.py`) scales the trim's fitted figures by the drift of the counts:

    R = R0 R_b / R_b0,    H = H0 H_b / H_b0,    tau = tau0 (Ts / Ts0) (R_b0 / R_b)

The fitted figures are kept because the conversion's effective periods differ from the settled ones that the counts see (start-up kick and first periods). At the trim point the fitted R, H and tau lie up to 0.6, 0.7 and 0.6 % from the settled Ts/tau, Th/tau and tau (model bench, run below). The baseband writes R and H, rounded to 10 fraction bits, and rebuilds T = tau ((NC - 1) R + EDGE H + NF - 1/2). The refresh rejects, with a message that names the fault, a run without its valid bit (it ended on an overflow, ARM or RST_N), a zero or missing count, a run of the wrong mode, a garbled word (not 16 bits, or reserved bits set), a Ts outside 0.84 to 1.18 of Ts0 (the drift budget is 0.88 to 1.16), an H_b/R_b outside 0.9 to 1.1 of its trim-point value (the duty cycle budget is 48 to 52 %), and a tau outside the specification's 300 to 500 ps.

The refresh error is the worst absolute error of the rebuilt time over 0.5 to 300 ns, inputs tau/7.3 apart, in the end's own settled tau, with B = 1024 and W = 16 (`model` bench, project row `refresh_error`, `signoff sim signoff/hestoa.toml model --corner tt,ss_cold,ff_hot` at 3843fb1, model; the CI run read the same to the printed digits). Quantisation alone gives 0.5 LSB.

| Refresh error | tt | ss_cold | ff_hot |
|---|---|---|---|
| At the trim point, 1.8 V and 27 C | 0.65 LSB | 0.60 LSB | 0.68 LSB |
| 1.62 V, -40 C | 0.66 LSB | 0.68 LSB | 0.67 LSB |
| 1.62 V, 125 C | 0.60 LSB | 0.60 LSB | 0.62 LSB |
| 1.98 V, -40 C | 0.68 LSB | 0.64 LSB | 0.72 LSB |
| 1.98 V, 125 C | 0.69 LSB | 0.67 LSB | 0.69 LSB |
| Worst of the four ends without the refresh | 50.6 LSB | 61.4 LSB | 76.8 LSB |

## Logic

The controller keeps asynchronous counters on the detector's CNC and CNF and sits beside the register file on SYSCLK (`rtl/controller.sv`, `rtl/hestoa_logic.sv`). The self-checking bench `benches/logic_bench.sv` drives decision sequences into the logic and compares every word and flag with a reference function written from the conversion steps: known answers of the counting rule and of re-arming by ARM alone, NC and NF overflow, RST_N and ARM during a conversion, a second START or STOP, a CTL write during a conversion, the registers across RST_N and SYS_RST_N, and 400 random conversions. The count runs are compared with a reference of their own: known beat runs with B of 0, 1, 2, 1024 and 4095, half beats of 127 and 128 edges, 40 random beat runs, period runs with W of 0, 1, 9 and 20 and with W = 31 taken as 20, START late, no slow edge, each run ended by ARM and by RST_N, a conversion after each run and each run after a conversion, the new registers read back, and COUNT_MODE and BEATS written during a run. Each period count must equal the slow edges inside the window and lie within one of window/Ts. ARM re-armed from 0.1 to 40.1 ns after RUN falls, in 0.5 ns steps, must give one DONE per conversion with its own word. The bench made 2995 checks with 0 failures (`signoff sim signoff/hestoa.toml logic --corner tt` on 2aa6b89). The reset test `benches/logic_reset.sv` asserts both resets from unknown pins and finds 0 unknown output bits in reset, after it and once armed, in Icarus.

`flow/run.sh` places and routes the logic with the stock OpenROAD flow on sky130hd (command bench `flow`). Clocks are CNC (10.0 ns, the shortest slow period of the design's window), CNF (9.4 ns), SYSCLK (10 ns) and ARM (40 ns), asynchronous to each other. RUN clocks the flops that hold the run's mode and overflow and the end toggle, on a clock generated from ARM at the gate that drives RUN. DETECT arrives after CNF's falling edge as the crossing sweep measured it: its latest change comes 2.50 ns before the next fall and its earliest 6.95 ns after a fall (the shortest settling and hold times of `make sweep` at 6f35cc7, align_logic drawn, rounded down). Timing is repaired and reported at the slow (ss, 1.60 V, 100 C, maximum RC) and fast (ff, 1.95 V, -40 C, minimum RC) corners with a 5 % derate.

| Logic figure (`signoff sim signoff/hestoa.toml flow --corner tt` at 6f35cc7, 5.3 minutes on 2 cores) | Value |
|---|---|
| Violations (routing DRC, antenna, slew and capacitance, pulse width) | 0 |
| Worst setup slack, slow and fast corners, 5 % derate | 0.333 ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.148 ns |
| Die | 185.91 by 185.91 um (34562 um2) |
| Standard cells | 1378 cells, 15928 um2, 48.5 % of the core |
| Power at tt, every clock at its period | 2.881 mW |
| Power at tt, one conversion every 10 us | 1.609 mW |

The power is taken from the routed netlist and its parasitics at the tt Liberty (25 C, 1.80 V), with 0.1 transitions a period on each data input. With every clock at its period it is an upper bound, because the conversion clocks run only during a conversion. The second figure takes one conversion every 10 us of a 300 ns input: ARM and RUN toggle once a conversion, CNC runs for the 300 ns coarse step and CNF for one beat (32 periods of 9.4 ns), and SYSCLK runs throughout, so most of it is SYSCLK's. The flow's `make lvs` fails as installed, so the script stops before it, and the GDS gets no DRC beyond the router's own.

## Layout

![whole analog part](analog_layout.png)

The whole analog part `hestoa_core` is 227.5 by 106.7 um, with its LEF written by Magic (`make layout`, `build/layout/hestoa_core.lef`). `vernier_core` (both DCOs, one cell placed twice and mirrored about the arbiter's axis, the rising arbiter drawn in mirror pairs and `align_fall`) sits at its centre, the replica bias below the arbiter on the axis, one edge pulse cell mirrored above, and `align_logic` beside `align_input` on the OSCF side. Every cell passes DRC in KLayout and Magic and LVS in netgen, the LEF passes the sign-off's check, and the extraction of the whole part is simulated by every converter bench (`signoff run signoff/hestoa_core.toml`).

| Pin | Layer | Edge |
|---|---|---|
| START, STOP, RUN, CNC, CNF, DETECT | met4 | top |
| VDDA, VSSA | met4 spines, 1.2 um | top and bottom |
| CTL_S0 to CTL_S3, VTUNE_S, IREF | met3 | left |
| CTL_F0 to CTL_F3, VTUNE_F | met3 | right |

![vernier core](core_layout.png)
