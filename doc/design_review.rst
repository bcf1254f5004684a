Design review
=============

The plan was reviewed against the specification before design work, by working concrete cases through it, and corrected. A second reading of the plan found more cases (rows 12 to 14), the work on matching, the detector and the drawn core added rows 15 to 24, a reading of the drawn core and of the plan for the model and the trim added rows 25 to 28, the same reading of the plan for the logic added rows 29 and 30, the plan for the field refresh added rows 31 to 34, the count runs in the logic and on transistors added rows 35 to 39, the noise estimate's repairs added rows 40 and 41, and drawing the whole analog part added rows 42 to 45. The table keeps each finding with the case that fails, its severity, the fix, and the test or run that covers it. "Open" means the covering run is not built or not run yet; such items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An arbiter reset while both inputs are high loses the last coarse count at 2Ts + 0.1 ns (about -30 LSB), and at 2Ts - 0.1 ns the grant pulse ends before it is sampled, so EDGE reads 0.
     - blocks code_error
     - A mutual-exclusion element that keeps its grant until its own input falls (``arbiter``).
     - code_error row; crossing sweep (``make sweep`` at 18dd097, arbiter and ``align_fall`` extracted, 270 conversions at tt, ss_cold and ff_hot, all within 0.54 LSB)
   * - 2
     - C cleared straight from OSCF while the arbiter can take up to 1 ns at ss_cold gives a runt CNC at Ts + 0.1 ns, NC one short and a code about -31 LSB off.
     - blocks code_error
     - C is cleared by the OSCF edge delayed by D, the same edge that latches the first decision (``align_logic``).
     - code_error row; crossing sweep at tt, ss_cold and ff_hot (row 19)
   * - 3
     - A decision sampled at two gate delays precedes the arbiter's resolution, and one sampled at 2 ns moves the falling threshold by the release of the grant (+4 LSB at 150.3 ns).
     - blocks convert, code_error
     - Every OSCF edge gets one decision with two thresholds, each from its own mutual-exclusion element: OSCS against OSCF for the rising one, inverted OSCS against OSCF through matched inverters for the falling one (rows 17 and 18). A static gate combines them, and DETECT latches it from the edge delayed by D for a further D.
     - convert and code_error rows; rows ``rising_threshold`` (-0.2, +0.6 and +0.2 ps at tt, ss_cold and ff_hot, nominal, ``.ci/run`` on a clean clone of a721d49, extracted), ``falling_threshold`` and ``falling_threshold_mismatch``; crossing sweep (row 19)
   * - 4
     - NF counting the edge that gives EDGE reads one count high (+1.24 LSB at 2Ts + 0.1 ns).
     - blocks code_error
     - NF counts the OSCF edges after the first, up to and including the first whose decision differs. The controller has no synchroniser, so no latency is taken off.
     - ``tests/cases/cosim_smoke.sp`` known answers (EDGE 0, NC 3, NF 4 for decisions 1, 1, 1, 1, 0); logic bench (``benches/logic_bench.sv``): known answers NF 1 for decisions S, F and NF 2 for S, S, F, and every word against the reference of the conversion steps
   * - 5
     - Only RST_N cleared the counters, so a conversion re-armed by ARM alone read about -245 LSB, and the DCOs ran on after DONE.
     - blocks convert_typical
     - RUN low, from RST_N, ARM or the end of a conversion, holds C high, clears the counters and EDGE and drops both enables.
     - sequence bench; smoke deck re-arm case; logic bench: the four intervals of ``make demo`` (7.1, 55.5, 99.9 and 5.4 ns, words 1082, 028a, 1408 and 008e) re-armed by ARM alone, and 400 random conversions each re-armed by ARM alone
   * - 6
     - A code-error budget of 0.5 LSB plus 180 ps fails at tau = 325 ps.
     - blocks code_error at a fast corner
     - The systematic terms are held to 100 ps, a third of the lowest tau at the default codes.
     - code_error row at every corner
   * - 7
     - Trim capacitors on the NAND stage make the slow DCO's startup longer than the fast one's by tau/10.
     - costs margin
     - No trim capacitors on stage five.
     - startup bench prints the mismatch (-0.7 ps at tt)
   * - 8
     - Equal starve currents do not give 50 % duty, so a Ts/2 edge weight is 132 ps off at ff_hot.
     - blocks code_error at ff_hot
     - The rebuild uses the measured high time Th.
     - code_error row at ff_hot; startup bench prints the duty
   * - 9
     - A 48 ps CTL step needs 0.33 fF a node, below the smallest kit capacitor.
     - blocks the trim rows
     - One switched MOS unit of about 0.6 fF effective a step, with its off-state residual budgeted.
     - trim bench prints tau at every code it evaluates
   * - 10
     - A 65 ps step and a two-code tau estimate let the trimmed LSB reach 447 ps and drift out of 300 to 500 ps.
     - blocks lsb_trimmed and the drift rows
     - Step of 40 ps at most, tau fitted from at least eight dithered intervals, and Ts held within 0.84 to 1.18 of its trim-point value.
     - trim bench
   * - 11
     - The CPU table added up to 224 minutes with inconsistent per-run times.
     - costs CI time
     - Budgets scaled by simulated time. The rate measured on the first whole circuit was about 0.6 CPU seconds a simulated ns at tt.
     - CI run time, recorded in the README: 18 minutes on 8 cores for ``.ci/run`` on a clean clone of a721d49, with the converter benches stepping up to 40 ps
   * - 12
     - Ts falls with supply, so a chip that measures 10.0 ns at 1.98 V on fast silicon has about 8.2 ns at 1.62 V and a full scale of 254 ns, while no sign-off corner combines fast process with low supply.
     - blocks range at a corner that no row visits
     - Nominal Ts is 12.4 ns, and the trim bench converts the DCO pair at both supplies and both temperature ends of each process corner and prints the smallest 31 Ts (``trim.range_min_ns``), which the project's own row ``range_ends`` holds to 300 ns.
     - row ``range_ends`` of ``signoff/hestoa.toml``
   * - 13
     - The last coarse count can be a runt when the arbiter grants the slow input just before C falls, which a real flop may miss while the cosim counter counts any pulse.
     - blocks code_error at multiples of Ts
     - C is cleared only once the first delayed OSCF edge has passed and the slow grant is low, so a grant given before that edge lasts until OSCS falls and one given after it is never counted.
     - crossing sweep (``make sweep`` at 18dd097, arbiter and ``align_fall`` extracted): narrowest CNC pulse 5.82, 5.21 and 5.94 ns at tt, ss_cold and ff_hot against 0.36 ns for the kit flop at ss
   * - 14
     - DETECT races the controller's clock edge CNF, so NF can be one off in routed logic when the clock tree is slower or faster than D.
     - blocks code_error after the flow
     - The controller samples DETECT on CNF's falling edge, in the middle of its valid window. The input delays of DETECT after CNF go into the flow's constraints.
     - smoke deck; crossing sweep (``make sweep`` at 18dd097: DETECT settles 5.13, 3.83 and 5.44 ns before CNF falls and holds 6.75, 7.30 and 6.47 ns after at tt, ss_cold and ff_hot); flow constraints (``flow/constraint.sdc``: DETECT's input delays after CNF's falling edge at most 9.4 - 3.83 ns and at least 6.47 ns, with worst setup and hold slack of 0.902 and 0.074 ns at the slow and fast corners with a 5 % derate, ``flow`` bench in ``.ci/run`` on a clean clone of 204fa6f)
   * - 15
     - Late slow grant. At ss_cold with the slow edge about 1 ps ahead the arbiter granted OSCS about 0.9 ns late. C kept and counted that CNC pulse, but SEEN had closed its window, so the first decision read F with one coarse count too many.
     - wrong codes at multiples of Ts
     - The first decision takes C in place of the slow grant (the decision gate passes GS only with C or with the second edge onward), so a grant that C counts is decided as S and one that arrives after the first delayed edge is neither counted nor decided. C alone is not the decision, because the falling element decides the case where OSCS falls within D of the first OSCF edge. The NAND pair of the arbiter is low-vt.
     - crossing sweep (``make sweep``, schematic): rising threshold at the first OSCF edge in 1 ps steps around the change at every corner (at ss_cold a lag of +0.98 ps gives a grant 0.34 ns late, counted and decided S, 0.50 LSB), and OSCS falling up to D + 0.2 ns after the first OSCF edge, all decided S and counted (the script now steps one point past D + 0.3 ns)
   * - 16
     - Charge sharing into SEEN. The floating nodes set1 and keep_seen_n dipped seen_n from 1.8 to 1.28 V at tt, and with an earlier arbiter it tripped at ss_cold and held DETECT high.
     - hangs a conversion
     - SEEN and every dynamic node are removed. The decision is a static gate, and the DETECT latch is a static latch with a clocked keeper.
     - crossing sweep prints the lowest level of the latched decision while it holds a one: 1.61 V at tt, 1.26 V at ss_cold (1.62 V supply), 1.79 V at ff_hot (``make sweep`` at 18dd097, arbiter and ``align_fall`` extracted; 1.63, 1.47 and 1.79 V on the schematic cells)
   * - 17
     - The first falling decision was not repeatable within 10 to 20 ps, and at ss_cold conversions read EDGE = 1, NF = 1 with OSCS still high 30 ps after the first OSCF edge, because the window scheme compared the release of the grant with an unmatched buffer delay and had no regeneration.
     - blocks the falling threshold budget (25 ps)
     - A second ``arbiter`` (the falling element) between OSCS_N, one inverter from OSCS in ``align_dummy``, and OSCF_R, two inverters from OSCF in ``align_input``, drawn with both stages as ``align_fall`` inside the core (row 24). Four gate loads on OSCS_N match the second inverter.
     - ``skew_fall`` bench with rows ``falling_threshold`` and ``falling_threshold_mismatch`` (extracted figures in row 24; on the first schematic +1.0, +7.6 and -0.9 ps nominal, and a mean plus three sigma of 20.3 ps over 30 samples at tt); crossing sweep (schematic cells), falling threshold at -0.2, +6.7 and -1.3 ps at the first and a later OSCF edge, each a single change of decision
   * - 18
     - The arbiter's file did not show the current reuse that the specification asks for.
     - specification not shown
     - The file names the path of the regenerating current: with both inputs high each half is an inverter whose cross-coupled PMOS (``xps_fb``, ``xpf_fb``) and NMOS (``xns_fb``, ``xnf_fb``, under ``xns_in``, ``xnf_in``) carry the same current, as in the current-reuse arbiter of "A Cyclic Vernier Two-Step TDC for High Input Range Time-of-Flight Sensor Using Startup Time Correction Technique", section 2.B.
     - ``arbiter_regen`` bench of ``benches/sweep.toml`` (schematic): regeneration time constant 28, 138 and 21 ps and average current of one element 6.2, 5.3 and 7.8 uA with both DCOs running, at tt, ss_cold and ff_hot
   * - 19
     - The crossing sweep kept its own corners, model paths and tt periods in a 700-line script, and was run at tt only.
     - a check that could not follow the corners
     - The sweep is a plain deck (``benches/detector.sp`` in ``benches/sweep.toml``) stepped by ``signoff sim --at lag_ps=...``, with its periods as deck parameters, and ``scripts/sweep.py`` runs it at tt, ss_cold and ff_hot and reads the codes (``make sweep``).
     - ``make sweep`` at tt, ss_cold and ff_hot (5 ps steps refined to 1 ps around each change; 253 conversions on the schematic cells and 270 with the arbiter and ``align_fall`` extracted at 18dd097, all within 0.54 LSB); ``tests/test_sweep.py``
   * - 20
     - Local mismatch alone (twelve samples at tt) spread tau from 25 to 736 ps and Ts by about 15 %, mostly from the replica bias, so about a quarter of dies could not be trimmed into 350 to 430 ps and the lowest Ts left 303 ns of range.
     - product fails on a quarter of dies
     - Bias mirrors of long 4/2 um units, starve devices at 4.5/0.5 and 1/1 um, trim units of 1.1/0.18 um for a step of 44.5 ps at tt (at most 49.3 ps at ss, 1.8 V and 27 C), default codes CTL_S 1110 and CTL_F 0101.
     - ``dco_pair`` bench, 30 samples at tt: Ts spread 2.14 % and 27 of 30 samples trimmable on the schematic rings with the first trim units; on the extracted core with the present ones (``signoff sim signoff/hestoa.toml dco_pair --corner tt --samples 30``, b7656fa) Ts spread 2.05 % and all 30 trimmable, worst margin +117 ps (rows ``pair_ts_spread`` and ``pair_trim_margin``); the top codes reach about 2.8 sigma of the offset between the rings; ``make mismatch`` on 19ee05c, ten samples of the whole converter at Ts less and more 20 ps, every code within 0.83 LSB of the sample's own tau
   * - 21
     - A bias branch for each DCO would turn the start-up kick, common to both rings on shared lines, into a difference between them and add the mirror's mismatch.
     - product fails
     - VBN and VBP stay shared, and the kick is measured: the first slow and fast periods lie 52 and 48 ps short of the settled ones and the slow period across STOP 37 ps short at tt (extracted core). About half is the starve devices' channel charge on the lines, mostly VBP, and the rest a late first output edge from the charge that the static ring leaves inside stage five, common to both rings.
     - ``startup`` bench (b7656fa); scratch runs with ideal bias lines and four attempts in ``doc/failures.md``; ``startup_kick`` in ``signoff/pending``
   * - 22
     - The three drawn leaves listed apart would leave the wires between them unchecked and unextracted, so code_error and arbiter_skew could not run on the extracted core.
     - a check cannot run
     - One drawn cell, ``vernier_core``, with its own schematic and analog configuration, placed by ``hestoa_core`` and listed with its layout for every bench; the arbiter and ``align_fall`` are listed with cells of the same layout for the detector benches.
     - ``signoff/vernier_core.toml`` (DRC, LVS, row ``core_skew``, layout fault); every bench of ``signoff/hestoa.toml`` on the extracted core
   * - 23
     - The drawn ring nodes carry 18 to 29 fF of wiring against the 2 fF estimate, which put Ts at 17.7 ns and the first edge at 3.25 ns at ss_cold on the extracted core.
     - blocks startup at ss_cold, moves every period
     - MIM loads cut from 3.4 by 3.4 um to 1.6 by 1.6 um.
     - ``startup`` bench on the extracted core: Ts 12.55 and 15.05 ns, first edge 1.88 and 2.30 ns at tt and ss_cold
   * - 24
     - The drawn dummy puts about 16 fF on OSCS_N, which moved the falling threshold to +103 ps at tt on the extracted cells. An estimated 16 fF on align_logic's inverted OSCF node still left +27 ps at ss_cold and -49 to +54 ps over 30 samples at tt, because the two wired nodes switched through devices of opposite type with slow edges.
     - blocks the falling threshold
     - The falling element is drawn inside the core with its two input stages (``align_fall``): ``align_dummy`` on OSCS and ``align_input`` on OSCF, input inverters and xrise at 0.84/1.68 um, four delay loads on OSCS_N. Both wired inputs of the element rise through a PMOS. OSCF_B stays two inverters from OSCF so that the decision latch closes before OSCS falls, and CNF comes from behind xrise.
     - ``skew_fall`` bench (extracted ``align_fall``, c3e8bcd): -1.4, +13.8 and -6.7 ps at tt, ss_cold and ff_hot; ``skew``: -0.3, +0.6 and +0.1 ps; ``core_skew`` +1.7, +1.2 and +2.1 ps (``signoff run signoff/vernier_core.toml``); over 30 fixed-seed samples at tt the mean and three sigma of the falling threshold span -18.8 to +13.8 ps and those of the rising one -9.7 to +8.2 ps (``.ci/run`` on a clean clone of a721d49, both rows met)
   * - 25
     - At ss_cold, conversions of 5, 17 and 29 Ts + Th - 30 ps read EDGE 1 and NF 1 (+0.58 LSB), and the falling threshold seen from the pins lay 30 to 45 ps from Th, while ``skew_fall``, which drives the detector from pulse sources through one inverter with 4 fF wires, read +14.1 ps.
     - over the 25 ps budget line, and a model would take the wrong threshold
     - ``benches/thresholds.sp`` bisects STOP around Ts and Ts + Th on the core fixture with both drawn rings, and prints at each flip the lag between the two edges at OSCS and OSCF (rows ``rising_lag`` and ``falling_lag``, which the model takes) and the STOP-referred offset against the same run's Ts and Th (compared with the model's prediction in the ``agree`` bench, never fed to it). The drawn rings' edges are about five times slower than the pulse-source edges, which moves a threshold read at mid-supply. With them the falling lag is -16.3 ps at ss_cold, and the rest of the -46.6 ps offset is the start-up kick and the first periods, which the model has in its edge times. No circuit change was needed.
     - ``thresholds`` bench at tt, ss_cold and ff_hot (rising lag +1.5, +2.3 and +2.3 ps and falling lag +3.0, -16.3 and +2.4 ps at tt, ss_cold and ff_hot, extracted core, ``.ci/run`` on a clean clone of e2cf14f); ``agree`` bench, model against deck offsets (STOP-referred offsets of the deck against the model's flips, rising -47.3 against -53.2, -21.1 against -28.7 and -73.3 against -78.1 ps, falling -42.7 against -40.6, -46.3 against -39.3 and -66.1 against -67.0 ps, same run)
   * - 26
     - Random intervals on the extracted core read up to -0.64 LSB at tt and -0.75 LSB at ff_hot against the periods of a short reference conversion, and up to 0.50, 0.74 and 0.52 LSB at tt, ss_cold and ff_hot against settled periods, because the rings do not start at their settled periods and the slow period across STOP is short by an amount that depends on where STOP falls.
     - input-dependent error, and an ill-defined reference
     - The model takes each ring's periods one by one until they settle within 1 ps, and the shift of the slow ring's edges after STOP from four phases of STOP in the slow period, merged on the time after STOP and interpolated. The ``agree`` bench converts an interval 50 ps past 3 Ts + Th and one with STOP nine tenths of a slow period after an OSCS rising edge besides 3.3 and 251.7 ns. Every row that rebuilds a code names its periods (README, model and trim).
     - ``agree`` bench at tt, ss_cold and ff_hot (codes equal at every interval and corner but 251.7 ns at ss_cold, one NF count apart (row ``agreement`` 0, 1 and 0 LSB, same run)); ``model`` bench (INL 0.065, 0.058 and 0.092 LSB rms after trim at 1.8 V and 27 C, same run)
   * - 27
     - The trim search evaluated CTL_F = 8 first. A die at 120 ps at the default codes (-2.4 sigma) can be trimmed (CTL_F = 0 and one CTL_S step give about 387 ps), but its tau at CTL_F = 8 is negative, the tester codes overflow and the search stopped with an error.
     - 1 to 3 % of trimmable dies rejected
     - A tau estimate that is missing or not positive counts as below the target, so the bisection goes on toward CTL_F = 0, and overflowed codes are left out of the slope. The search says when it ends at either end of CTL's range.
     - ``tests/test_trim.py`` (the 120 ps die is trimmed to CTL_S 15 and CTL_F 0 at 387 ps from model codes; missing and negative estimates; a search ending at either end); the search on each of the 30 ``dco_pair`` samples (all 30 samples trimmed into 361 to 412 ps, three of them at CTL_S 15 and CTL_F 0 with 97 to 137 ps at the default codes, same run)
   * - 28
     - On a machine without the Python extras, ``make demo`` stopped at the layout script's import of gdstk, because only ``.ci/run`` installed the package.
     - the README's commands fail on a fresh machine
     - ``make demo`` and ``make test`` install the package with its extras (``make setup``) before they run, and ``.ci/run`` only calls ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME (e2cf14f, HOME empty)
   * - 29
     - DONE was decoded as "not armed and not OVF", so after an overflow (no STOP, NC = 32 near 400 ns) or a reset during a conversion a DONE synchronised to the system clock never rose and the result register kept the last word.
     - the system never sees the conversion end
     - The end of a conversion is RUN's fall, for a decision, an overflow, RST_N or ARM dropped, and RUN rises again only when ARM arms the next conversion. The fall toggles an end flag that two SYSCLK flops take, and the load that answers it puts the word and OVF into the result register together and raises DONE. OVF marks every end without a decision (ARM dropped included), with the word saturated.
     - logic bench (``benches/logic_bench.sv``): NC and NF overflow, no START, no STOP, RST_N in the coarse and in the fine step, ARM dropped before and after START, each ending in DONE with OVF; smoke deck overflow and reset cases through d_cosim
   * - 30
     - CTL_S and CTL_F taken straight from registers written on the system clock: a CTL_S write at NC = 10 of a 250 ns conversion lengthens the remaining slow periods by 44.5 ps each (1.1 LSB), and a CTL_F write in the fine step moves NF by about one.
     - wrong codes
     - The rings take CTL from a latch that is transparent only while ARM is low. RST_N resets only the conversion logic, and the trim and ratio registers have their own reset from SYS_RST_N, so a conversion abandoned with RST_N keeps its trim.
     - logic bench: a CTL write at NC = 10 leaves the rings' code until ARM falls, and CTL_S, CTL_F, R and H read back unchanged across RST_N and return to their defaults after SYS_RST_N; the planted fault ``tests/faults/trim_reset_by_rst_n.patch``, which the bench fails
   * - 31
     - The refresh_error row takes no straight line off, so it carries the trim's own fit error: quantisation and the start-up kick already leave 0.64 to 0.75 LSB, and a fit from few intervals adds to it at NC = 30.
     - a row cannot be met
     - The words are fitted from 128 dithered intervals over 0.5 to 300 ns, and the row prints its figure at the trim point beside the ends.
     - ``tests/test_trim.py`` (at least 128 intervals over the span); ``model`` bench (error at the trim point 0.648, 0.603 and 0.677 LSB at tt, ss_cold and ff_hot, ``signoff sim signoff/hestoa.toml model --corner tt,ss_cold,ff_hot`` at 3843fb1, model)
   * - 32
     - H scaled as R H0/R0 keeps the duty cycle of the trim point, but the budget allows 48 to 52 % at every corner: a die at 50 % at the trim point and 48 % at 1.62 V and 125 C gets Th 240 ps too long, 0.62 LSB on every EDGE = 1 code.
     - refresh_error fails on a die inside the budgets
     - The beat run counts the fast edges decided high over B beats, which is H as the detector sees it, so H is measured, not scaled. The model's beat run leaves the start-up kick out, whose last shifts held over many beats moved the decided high time by about 100 ps at ss, 1.62 V and -40 C.
     - ``tests/test_refresh.py`` (a falling threshold 30 ps late in the field moves H and not R or tau); ``model`` bench (H_b/R_b at the four ends 0.976 to 1.020 of its trim-point value, same run)
   * - 33
     - tau from two separate counts, tau0 (Ts - Tf)/(Ts0 - Tf0), multiplies any change of the periods between the two windows by Ts/tau, about 31: VDDA 1 mV lower in the second window moves tau by 6.5 ps, 0.25 LSB at NF = 15.
     - wrong figure in the field
     - R is counted directly as the fast edges per beat with both rings running together, and only Ts comes from a window, so a drift between the runs moves tau by its own share: tau = tau0 (Ts/Ts0) (R_b0/R_b).
     - ``tests/test_refresh.py`` (known answers of R, H and tau, swapped counts, a factor of 2 in B and in the window); ``model`` bench, row ``refresh_error`` (0.685, 0.681 and 0.723 LSB at tt, ss_cold and ff_hot, same run)
   * - 34
     - A count run cut short by ARM or RST_N leaves a partial or an old count in the register: at 5 ms into a 2^20 window the refresh would read Ts = 25 ns and tau 35 times too large.
     - product fails
     - The refresh rejects a count without its valid bit, a zero or missing count, a run of the wrong mode, a garbled register word, a Ts outside 0.84 to 1.18 of its trim-point value, an H_b/R_b outside 0.9 to 1.1 of its own, and a tau outside 300 to 500 ps, each with a message that names the fault.
     - ``tests/test_refresh.py`` (each rejection); the logic's valid bit is the logic bench's (row 36)
   * - 35
     - A period run that drops RUN when its window closes on SYSCLK stops the ring before the synchronised window flag has fallen: a 2^6 window at Ts = 12 ns (53.3 periods) counts 51 or 52 edges, and a counter cleared by RUN low loses the count before the end reaches the register. A 20-bit counter overflows at Ts = 10 ns and W = 20.
     - count runs cannot be met, the count is lost
     - The counter counts while the synchronised flag is high, at both ends. The close reaches the controller one SYSCLK period after the window falls, and RUN falls only once both synchroniser flops are low. The counters are cleared on their own clocks or from the load until the next run is seen, never by RUN's fall, and they are 21 bits wide.
     - logic bench: each period count equals the slow edges inside the window and lies within one of window/Ts, at W of 0, 1, 9 and 20 (1059168 edges at a 9.9 ns slow period), with one slow edge under way as RUN falls; the planted fault ``tests/faults/window_stop_before_synchroniser.patch``, which the bench fails with 4 failures, each count one edge short (scratch copy of 1e259d4)
   * - 36
     - A count run cut short by ARM or RST_N ended in DONE with OVF low, and the register held a partial or an old count.
     - the refresh takes a wrong scale
     - A count run that does not end at its last beat or its window's close ends in DONE with OVF set, VALID 0 and zero counts, and so does a period run whose slow ring gave no edge before the window opened.
     - logic bench: beat and period runs ended by ARM and by RST_N, a period run ended by ARM in its lead, START late, no slow edge, half beat of 128 edges, NC and NF overflow of a beat run
   * - 37
     - ARM re-armed shortly after RUN falls raised RUN before the end had been seen on SYSCLK, so the result register loaded OVF or a word of the next conversion, or no DONE came.
     - the system loses or misreads a conversion
     - RUN is ARM and the armed flop gated by a pending flag, the end toggle against the load's answer, so an early arming is held until the load and RUN rises as DONE rises. The run's mode and the overflow flag are clocked by RUN's rise, so an early arming cannot change what the load reads.
     - logic bench: ARM re-armed from 0.1 to 40.1 ns after RUN falls in 0.5 ns steps, every conversion with one DONE and its own word (with RUN taken from ARM and the armed flop alone, 50 of the 81 steps fail, scratch copy of 1e259d4)
   * - 38
     - The d_cosim top with one 40-bit output vector read bits 32 to 39 (the register read data) wrong, because ngspice's Verilator shim tests an output bit with a 32-bit shift.
     - the benches read wrong data
     - The read data is a 16-bit port of its own, declared ahead of the other 24 bits, so the deck's list still runs from bit 39 down to bit 0.
     - ``tests/test_cosim.py``: CTL, COUNT_MODE, COUNT_LOW and COUNT_STATUS read through d_cosim in the smoke deck
   * - 39
     - The high count of a beat run is quantised once a beat, and while Ts/tau lies near a whole number every beat meets the slow ring at the same phase, so the errors add: at ss_cold (Ts/tau 39.95) three beats read F_high 57 against 3 Th/tau = 58.37, each high run 19 edges against 19.46. F, whose ends are changes of the same kind, stays within one count of B Ts/tau.
     - a count row that cannot be met as first written; H_b off by up to a count in the field when Ts/tau lies within about 1/B of a whole number
     - The count bench compares F and F_high with the decisions of the same run's own ring edges, counted as the logic counts them, and prints the ideal quantiser of the run's mean periods, B Ts/tau and B Th/tau beside them (on the extracted analog part that quantiser read three counts off at ss_cold, where Ts/tau is 39.94). In the field B = 1024 spreads the phases over the high window unless Ts/tau lies within about 1/1024 of a whole number, and the rings' jitter (about 35 ps a beat) spreads them further.
     - ``counts`` bench (row ``count_error``): F and F_high equal the ideal quantiser's at ss_cold (120, 57) and ff_hot (88, 44), period counts within 0.27 of window/Ts (``signoff sim signoff/hestoa.toml counts`` at b51cebd, transistors with the core extracted); ``tests/test_counts.py``
   * - 40
     - The jitter estimate took only the white density from 1 to 5 GHz, while the noise deck's own output at tt lies 87 and 153 times above it at 100 kHz and 22 and 30 times at 1 MHz (pull-up and pull-down), which moves whole periods over a conversion. The spread row also read 0 LSB at ss_cold, because 250 ns lies mid-bin there, so it showed where the input falls rather than the noise.
     - an estimate that leaves out its largest term
     - The model draws a period wander once a conversion, common to both rings from the shared lines and apart from each stage's own devices, split by the generators of .noise. The common part takes the larger of the band from 100 to 500 kHz and the shared lines' drift over the 250 ns window. The jitter bench prints the timing sigma of the walks and the spread of inputs dithered within one LSB beside the row. The noise deck instances the ring's stage (``dco_stage``) instead of a copy.
     - ``jitter`` bench (spread 0.50, 0.34 and 0.44 LSB, wander's effect 0.28, 0.28 and 0.23 LSB, dithered spread 0.40, 0.41 and 0.35 LSB at tt, ss_cold and ff_hot, ``.ci/run`` on a clean clone of ee693a8, model); ``tests/test_model.py`` (wander of zero and fixed wanders)
   * - 41
     - The logic's power was given only with every clock at its period, an upper bound for CNC and CNF, which run only during a conversion, and the datasheet gave no conversion time or rate.
     - a figure that a system designer cannot use
     - ``flow/report.tcl`` also reports the power at one conversion of a 300 ns input every 10 us, and the datasheet gives the typical and longest conversion times and the highest conversion rate at each corner.
     - ``flow`` bench (3.020 mW as the bound, 1.674 mW at that rate, same run); datasheet, section Conversion time
   * - 42
     - OSCS_N, the falling element's slow input, runs 42 um across the axis to align_logic on the OSCF side and carries 6.7 fF of wire against the 2 fF estimate, so the dummy's input inverter raised it late and the falling threshold at OSCS and OSCF lay at +35.4 ps at tt (limit 25 ps).
     - blocks falling_lag
     - The drawn wire takes the place of the dummy's delay load: two load inverters and one NMOS gate instead of four inverters (two alone gave -26.6 ps at ss_cold). The detector benches load the elements' outputs with the wiring that hestoa_core draws.
     - ``thresholds`` bench on the extracted analog part (falling lag +6.6, -12.1 and +1.2 ps at tt, ss_cold and ff_hot, ``signoff sim signoff/hestoa.toml startup thresholds --corner tt,ss_cold,ff_hot`` at c2e817f); ``skew_fall`` rows
   * - 43
     - The delay D of align_logic is set by minimum devices with one long stage, and the drawn nodes carry 4 to 12 fF that the schematic left out, so D grew from 1.4 to 3.3 ns at ss_cold and DETECT rose 5.5 ns after the OSCF edge, after the thresholds bench samples it.
     - blocks rising_lag at ss_cold; eats the decision window
     - The delay's long stage (xdelay2) is 0.5 um long, for D of 1.6 ns at ss_cold with the drawn loads. The window's (xclose2) is 1 um long, because at 0.5 um the window closed before a grant resolved 2.1 ns after the edges reached DETECT (31.7 LSB off in the crossing sweep at ss_cold). The skew bench's pulse sources run at 8 ns, as skew_fall's do, because a 4 ns period left the window shut before DETECT settled.
     - ``thresholds`` and ``skew`` benches at three corners (same run as row 42); crossing sweep at tt, ss_cold and ff_hot (``make sweep`` at 6f35cc7, 278 conversions within 0.54 LSB)
   * - 44
     - With IREF stopped every starve device is off, so the rings' static nodes hold their levels by leakage alone: at ff_hot n5 came to rest at 0.9 V and the ring output buffers and the detector's inputs drew 104 uA from the operating point with IREF off.
     - defeats stopping IREF between conversions
     - A keeper (0.42/0.15 um PMOS, gate on EN) holds n5 high while the ring is disabled, whatever the bias. It is off early in the rise of EN and adds 14 ps to the first edge at ss_cold (39 ps at l = 1 um).
     - ``wakeup`` bench (idle current with IREF off, from the operating point with IREF off, at three corners); ``startup`` row
   * - 45
     - On the extracted analog part ngspice's operating point at ff_hot put IREF at 15 kV and went on as a transient, which stopped with a time step too small.
     - a bench that cannot run
     - The core fixture gives IREF a guess of 0.4 VDDA (``.nodeset``), from which the operating point is the bias's own.
     - every converter bench at ff_hot
   * - 46
     - With the rings' own 0.65 ns edges, mismatch skew reached 47 ps rising, 81 ps falling (ss_cold).
     - fails arbiter_skew
     - Three-inverter ring outputs; OSCS path through a pass gate, replacing the loads of rows 17, 24 and 42; both paths doubled.
     - arbiter_skew, arbiter_skew_falling
