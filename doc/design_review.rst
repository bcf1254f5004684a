Design review
=============

The plan was reviewed against the specification before design work, by working concrete cases through it, and corrected. A second reading of the plan found four more cases (rows 12 to 15). The table keeps each finding with the case that fails, its severity, the fix, and the test or run that covers it. "Open" means the covering run is not built or not run yet; such items stand in ``signoff/pending``.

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
     - code_error row; crossing sweep at tt (all 61 points of each case within 0.51 LSB)
   * - 2
     - C cleared straight from OSCF while the arbiter can take up to 1 ns at ss_cold gives a runt CNC at Ts + 0.1 ns, NC one short and a code about -31 LSB off.
     - blocks code_error
     - C is cleared by the OSCF edge delayed by D, the same edge that latches the first decision (``align_logic``).
     - code_error row; crossing sweep at tt (ss_cold not run yet)
   * - 3
     - A decision sampled at two gate delays precedes the arbiter's resolution, and one sampled at 2 ns moves the falling threshold by the release of the grant (+4 LSB at 150.3 ns).
     - blocks convert, code_error
     - Every OSCF edge gets one decision with two thresholds. SEEN records whether the slow grant was high at any time in the window from the OSCF edge to the edge delayed by D, so a release inside the window does not move the falling threshold. DETECT latches SEEN at the delayed edge.
     - convert and code_error rows; crossing sweep at tt (rising threshold at +0.4 ps, falling at -3 to -5 ps in the recorded run, but the first-edge falling decision moved by 10 to 20 ps across runs, and SEEN can be tripped by charge sharing; both open)
   * - 4
     - NF counting the edge that gives EDGE reads one count high (+1.24 LSB at 2Ts + 0.1 ns).
     - blocks code_error
     - NF counts the OSCF edges after the first, up to and including the first whose decision differs. The controller has no synchroniser, so no latency is taken off.
     - ``tests/cases/cosim_smoke.sp`` known answers (EDGE 0, NC 3, NF 4 for decisions 1, 1, 1, 1, 0); logic bench (open)
   * - 5
     - Only RST_N cleared the counters, so a conversion re-armed by ARM alone read about -245 LSB, and the DCOs ran on after DONE.
     - blocks convert_typical
     - RUN low, from RST_N, ARM or the end of a conversion, holds C high, clears the counters and EDGE and drops both enables.
     - sequence bench; smoke deck re-arm case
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
     - CI run time, recorded in the README
   * - 12
     - Ts falls with supply, so a chip that measures 10.0 ns at 1.98 V on fast silicon has about 8.2 ns at 1.62 V and a full scale of 254 ns, while no sign-off corner combines fast process with low supply.
     - blocks range at a corner that no row visits
     - Nominal Ts is 12.4 ns, and the trim bench converts the DCO pair at both supplies and both temperature ends of each process corner and prints the smallest 31 Ts (``trim.range_min_ns``), which the project's own row ``range_ends`` holds to 300 ns.
     - row ``range_ends`` of ``signoff/hestoa.toml``
   * - 13
     - The last coarse count can be a runt when the arbiter grants the slow input just before C falls, which a real flop may miss while the cosim counter counts any pulse.
     - blocks code_error at multiples of Ts
     - C is cleared only once the first delayed OSCF edge has passed and the slow grant is low, so a grant given before that edge lasts until OSCS falls and one given after it is never counted.
     - crossing sweep at tt: narrowest CNC pulse 6.25 ns against 0.36 ns for the kit flop at ss
   * - 14
     - DETECT races the controller's clock edge CNF, so NF can be one off in routed logic when the clock tree is slower or faster than D.
     - blocks code_error after the flow
     - The controller samples DETECT on CNF's falling edge, in the middle of its valid window. The input delays of DETECT after CNF go into the flow's constraints.
     - smoke deck; crossing sweep at tt (DETECT settles 5.25 ns before CNF falls and holds 6.73 ns after); flow constraints (open)
