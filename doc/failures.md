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

Fix: open. A detector that also sets SEEN when C is still high with the grant high at the first delayed edge was simulated on the detector alone and is not committed. The case stands in `signoff/pending` (detector_late_grant).

## Charge sharing into the SEEN node

The crossing sweep saw seen_n dip from 1.8 to 1.28 V at tt on the committed circuits at each OSCF edge after a "seen" sample. With an earlier arbiter variant at ss_cold it tripped, DETECT stayed high and conversions ran to overflow.

Cause: the nodes set1 and keep_seen_n in align_logic float, are pushed below ground by falling gates, and share charge with seen_n when OSCF rises.

Fix: open. Precharging those nodes, or reordering the stacks so that they cannot reach seen_n, is the planned fix. The case stands in `signoff/pending` (detector_seen_charge).
