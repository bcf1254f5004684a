# Design failures

Each entry is a failure met while building the converter, with its cause and fix. Figures are from schematic runs at tt unless stated.

## Bias lines pulled by a starting ring

The first DCO cut (starve devices 3/1 and 9/1 um, bias diodes at 10 uA, 20 kOhm filters on VBN and VBP) ran its first period 450 ps short of the settled one, and took about 30 ns to settle, with 700 ps of phase lost in all. That error grows with the coarse count and breaks the rebuild.

Cause: while the ring is static every starve device sits at VDS = 0, in triode, and while it runs they are saturated. A third of the channel charge (Cox W L Vov / 3, about 7 fC for the 9/1 um PMOS) leaves the gate line when the ring starts. The phase lost is this charge over the bias diode's current, whatever the decoupling, so capacitors between or on the lines only spread it in time (scratch runs with 1 and 2 pF gave the same total).

Fix: starve devices at L = 0.25 um (about a seventh of the gate area for the same current) and both bias diodes carrying the full 30 uA stage current, with no filter resistors. The first period is now 38 ps short of the settled one at tt (startup bench), which is over the 20 ps budget line. The error cancels to first order in the code, because the fast DCO's own first period is short by the same amount and its kick on the shared lines shortens the concurrent slow period too, so it is left as a budget deviation and watched in the code-error rows.

## Mirror ratio off by narrow-width effect

The gm/ID and delay tables (`make tables`) showed the starve current at 14 to 22 uA instead of 30 uA.

Cause: the x3 mirror of the replica bias compared a 0.5 um wide input device with a 1.5 um wide output device. Their thresholds differ by up to 60 mV, so the ratio ran from 1.4 (ff, -40 C) to 2.2 (ss, 125 C).

Fix: three copies of the input device form the mirror, and the switch replicas match the stage's switches. With the current now 30 uA, the switches were widened (PMOS 3 um, NMOS 1.5 um) to keep the PMOS starve device saturated at ss_cold and to carry part of the larger node capacitance, the MIM load went to 3.4 by 3.4 um and the trim unit to 0.88/0.18 um. Ts is now 12.44, 14.07 and 12.71 ns at tt, ss_cold and ff_hot (scratch runs of one DCO with the bias), against 10.6 to 15.0 ns before.

## CTL step too small

With a 0.42/0.15 um trim unit the CTL step was 20.7 ps and tau at the default codes 228 ps.

Cause: the unit's channel only forms over part of the node's swing, so its effective capacitance was about half its gate capacitance.

Fix: a 0.55/0.18 um unit, which gives about 37 ps a step and tau of 401 to 406 ps at the default codes.

## Startup bench measured nothing

Every measure of the first startup run failed.

Cause: the `.control` block compared node voltages against `vdd/2`, and `vdd` is a netlist parameter, which the control language cannot read.

Fix: the mid level is taken from the saved supply node, `v(vdda)[0]/2`.

## Codes of zero after an ngspice reset

The first code-error bench timed the slow DCO in a short transient, set the six intervals with `alterparam`, and ran the conversions after `reset` in the same ngspice session. The codes then read NC = 0 and NF = 0 with DONE high, against a 12.24 ns input whose waveforms showed a normal fifteen-period fine step.

Cause: d_cosim does not bring its Verilator model back to a clean state across `reset`. The smoke deck `tests/cases/cosim_smoke.sp` shows the same when it is run once for 85 ns, reset and run again: its known answers EDGE 0, NC 3, NF 4 read EDGE 0, NC 0, NF 0.

Fix: no bench resets a deck that holds the controller. The code-error bench is a command bench that times the DCO pair in one ngspice run and converts the six intervals in a second one, rebuilding them against periods of that second run.

## Controller library not loaded in command benches

The first trim run converted nothing, because ngspice could not open `$ROOT/build/cosim/hestoa_cosim.so`: `$ROOT` is replaced by the sign-off tool in the decks that it reads, not in those that a command bench writes. ngspice reported the failed load and carried on with RUN low.

Fix: the command benches write the converter fixture with the repository's path in place of `$ROOT`, and stop on any "failed" or "cannot open" in an ngspice log.

## Late slow grant counted but not decided

A block sweep of the detector at ss_cold, with the slow edge about 1 ps ahead, saw the arbiter grant the slow input about 0.9 ns late. C kept and counted that CNC pulse, but the grant missed SEEN's window, so the first decision read F with one coarse count too many.

Cause: SEEN looks only inside the window up to the delayed OSCF edge, while C is cleared only once that edge has passed with the grant low, so a grant resolving near the window's end is counted without being decided.

Fix: SEEN is gone. The first decision passes C in place of the slow grant, so a grant that C counts is also decided as S, and one that arrives after the delayed edge is neither counted nor decided (design review row 15, crossing sweep at three corners).

## Charge sharing into the SEEN node

The crossing sweep saw seen_n dip from 1.8 to 1.28 V at tt on the committed circuits at each OSCF edge after a "seen" sample. With an earlier arbiter variant at ss_cold it tripped, DETECT stayed high and conversions ran to overflow.

Cause: the nodes set1 and keep_seen_n in align_logic float, are pushed below ground by falling gates, and share charge with seen_n when OSCF rises.

Fix: the decision is a static gate and the DETECT latch a static latch with a clocked keeper, so no dynamic node is left (design review row 16).

## Drawn core: gate pads under the met1 minimum area

The first align_dummy layout failed DRC on met1.6 (KLayout and Magic) at every one-finger device.

Cause: Magic's generator contacts the gate at both ends of the finger. The script wires only the pad that faces the routing channel, and the far pad alone (0.29 by 0.23 um) is under the 0.083 um² minimum.

Fix: the device placement in layout/parts.py draws a 0.36 by 0.26 um met1 patch over every unused pad.

## Drawn core: bodies left on an untied substrate

The first LVS of align_dummy reported every nfet body on `untied_substrate` and every pfet body on a well of its own.

Cause: the body strap took the guard ring's "left side" as the li shape with the smallest x, which is tied between the left side and the top side. The strap's mcon landed on the top side's middle, away from the ring.

Fix: only tall li shapes count as ring sides.

## Drawn core: estimated wire capacitors in the DCO schematic

LVS of the drawn DCO failed in `signoff run` because circuits/dco.spice holds ideal capacitors (`cw_n1` to `cw_out`) for the wires that the layout now draws.

Fix: the drawn cells' schematics hold no estimated wire loads, since every configuration now simulates their extracted layout. Until then `make layout` wrote copies without the `cw_` lines.

## Drawn core: first-edge skew from the dummy's wiring

The first core_startup run on the extracted core (tt) read -10.9 ps between the first OSCF and OSCS edges, against 0 ps on the schematic.

Cause: OSCS carried about 1.3 fF more than OSCF. The dummy's output row ran beside the OSCS row in the core's channel (0.52 fF, doubled by the Miller effect of an inverting node), and the dummy's stub up to the OSCS row had no counterpart on OSCF. The output inverter of a ring is driven by the slowly rising starved node n5, so its first edge moves by about 11 ps per fF of output load (1 fF added on OSCF at tt moved the figure by 11.5 ps).

Fix: nets with one stub leave the core straight up through the channel with no row, and OSCF leaves through a stub that mirrors the dummy's, in the slot where align_logic's input stage sits. `signoff run signoff/vernier_core.toml` then read -1.76, -1.95 and -1.32 ps at tt, ss_cold and ff_hot (extracted). The same sensitivity applies to whatever the converter's top level hangs on OSCF and OSCS outside the core.

## Drawn core: arbiter decision in the skew measurement

With START and STOP at the same instant the skew bench put the arbiter at its metastable point. Its decision kicks back into the winning input through the input devices' gate-drain capacitance and delays that input's edge by about 7 ps (schematic, tt), so the figure followed the decision rather than the wiring.

Fix: core_startup.sp runs twice, STOP 200 ps after START and START 200 ps after STOP, and averages the two path skews, so the kickback cancels (schematic: -7.42 and +7.42 ps, mean 0).

## Drawn core: ring nodes load far more than their estimate

The extracted DCO carries 19 to 31 fF of wiring on each ring node (n1 28.2, n2 20.6, n3 29.7, n4 19.2, n5 31.2 fF, `signoff extract signoff/vernier_core.toml dco`), against the 2 fF estimates in circuits/dco.spice. `signoff sim signoff/vernier_core.toml core_period` (code 8 on both rings) reads a slow period of 17.7 ns on the extracted core against 11.6 ns on the schematic less its estimates at tt, 22.3 against 14.8 ns at ss_cold and 16.8 against 10.6 ns at ff_hot. The first edge after enable is 2.41, 3.25 and 1.84 ns extracted against 1.41, 1.84 and 1.11 ns.

Cause: each device is drawn by the generator with its own guard ring, and every terminal reaches a met3 row in a channel through a met2 stub. A ring node has about nine such connections and rows that span two stage columns (about 16 um each, set by the 8 um VTUNE devices and the trim units) in both the pmos and the nmos half of the channel. A single trim unit's gate costs about 1.7 fF of wiring against 0.38 fF inside the generated device. Packing the switching nets into the rows nearest the devices and wider row pitch changed the totals by less than 3 fF.

Fix: the MIM loads went from 3.4 by 3.4 um to 1.6 by 1.6 um (2.0 by 2.0 um gave 12.7 ns and 1.2 by 1.2 um 11.7 ns at tt with the earlier starve devices), and the converter simulates the extracted core. With the starve devices sized for matching the nodes carry 18 to 29 fF of wiring, and `signoff sim signoff/hestoa.toml startup` on the extracted core reads Ts 12.55 and 15.05 ns and a first edge of 1.88 and 2.30 ns at tt and ss_cold. Drawing the ring with shared diffusion and local wiring would put the load back under the designer's control, and is not done.

## Short starve devices and small mirror units over local mismatch

Thirty fixed-seed samples of the DCO pair at tt on the first-cut sizes (`signoff sim signoff/hestoa.toml dco_pair --corner tt --samples 30`, schematic, default codes 1101 and 0010) gave Ts of 11.79 ns mean with a sigma over mean of 16.6 %, tau of 400 ps mean with a sigma of 320 ps (-409 to 1061 ps), a startup mismatch sigma of 126 ps (-366 to +210 ps), and 23 of 30 samples that CTL_S and CTL_F could bring into 350 to 430 ps. One sample ran its first slow period at 17.9 ns, so its fifth edge fell outside the bench's 75 ns window.

Cause: the x3 mirror of the replica bias was built from 0.5/0.25 um units, whose drain current spreads by about 13 % a device, and the starve devices at L = 0.25 um spread by 5 % (PMOS, 4.5/0.25 um) and 8 % (NMOS, 1.5/0.25 um). At L of 0.5 to 1 um the spread is 1.2 to 2.6 % for a gate charge only about twice as large (scratch runs of 40 copies at 30 uA, tt with the kit's mismatch).

Fix: a x6 mirror of 4/2 um units, starve devices of 4.5/0.5 um (PMOS) and 1/1 um (NMOS) in both rings and in their replicas, and two replicas in parallel on each bias line, which halves the dip that a starting ring leaves on the line. The bench window is 85 ns.

## Starve devices at L = 0.35 and 0.5 um

A first resizing, with PMOS starve devices of 3/0.35 um, NMOS ones of 0.75/0.5 um and the same bias as the committed one, gave a tau sigma of 108 ps and a Ts sigma over mean of 3.8 % over nine samples (scratch run, tt, codes 1101 and 0010).

Cause: at L = 0.35 um the PMOS current still spreads by 2.5 to 3 %, and 0.75 um is too narrow for the NMOS device at L = 0.5 um (3.5 %).

Fix: the longer devices above.

## Starve devices at L = 0.75 and 1 um with three replicas

A further step, with PMOS starve devices of 6/0.75 um, NMOS ones of 1.5/1 um and three replicas on each bias line, gave a sigma of 96 ps for the offset between the rings (tau at CTL_S 15 and CTL_F 0 and at the reverse codes, averaged) over 16 samples, against 119 ps over 30 samples for the committed sizes, and a Ts sigma over mean of 1.95 % against 2.27 % (scratch runs, tt). At nominal matching it lowered Ts at tt by 4 % to 11.96 ns, left the slow period across STOP 51 ps short of the settled one, and drew 108 uW more in the bias.

Cause: the offset fell far less than the devices' own spread (about 1.3 % against 2 %), so the starve devices no longer set most of the spread between the rings. The switches and trim units are the likely remainder and have not been isolated.

Fix: not kept. The sizes of the previous section are committed.

## Window decision at the falling threshold

The first detector set a dynamic node SEEN whenever the slow grant GS was high inside a window from the buffered OSCF edge to the edge delayed by D, and latched SEEN at the delayed edge. A later variant also set SEEN when C was still high with GS high at the first delayed edge, and made the arbiter's NAND pair low-vt. It was simulated on the detector alone and never run through the benches, and it kept the faults that follow.

Cause: the falling threshold came from a race between the release of GS (the arbiter's lock nodes, filter and two output inverters after OSCS falls) and the rise of oscf_b (two inverters after OSCF rises). The two paths are not matched and nothing regenerates between them, so a short overlap left seen_n near its trip point and the decision moved by 10 to 20 ps between runs of the same lag, and by more than 30 ps at ss_cold. The dynamic seen_n also shared charge with the floating nodes of its stacks.

Fix: SEEN and its window are removed. The falling threshold is decided by a second copy of `arbiter` (the falling element, in `align_detector`) between OSCS_N and OSCF_R, and a static gate gives the decision from both elements, GS and (C or the second edge onward), or FALL_F and OSCS_N. The DETECT latch is open for a delay D from the delayed edge (less if OSCF falls first) and holds until the next edge. C in place of GS at the first edge makes a late slow grant counted and decided alike. The crossing sweep (`make sweep`, 5 ps steps refined to 1 ps around each change, schematic) then finds each threshold within 7 ps of its crossing at tt, ss_cold and ff_hot, every decision changing once, and every conversion within 0.54 LSB, OSCS falling up to D + 0.2 ns after the first OSCF edge included.

## Falling element 22 ps early

With OSCS_N loaded by the copies of xbuf and xcnf alone, the falling element put the falling threshold at -22.0 ps at tt (`signoff sim benches/sweep.toml skew_fall --corner tt`, schematic), because the one inverter on OSCS is faster than xin and xrise together on OSCF.

Fix: two more gate loads (0.42/0.84 um inverters) on OSCS_N in `align_dummy`. The threshold is then +1.0 ps at tt, +7.6 ps at ss_cold and -0.9 ps at ff_hot (same bench, nominal matching). Three loads gave +12.2 ps at tt.

## Trim reach over local mismatch with the committed sizes

With the committed sizes and the default codes 1110 and 0011, thirty samples of the DCO pair at tt (`signoff sim signoff/hestoa.toml dco_pair --corner tt --samples 30`, schematic) give Ts of 12.52 ns mean with a sigma over mean of 2.14 %, tau of 398 ps mean with a sigma of 126 ps (83 to 665 ps), and a startup mismatch sigma of 42 ps (-74 to +123 ps). Three samples cannot be trimmed into 350 to 430 ps, because their tau at CTL_S 15 and CTL_F 0 is only 222, 323 and 330 ps. Every sample reaches 430 ps from above.

Cause: the step is about 36 ps at tt, so the top codes raise tau by at most 15 steps (about 540 ps) over the rings' own offset, whose sigma is about 120 ps. Reaching three sigma needs an offset sigma near 55 ps, or a step near 45 ps at tt, which would pass 50 ps at ss_cold. Larger starve devices (see above) cut the offset by less than their own spread.

Fix: open. The row pair_trim_margin is not met.

## Slow period across STOP

The startup bench now times the slow period that spans the fast ring's enable against the settled slow period (fifth to seventh edge). On the committed sizes (schematic, default codes) it reads -44, 0 and -57 ps at tt, ss_cold and ff_hot, and the first periods lie -37, +17 and -49 ps from the settled ones, against the budget's 20 ps. The first-cut sizes read -42 and -29 ps at tt on the same bench, so the larger starve devices and the doubled replicas leave the kick about where it was.

Fix: open. The convert row holds at every corner (0.13, 0.01 and 0.46 LSB), and the residual is left in the code-error budget.

## Falling element on the drawn dummy

On the extracted arbiter and dummy the falling threshold moved from +1.0 ps (schematic) to +102.7 ps at tt (`signoff sim signoff/hestoa.toml skew_fall --samples 0`).

Cause: the drawn dummy puts 14.8 fF of wiring on OSCS_N (15.7 fF inside the core), which feeds the falling element, while OSCF_R comes from align_logic, still a schematic without that wire.

Attempts, each at tt, ss_cold and ff_hot on the extracted cells:
1. An estimated wire of 15 fF on align_logic's oscf_n, as the dummy has on OSCS_N: +8.2, +39.2 and +4.7 ps.
2. The dummy's two extra gate loads removed as well, with the same 15 fF: -60.3, -75.0 and -47.6 ps, because the dummy's own wiring fell to 8.6 fF with them.
3. The estimate set to the 16 fF that the core draws on OSCS_N, gate loads kept: +0.4, +27.1 and -1.2 ps.

The third is kept. At ss_cold the threshold is still 7 ps outside the 20 ps row, because the slow path's wired node rises through a PMOS while the fast path's falls through an NMOS, and their ratio moves at the slow corner. Drawing align_logic's input stage as a mirror of the dummy, with both wired nodes switching the same way, was the fix that remained.

A fourth attempt made the falling element's input stages three times stronger (align_logic's xin and the dummy's input inverter at 1.26/2.52 um) to sharpen the edge on the wired node. With the 16 fF estimate kept, the threshold moved to -41.2, -60.4 and -32.8 ps at tt, ss_cold and ff_hot, because the drawn dummy's wiring changed with it, and it was not kept. Over 30 fixed-seed samples at tt the kept version reads -49 to +54 ps for the mean and three sigma (row `falling_threshold_mismatch`, against 20 ps on the schematic), because the slow edge on the wired OSCS_N lets the offsets of the element's input devices move the threshold further.

The falling element was then drawn inside the core with both of its input stages, as the cell `align_fall`. Attempts on it, each at tt, ss_cold and ff_hot:

5. An OSCS path of three inverters against the two of the OSCF path, so that the middle node of each falls through an NMOS with the same loads (`signoff sim signoff/hestoa.toml skew_fall --schematic`, estimated wires of 10 fF on the middle nodes and 3 fF at the element's inputs): +65.0, +116.0 and +42.1 ps. The first inverter of the OSCS path has no counterpart on OSCF, and its delay grows with the corner. It was not drawn.
6. The element drawn between `align_dummy` (one inverter and one gate load on OSCS_N) and `align_input` (xin and xrise, with the buffers for align_logic and the counter moved behind xrise onto OSCF_R), all inverters at 0.42/0.84 um (`skew_fall --samples 0`, extracted): -36.2, -53.2 and -27.5 ps, because the OSCF path's extra inverter was left unmatched.
7. The same with delay loads of 0.42/0.84 and 0.42/0.42 um on OSCS_N (extracted): -1.6, +4.6 and -1.5 ps, but 12 fixed-seed samples at tt spread from -9.6 to +19.0 ps (mean 4.4 ps, sigma 10.2 ps, so -26 to +35 ps for three sigma; the run of 30 was stopped there). OSCS_N and OSCF_R carried 16 and 12 fF of wiring, their edges took about 350 and 250 ps from 10 to 90 %, and the element took about 0.9 ns to resolve, so the offsets of the input inverters and of the element weighed heavily.
8. The input inverters and xrise at 0.84/1.68 um, with the same delay loads (extracted): -13.6, -13.1 and -14.3 ps.

The first drawing of attempt 7 also failed core_skew (`signoff run signoff/vernier_core.toml`, extracted) at -3.8, -11.2 and -7.2 ps, because OSCS carried about 0.6 fF more than OSCF inside `align_fall`, mostly the coupling of the dummy's input wire to the inverting OSCS_N. A 1 fF capacitor added on OSCF in the same deck moved the figure by +7.5, +15.9 and +10.2 ps. A 7.5 um spur of met3 on OSCF gave -0.7, -1.7 and +0.3 ps. The larger input stages of attempt 8 changed that coupling, and the spur was cut to 2 um.

Fix: attempt 8 with a third delay load (0.42/0.84 um) on OSCS_N. Both wired nodes, OSCS_N and OSCF_R, now rise through a PMOS, and the only load on the inverted OSCF node is xrise, so the ratio that moved at ss_cold acts on one light node only. The falling threshold reads +2.9, +13.9 and -1.9 ps (`signoff sim signoff/hestoa.toml skew_fall --corner tt,ss_cold,ff_hot --samples 0`, extracted `align_fall`), and over 30 fixed-seed samples at tt its mean of +3.9 ps and sigma of 5.4 ps give -12.5 to +20.2 ps (`signoff sim signoff/hestoa.toml skew_fall --corner tt --samples 30`, samples from -14.2 to +13.4 ps), and core_skew reads +0.7, -1.1 and +1.7 ps (`signoff run signoff/vernier_core.toml`, SIGNOFF PASS).

This fix breaks the rising threshold at ss_cold. On the same core the `skew` bench reads -0.7, -101.4 and -0.2 ps at tt, ss_cold and ff_hot, and over 30 samples a mean and three sigma of -10.1 to +8.1, -125.5 to -71.9 and -7.0 to +6.2 ps (`signoff sim signoff/hestoa.toml skew --corner tt --samples 30` and `--corner ss_cold,ff_hot --samples 30`, extracted). At ss_cold DETECT reads S at every lag from -100 to +100 ps.

Cause: OSCF_B now comes from OSCF through four inverters, behind the wired OSCF_R, and at ss_cold it rises and falls about 0.75 ns after OSCF. The decision latch opens 2.05 ns after the OSCF edge and closes only when OSCF_B falls, so in the `skew` bench, where OSCS falls 2 ns after its rising edge and 0.1 ns after OSCF, the latch is still open when OSCS_N rises, and FALL_F and OSCS_N set the decision. A shorter delay stage (xdelay2 at L = 1.0 um instead of 1.5 um) left the figure at -101.4 ps (`signoff sim signoff/hestoa.toml skew --corner ss_cold --samples 0`) and was not kept, because the latch's closing edge is the late one.

Fix: OSCF_B is taken from oscf_n again through one inverter (xout in `align_input`), so it keeps its two inverters from OSCF and the latch closes before OSCS_N rises. CNF stays behind xrise on OSCF_R. The added gate on oscf_n moved the falling threshold to -22.2, -20.8 and -22.0 ps, and a fourth delay load on OSCS_N (all four at 0.42/0.84 um) brings it to -1.4, +13.8 and -6.7 ps (`signoff sim signoff/hestoa.toml skew_fall --corner tt,ss_cold,ff_hot --samples 0`, extracted, c3e8bcd). The rising threshold reads -0.3, +0.6 and +0.1 ps (`signoff sim signoff/hestoa.toml skew --corner tt,ss_cold,ff_hot --samples 0`) and core_skew +1.7, +1.2 and +2.1 ps (`signoff run signoff/vernier_core.toml`, SIGNOFF PASS). Over 30 fixed-seed samples at tt the mean and three sigma of the falling threshold then span -18.8 to +13.8 ps and those of the rising one -9.7 to +8.2 ps (`.ci/run` on a clean clone of a721d49), and both mismatch rows are met.

## Trim reach on the extracted core

On the extracted core, thirty samples of the DCO pair at tt (`signoff sim signoff/hestoa.toml dco_pair --corner tt --samples 30`, at 6de23ac) read Ts of 12.58 ns with a sigma over mean of 2.02 %, tau of 387 ps with a sigma of 115 ps (123 to 610 ps), and a trim margin from -85 to +402 ps. One sample reached only 265 ps at CTL_S 15 and CTL_F 0.

Cause: the offset between the rings (tau at the top codes less fifteen steps) has a sigma of 118 ps, and the step was 35.9 ps at tt, so fifteen steps (539 ps) covered only 1.6 sigma below 350 ps. A budget of the offset from the kit's threshold mismatch (5.9 mV um for the PMOS and 3.4 mV um for the NMOS) gives about 83 ps from the PMOS starve devices, 60 ps from the NMOS ones and 50 ps from the trip points of the 0.15 um switches, 114 ps together, which matches the measured sigma.

Fix: trim units of 1.1/0.18 um in place of 0.88/0.18 um, and a fast default code of 0101. The mean step at 1.8 V and 27 C is then 44.5, 46.1 and 42.8 ps at tt, ss and ff (`signoff sim signoff/hestoa.toml dco_pair --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.8 --at vddd=1.8 --at temp=27`, extracted), and a scratch run of every CTL_F code at ss, 1.8 V and 27 C found steps of 41.8 to 49.3 ps, monotonic. The larger step is set by bit 0, whose unit sits on n2. Ts rose to 12.89 ns at tt. The same thirty samples then read Ts of 12.91 ns with a sigma over mean of 2.05 %, tau of 405 ps with a sigma of 119 ps (202 to 669 ps), and a worst trim margin of +117 ps (extracted, run of the pair bench at b7656fa). The samples draw different devices than before, because the extracted netlist lists its devices in another order, so the same seeds do not give the same dies. The offset sigma is still 118 ps, so the top codes reach about 2.8 sigma below 350 ps, not three. A step large enough for three sigma would pass 50 ps at ss.

A further attempt moved bit 0's unit from n2 to n4 and widened the units to 1.15/0.18 um. The mean step became 46.3, 48.1 and 44.5 ps at tt, ss and ff, which would reach three sigma, but the step from code 3 to 4 at ss, 1.8 V and 27 C read 50.8 ps (scratch run of every CTL_F code, extracted). That step, like the one from 7 to 8, is n2's unit alone once bit 0 sits elsewhere, and a unit on n2 moves the period about 6 % more than one on the other nodes. It was not kept.

## Longer PMOS starve devices on the extracted core

To reach three sigma of the offset, the PMOS starve devices and their replicas went to 7/0.75 um (the same W/L, 1.5 times the length) and the NMOS ones and their replicas to 1.5/1 um, with the 1.1/0.18 um trim units. The step at 1.8 V and 27 C became 45.5, 48.5 and 42.7 ps at tt, ss and ff, so the top step at ss would pass 50 ps. The startup bench on the extracted core read a first edge of 2.61 ns at ss_cold, which misses the 2.5 ns row, a first period 84 ps short of the settled one at tt (155 ps at ff_hot), and the PMOS starve device 140 mV below its knee at ss_cold (`make tables`). These sizes were not kept.

## Start-up kick on the extracted core

With the 1.1/0.18 um trim units the startup bench reads the first slow and fast periods 52 and 48 ps short of the settled ones at tt, and the slow period across STOP 37 ps short (`signoff sim signoff/hestoa.toml startup --corner tt`, extracted, b7656fa). At ss_cold the figures are -3, +11 and +7 ps, and at ff_hot -69, -94 and -40 ps.

Cause: two effects of about the same size, separated by scratch runs of the startup deck on the extracted core at tt.
1. The bias lines. With VBN and VBP driven by ideal buffers of the replica's own levels, the first periods lie 27 and 31 ps short and the slow period across STOP 9 ps short. An ideal VBP alone gives -30, -28 and -22 ps, and an ideal VBN alone -40, -45 and -15 ps, so the PMOS starve devices, whose gate area is twice the NMOS ones', carry most of the first-period kick. While the ring is static every starve device sits at VDS = 0, and each device that starts to conduct gives off part of its channel charge to the line, which the replica's diodes take back within the first half period. The charge taken back is the same for any bypass capacitance.
2. Stage five. With ideal lines and the slow ring alone, the periods of n5 itself differ by 2 ps from the first to the second, but the first OSCS edge comes 404 ps after the mid-swing of n5 against 382 ps for every later edge. While EN is low, n4 is high and the upper NMOS of the NAND charges the node m5 between the two series devices to 1.57 V; when the ring runs, EN holds m5 at about 0 V before each fall. The first fall of n5 must also discharge m5, so it is slower above mid-swing (646 against 569 ps from 1.3 to 0.9 V), and the output inverter switches late. This is a delay of the first edge and not of any period, it is the same in both rings, and it cancels in the startup-time correction.

Attempts, each in the startup deck at tt on the extracted core (first slow period, first fast period and slow period across STOP against the settled ones; -50, -42 and -37 ps with the earlier 0.88/0.18 um trim units):
1. A 0.42/0.15 um NMOS that clears m5 while EN is low, driven by an inverter of EN. It discharged n5 through the upper NMOS, which n4 holds on in the static state, and started the ring without an enable.
2. Four replicas on each bias line in place of two, with a x12 mirror: -37, -30 and -23 ps. The bias current doubles to 250 uA, about 0.22 mW more, which would take the analog power past the 0.55 mW row.
3. Four times the bypass capacitance on each line (four 4/4 um MOS capacitors): -52, -47 and -35 ps, as expected from a charge that the diodes must take back.
4. A MIM capacitor of 0.5 or 2 pF between VBN and VBP, so that the rise of VBN and the fall of VBP cancel: -51, -47 and -26 ps with 0.5 pF, and -36, -35 and -13 ps with 2 pF, with the periods settling over three periods instead of one.

None is kept. The error common to both rings cancels in the code to first order, and the code-error rows include it. A smaller kick needs either less channel charge (shorter starve devices, which loses matching, or narrower ones, which loses headroom) or more diode current, and the NAND's stored charge needs a stage five whose internal node holds the same level while static and while running.

## Starve devices below their knee

`make tables` (schematic stage, 1.1/0.18 um trim units, CTL 1110) puts the NMOS starve device 13 and 60 mV below the knee of saturation (the drain voltage at which gds has doubled from its value at VDD/2) at the stage's mid-swing at tt and ss_cold, and the PMOS one 89 mV below it at ss_cold (72 mV above at tt). Both are above it at ff_hot. At mid-swing the switch that the input is still turning on drops 0.29 V (NMOS, tt), so 0.61 V is left for the starve device against a knee of 0.62 V. At ss_cold, 1.62 V leaves 0.49 and 0.33 V against knees of 0.55 and 0.42 V.

Attempts (`scripts/tables.py` on copies of the circuits, schematic stage):
1. Starve devices at 1.5 times their W/L with the same L (PMOS 6.75/0.5 um, NMOS 1.5/1 um, replicas alike): NMOS -9 and -38 mV, PMOS +97 and -60 mV at tt and ss_cold. The lower overdrive drops the knee, and the VDS left at mid-swing drops with it. The gate charge that the lines take at start-up grows by about a fifth.
2. Switches at 1.5 times their width (PMOS 4.5/0.15 um, NMOS 2.25/0.15 um): NMOS +21 and -30 mV, PMOS +118 and -57 mV, but the stage delay rises from 593 to 722 ps at tt, which the 1.6 by 1.6 um MIM load cannot give back.
3. The longer devices of "Longer PMOS starve devices on the extracted core": NMOS -7 and -47 mV, PMOS -10 and -140 mV.

None is kept. The shortfall does not move a row. At the stage's mid-swing the starve current lies 0.6 % (NMOS) and 2.1 % (PMOS) below its saturated value at VDS = VDD/2 at tt, 2.2 and 5.2 % below at ss_cold, and 2.0 and 0.5 % above at ff_hot (`make tables`, `stage_delay.csv`). Both rings have the same stages on the same lines, so the loss is common to them and cancels in tau. What remains is its dependence on the switches' thresholds, supply and temperature, and the rows that hold those are met on the transistor runs that contain it: `pair_ts_spread` and `pair_trim_margin` over mismatch and `startup` at every corner with the present sizes, and the drift and range rows of the trim bench (`.ci/run` on a clean clone of a721d49, with the present trim units).

## Planted spread fault read as an error

The planted fault that ties the trim units of bit 3 to bit 2's switch leaves tau near 40 ps at the default codes. In its first form it aimed at the spread row, and the sign-off did not count it as caught (`.ci/run` on a clean clone of fa59230): at tt every conversion of 250 ns overflowed and the jitter bench stopped with an error, so that corner gave no value, while the spread read 1.98 LSB at ss_cold and 1.06 LSB at ff_hot.

Cause: an overflowed conversion has no rebuilt value, so the bench had no spread to print, and a row with a corner that gives no value is an error rather than a failure.

Fix: the jitter bench counts the overflowed conversions of the spread input and prints the count, which the project row `spread_overflow` holds at zero. The spread is printed only when every conversion converts, so a corner with an overflow leaves the spread row failing as not measured. The fault now aims at `spread_overflow`, which reads 200 at tt.

## Loop through the controller's asynchronous controls

The first way of ending a conversion with OVF when ARM is dropped set the overflow flop from armed and not ARM. Yosys reported a logic loop: that term set the overflow flop asynchronously, the flop stopped the conversion and cleared armed asynchronously, and armed ended the term again.

Cause: a self-timed pulse closed through the asynchronous set and reset pins, which static timing sees as a combinational loop.

Fix: a flop `decided`, cleared from arming until the first fine edge and set by the decision on CNF, is kept after RUN falls. OVF is the overflow flag or not decided, so a dropped ARM reads OVF with no loop (`rtl/controller.sv`).

## Logic bench's first conversion unknown

In the first run of `benches/logic_bench.sv` the first conversion never ended, and every later one passed. The pins were driven to their idle levels at time 0, so RUN was low from the start without a falling edge, and the counters that RUN low clears asynchronously stayed unknown until the first conversion.

Cause: in simulation an asynchronous clear acts on its edge, and a level present from time 0 gives none.

Fix: the bench and the reset test leave every pin unknown until they assert the resets at 1 ns, as at power-up, so RST_N and ARM give the edges that clear the controller. The design is unchanged.

## Convert bench stopped by the system clock

With SYSCLK fed from a pulse source straight into its bridge, the convert bench stopped at 316 ns of the tt run with a time step too small, and a clock with 200 ps edges or a later phase stopped at 311 and 316 ns.

Cause: not found. The stop came at an edge of the clock, whose corners are breakpoints next to the bridge's events.

Fix: the clock passes 200 ohm and 10 fF before its bridge (`benches/controller.inc`), as the benches' other clocks have a real source impedance, and the bench runs through.

## Decision flag cleared by a race

A reading of the logic after its CI run found that the clear of `decided` (RUN high and SEEN low) could pulse when a conversion ended with a decision. RUN falls first and then resets SEEN, and if RUN's path to the clear gate were slower than the reset of SEEN, the clear would pulse and mark the finished conversion OVF. No run showed it, because the RTL has no gate delays.

Cause: a clear from two signals that change one after the other, with the order held only by delays that static timing does not check.

Fix: the clear also needs `finished` low. `finished` is set with `decided` and stays set until ARM falls, so the clear is held off while RUN falls (`rtl/controller.sv`, 204fa6f). The logic bench and the flow were run again on the change.

## Beat run cut off at ss_cold

The first count bench read no beat count at ss_cold: the run armed at 585 ns had not ended when the deck stopped at 2.49 us.

Cause: the deck's length was taken from a slow period of 14.4 ns, a crossing's figure, while the ss_cold corner runs at 15.4 ns with tau at 385 ps, so a beat holds 40 fast periods and three beats end near 2.6 us.

Fix: the deck runs to 2.94 us and reads the beat run's counts at 2.90 us (`benches/counts.sp`). The idle rings after the run cost little simulation time.

## High count against B Th/tau

With the beat counts compared with B Ts/tau and B Th/tau, the count row read 1.37 counts at ss_cold (F_high 57 against 58.37 for three beats), although the decisions rebuilt from the ring edges of the same run gave exactly the logic's 120 and 57.

Cause: the high count is quantised once a beat. At ss_cold Ts/tau is 39.95, so every beat meets the slow ring at nearly the same phase, each high run reads 19 edges against 19.46, and the three errors add. Only F, whose ends are both changes of the same kind, stays within one count of B Ts/tau.

Fix: the bench compares F and F_high with an ideal quantiser of the same run's mean periods at the phase of its own fast edges (`hestoa/counts.py`), and prints B Ts/tau and B Th/tau beside them. In the field a beat run of 1024 beats averages the quantisation over the phases unless Ts/tau lies within about 1/1024 of a whole number, and the rings' jitter, about 35 ps a beat, spreads the phases further.

## Beat run of the model with the start-up kick

The first refresh row read 0.859 LSB at ss, 1.62 V and -40 C (`signoff sim signoff/hestoa.toml model --corner ss_cold,ff_hot` at 596ba1d, model), with H about 0.27 LSB low.

Cause: the kick is measured only over about eleven slow periods after STOP, where the pull between the running rings still swings with their phase (-80 to +35 ps there). The model's beat run held the last shifts through 1024 beats, which moved the decided high time by about 100 ps.

Fix: the beat run takes the rings' periods one by one and then settled, with the thresholds and without the kick (`model.beat_run`). The row reads 0.681 LSB there.

## Read data above bit 31 of the d_cosim output

With one 40-bit output vector in the d_cosim top, the register read data on bits 32 to 39 read wrong in ngspice (rd8 to rd15 stuck high).

Cause: ngspice's Verilator shim tests an output bit with a 32-bit shift.

Fix: the read data is a 16-bit port of its own, declared ahead of the other 24 bits, so the deck's node list still runs from bit 39 down to bit 0 (`rtl/hestoa_cosim.sv`).

## Slew and capacitance violations behind ARM

The first flow run of the logic with the count runs ended with 158 slew and capacitance violations.

Cause: the flow takes every net that ARM reaches through gates as a clock net and never buffers it, and RUN, which now also gated the pending flag, cleared every counter asynchronously.

Fix: the counters are cleared on their own clocks or from the system side (count_clear, from the load until the next run is seen on SYSCLK), so the nets behind ARM carry few loads. RUN clocks only the run's mode, the overflow flag and the end toggle, on a clock generated from ARM (`flow/constraint.sdc`). The flow then routed with no violation.

## Bias lines creeping while IREF is stopped

With IREF stopped and the rings static, no line of the replica bias reaches a level of its own. At tt IREF falls from 0.76 V to 0.40, 0.30 and 0.21 V after 1, 10 and 100 us, VBP rises from 0.53 V to 1.02, 1.14 and 1.24 V, and VBN falls to 0.33 V, about 70 mV a decade of idle time. At ff_hot IREF reaches 0 V and VBP settles near 1.67 V within 0.5 ms, while the slow ring's stage-five node falls from 1.98 to 1.75 V in 1 ms (scratch runs of the core fixture, schematic bias, extracted core). Once IREF returns the lines are back within 1 mV in about 50 ns at tt and ff_hot.

Cause: every device of the bias is a diode or a mirror of IREF, so once IREF stops the only currents left are subthreshold ones that fall as the lines move.

Attempts, none kept:
- A detector leg (one mirror unit against a 0.42/16 um PMOS load) whose output tied IREF, VBN, VBP and the inner nodes to the rails gave defined levels at tt, but with VBP at VDDA the rings' high nodes leaked to ground within 0.5 ms at ff_hot, so the ring output buffers would pass mid-supply while idle.
- The same leg passing a trickle of about 1 uA down the VBP chain, which the x1 mirror repeats into the VBN chain, held every node and the rings at ff_hot for 1 ms (1.4 uA idle at tt with four 0.42/20 um devices in series). With a clamp on IREF as well the operating point fails at ss_cold, because the detector and the clamp form a latch that gmin and source stepping cannot pass. Without the clamp the four-device stack still failed the operating point at ss_cold, and one 0.42/20 um device failed the transient there as IREF stopped.
- A PMOS trickle (0.42/1 um, source on the VBP chain's inner node, gated by the inverted detector output) converged at every corner tried but was too weak at ss_cold, where the lines still crept after 100 us.

The bias is unchanged. The wakeup bench starts from the operating point with IREF off, which is where the lines come to rest after a long idle, and times the lines and two conversions after IREF returns.

## Falling threshold with the drawn wire to align_logic

On the whole analog part drawn, the falling threshold at OSCS and OSCF (row `falling_lag`) read +35.4 ps at tt against +3.0 ps with align_logic a schematic (`signoff sim signoff/hestoa.toml thresholds --corner tt`, extracted analog part). The lag at the element's own inputs moved by only 3 ps.

Cause: OSCS_N, which is the element's slow input, runs 42 um across the axis to align_logic on the OSCF side. With the logic's own wiring it carries 10 fF more than the schematic's 2 fF estimate, and the dummy's input inverter takes about 3.5 ps a fF longer to raise it.

Fix: the drawn wire takes the place of the dummy's delay load. Attempts, each a thresholds run on the extracted analog part:
- four load inverters (as before): +35.4 ps at tt;
- one: -24.2 ps at tt; two: -3.5, -26.6 and -6.7 ps at tt, ss_cold and ff_hot;
- two and a third of 0.42/0.42 um, kept: +13.3, +0.2 and +8.3 ps.

The detector benches now load the elements' outputs with the wiring that hestoa_core draws (`circuits/align_detector.spice`).

## Delay D stretched by the drawn logic

With align_logic drawn, DETECT rose 5.5 ns after the OSCF edge at ss_cold, after the thresholds bench samples it, so the rising decision always read F there. D, from OSCF_B to the delayed edge, was 3.3 ns against 1.4 ns on the schematic.

Cause: the delay stages are minimum devices with one long stage (l = 1.5 um), and every drawn node carries 4 to 12 fF of wire, which the schematic left out.

Fix: the long stages of the delay and the window (xdelay2 and xclose2) are l = 0.5 um, which gives D of 1.6 ns at ss_cold with the drawn loads (l = 0.8 um gave 2.1 ns, scratch runs of the extracted analog part with the devices' lengths edited).

## Operating point of the extracted bias at ff_hot

The thresholds bench at ff_hot stopped at 0.37 ns with a time step too small. Its operating point had put IREF at 15 kV and the bias drew 21 uA, without an error.

Cause: ngspice's operating point missed the bias diode from its default start on the extracted analog part, and a failed operating point goes on as a transient.

Fix: the bench fixture gives the IREF node a guess of 0.4 VDDA (`.nodeset` in `benches/core.inc`), with which the operating point is the bias's own (IREF at 0.71 V and 137 uA at ff_hot).

## Beat counts against a quantiser of the mean periods

On the extracted analog part the count bench at ss_cold read F 119 and F_high 57, against 120 and 60 from the ideal quantiser of the run's mean periods at the phase of its fast edges (`signoff run signoff/hestoa.toml` at c2e817f), three counts over the row's one.

Cause: Ts/tau lies at 39.94 there, so every beat meets the slow ring at nearly the same phase, and a phase carried over a hundred fast periods with mean periods is a few ps off, enough to move one fast edge of each beat across the slow falling edge. Decisions rebuilt from the same run's own edges give 119 and 57, with the rising and falling lags of the thresholds bench or without them.

Fix: the beat counts are compared with the decisions of the run's own ring edges, counted as the logic counts them (`hestoa/counts.py`, `edge_beat`). The uniform-period quantiser, B Ts/tau and B Th/tau are printed beside the row.

## First edge at ss_cold with the whole analog part drawn

With the bias, the edge pulse generators and the logic drawn, the first edge at ss_cold moved from 2.31 ns to 2.46 ns, and the keeper on n5 took it to 2.50 ns against the row's 2.5 ns (`signoff sim signoff/hestoa.toml startup --corner ss_cold`, extracted analog part).

Cause: the drawn bias gives its replica diodes the same two fingers as the rings' starve devices, where the schematic's single devices had run the rings about 3.5 % fast, and a keeper of 0.42/1 um on n5 loads EN and fights the first fall while EN rises. Scratch runs of the extracted netlist: no keeper 2.459 ns, 0.42/4 um 2.594 ns, 0.42/0.15 um 2.473 ns, and the edge pulse output driver at twice its width 2.462 ns.

Fix: the keeper is 0.42/0.15 um, and the MIM load of each stage is 1.5 by 1.5 um (Ts 13.25 ns at tt), which gives 1.99, 2.43 and 1.86 ns at tt, ss_cold and ff_hot.

## Decision window closed on a late grant

The crossing sweep at ss_cold (`make sweep SWEEP_STEP=5`, the whole detector with align_logic drawn) read NC 3 with EDGE 1 at the rising threshold of the first edge (lag 0), 31.7 LSB off. The grant resolved 2.1 ns after the edges, C had not been cleared and counted it, and the decision read S, but DETECT had not followed before the window closed 1.1 ns after it opened.

Cause: the window's long stage had been shortened with the delay's to l = 0.5 um, and with the drawn loads DETECT follows the decision about 0.9 ns late at ss_cold.

Fix: the window's long stage (xclose2) is l = 1 um, a window of 1.9 ns at ss_cold, with which the same case reads NC 3 and EDGE 0 (scratch run of the sweep's deck with the device's length edited; l = 1.5 um gave the same). D itself keeps its l = 0.5 um stage.

## Spread of Ts over mismatch with the whole analog part drawn

The clean-clone CI run after the decision window's change read pair_ts_spread at 2.44 % against 2.32 %, where the run of 6b23979 had read 2.21 %. A change of any drawn cell reorders the extracted devices, so the same seeds draw other dies, and the row sits within its own sampling spread of the limit.

Attempt: VBN's diodes (xmnd2a, xmnd2b) at 2/2 um, four times the area at the same W/L, read 1.88 %, but the rings slowed (Ts 13.65 ns at tt) and the first edge at ss_cold reached 2.70 ns against 2.5 ns, so the change was not kept. After the rings' output buffers and the falling element's input stages were redrawn, the extraction's new device order gives draws that read 1.64 % (`signoff sim signoff/hestoa.toml dco_pair --samples 30` at 94b4efb), with no change aimed at the spread itself, so the row is met on these draws and its margin is sampling's as much as the design's.

## Decision skew over mismatch with the rings' own edges

Driven with the drawn rings' own edges (`benches/ring_skew.py`, 30 fixed-seed samples at each corner, extracted), the rising arbiter read |mean| + 3 sigma of 27.5, 46.8 and 22.0 ps at tt, ss_cold and ff_hot, and the falling element 40.9, 81.2 and 26.8 ps, against 40 ps. The benches before had driven the elements from pulse sources through one inverter, with edges about three times faster, and held the rising row at tt alone.

Cause: each ring drove OSCS and OSCF through one inverter on n5's slow swing, so the edges took 0.64 ns at tt from 10 to 90 %, and the threshold mismatch of every input stage became tens of ps. In the falling element the gate loads that gave OSCS_N the delay of xin also gave it a 0.44 ns edge at ss_cold against 0.21 ns on OSCF_R, so the element's own threshold moved with the corner.

Attempts (scratch runs of the benches on the extracted netlists with devices edited):
1. Three inverters in each ring's output (0.42/1.26, 1/2, 2/4 um): edges of 0.1 ns at tt, rising 9.2 and 14.0 ps at tt and ss_cold, but the falling element read 23.0 and 63.1 ps, its nominal threshold +1.4, +20.9 and -5.5 ps over the corners. Drawn, the first edge at ss_cold reached 2.54 ns against 2.5 ns, because a regular-vt first inverter has almost no overdrive near its trip point on n5's first, slow fall.
2. OSCS_N through a pass gate and an inverter, so both paths fall through an nmos and then rise through a pmos, at the minimum widths: nominal threshold +9.8, +1.4 and +12.7 ps, but 32.6 ps over mismatch at ss_cold (sigma 10.4 ps).
3. Both paths twice as wide: sigma 5.5 ps at ss_cold, nominal +10.3, +7.0 and +4.0 ps.

Fix: the output buffer's first inverter is low-vt (1.26/0.35 um PMOS, 0.5 um NMOS, which keeps the duty at 49 to 52 %), attempt 3 is drawn with the pass gate's NMOS at 2.2 um to centre the threshold, and the lock's rows run with the rings' own edges at every corner (figures in the README, section Alignment detector). Drawn, the pass gate passed its loads onto OSCS, and the rings' first edges lay 16 to 25 ps apart at the arbiter (`core_skew`, `signoff run signoff/vernier_core.toml`); each input stage now carries a copy of the other's load (xin's gate on OSCS, the pass gate with its loads on OSCF), which gives -0.1 to +0.8 ps. A conversion of exactly Ts at ss_cold then took a fine step of nearly Ts/tau, past the room that the code-error bench gave it, so that bench gives every interval room for 0.2 ns either side, as its mismatch runs did.

## End time written twice

The model bench at tt stopped on a pair run whose table held the end time (200 ns) twice, with values 1e-12 V apart, which the wrdata reader refuses as a time that does not increase (`signoff run signoff/hestoa.toml` at 1cca83f).

Cause: ngspice took a last step onto the end time and wrote the point again.

Fix: the reader drops a last row whose times equal the row before, and still refuses any other repeat (`tests/test_waveform.py`).

## Recovered operating point read as a failed run

The clean-clone CI run of 943e4d2 stopped trim and model at ss, 1.98 V and 125 C: the log of a pair run said 'Dynamic gmin stepping failed', which the command benches' log check matched as a failure.

Cause: ngspice's first method for the operating point failed and its second, true gmin stepping, completed; the run went on and wrote its table.

Fix: that recovered sequence is dropped before the log check, and any other failure still fails the run (`benches/runs.py`, `tests/test_fixture.py`).
