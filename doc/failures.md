# Design failures

## gain_in and bpf

### Filter upper corner low at the slow corners
The first run of the bpf bench (schematic) had C1 = 5 Cu of plates alone. The upper corner came out at
162 Hz at ss_hot and 164.5 Hz at ss_cold, against a lower limit of 165 Hz, and Q was 0.97 instead of 0.91.
The cause is stage A's input capacitance. Its five wide units put 9.4 pF of gate capacitance on BP
(1.87 pF each at tt), 13% on top of C1, which raises Q and lowers f0. The fix shrinks C1's plates so
that C1 together with stage A's input is 5 Cu. The corners are then 61.6 to 78.9 Hz and 176 to 223 Hz
over tt, ss_cold, ss_hot and ff_hot. If the wide unit's sizes change, C1 must follow.

### Input noise over its budget
The gain_in bench at tt (schematic) gives 10.7 uVrms input-referred for the input stage and 10.4 uVrms
for the filter over 70 to 200 Hz, against budgets of 5.5 and 7 uVrms. The narrow unit's NMOS and PMOS
mirrors (2 um by 10 um, weak inversion) carry about 85% of the noise power at 120 Hz, mostly flicker.
This is not fixed yet. With a scratch sizing of the narrow unit (mirrors 2 um by 100 um, pair and
diffusers twice as wide and twice as long) the same bench gives 5.9 and 6.8 uVrms at tt.

### Both figures after the units were resized
The narrow and wide units were resized after the two entries above were written. The wide unit's input is now
0.50 pF, so BP carries 2.9 pF of unit inputs in all. The units' output mirrors now have their pole
near 7 kHz, and their lag of 1.1 degrees a unit at 120 Hz sharpens the biquad (peak gain 1.035).
C1's plates were set again from the bpf bench for Q = 0.91. The bpf corners are then 62.0 to 79.9 Hz and 176.8 to 225.1 Hz over the four corners and
the crossings run outside CI. With the new mirrors (long strong-inversion composites) the gain_in
bench gives 5.2 uVrms for the input stage and 6.0 uVrms for the filter at tt, and 5.7 and 6.5 uVrms
at ss_hot, the worst corner, so the input stage is still 4% over its 5.5 uVrms share there.

## ota_k and bias

### Top cell netlist without parameters
The xschem netlist of ota_k had no parameters on its `.subckt` line: xschem 3.4.7 writes only the
pins on a top cell's line. A first fix wrote the line as header code in the schematic, but the
sign-off tool then read the commented top cell as a second definition of ota_k. The unit is now
netlisted as the one child of cells/ota_k/ota_k_netlist.sch, where xschem takes the parameters from
the symbol's template, and the netlist rule checks the line and the device count.

### gm sweep carrying a wrong solution
A gm sweep of the unit from -450 mV to +450 mV at ss_cold reported gm near zero at -400 mV. The
first point's operating point failed, and the fallback left the sweep source at 0 V for several
steps. The unit bench now sweeps outward from 0 V in both directions and withholds its figures
when the swept node leaves its source values.

### Wide unit out of headroom at ss_cold
The first wide sizing (pair units 0.5u/100u, chain units 0.5u/280u) could not take one input at
VREF + 200 mV at ss_cold 2.7 V. Its gm rose 34% because the tail ran out of source-drain voltage
under a 1.2 V source-gate drop. The pair units are now 0.5u/25u and the chain units 0.5u/80u.

### Distortion from slow mirrors
Long strong-inversion mirrors of 1u width (1u/400u NMOS composites) cut the wide unit's noise but
gave HD3 at 400 mV and 120 Hz of 0.78% at ss_cold (with 1u/50u pair units) and 0.44% (with the
final pair), while its DC gm stayed within 1%. The mirror poles were in the low kHz, and their
signal-dependent phase distorts. The mirrors are now the same W/L at 0.5u width (HD3 0.22%).

## amp and cmp

### Wide unit distorting at 120 Hz with a flat DC curve
Wide sizings that were flat within 2% in a DC sweep gave 0.4 to 0.7% HD3 at 400 mV and 120 Hz in
the load orientation, against 0.05 to 0.2% with a quasi-static drive. The gate charge of the long
diffuser follows the input and adds a signal-dependent current. The wide unit is now at minimum
width with the same ratio (pair 0.35u/24.5u, diffuser 0.35u/345u): HD3 at 400 mV is 0.28% at tt,
0.30% at ss_cold and 0.22% at ss_hot (benches/unit.sp; The ota_k unit).

### Servo mirror lag raising the gain
With servo A's mirror at 4u/20u on 20 pA, its pole sat near 120 Hz. SA's ripple then lagged and came
back to OA in phase, 0.70% (high range) and 0.88% (low range) of OA. A 2u/5u mirror brings this to
0.19% (benches/amp.sp, tt).

### No operating point for the amplifier block
Newton finds no operating point for the amplifier with its pA servos, and nodesets from a settled
transient can land it in a dead state (gain 1e-4). The amp bench takes its operating point from a
150 ms transient (`optran`), which must be set again after every `reset`. This is fragile: at some
fixed steps the transient stops, and at ss_cold every step tried failed. The bpf bench therefore
loads BP with stage A alone (its inputs, its load on VREF and the injection unit with SA held at
VREF), which has an ordinary operating point.

### gain_in's load loop past the mirror poles
The stab bench at tt gave gain_in's load loop a phase margin of -13 degrees with a crossover near
25 kHz, beyond the narrow unit's mirror poles, since only the filter's input gate loaded OUT. A 15 pF
cap_cmim from OUT to VREF moves the crossover near 1.2 kHz.

### A loop closed by the bench
The first stab deck for gain_in had the filter unit that loads it drive current into the bench's
10 kOhm VREF source, which closed a second loop (loop gain -1646 at DC). The load unit now drives a
source of its own.

### Amplifier operating point fails with the servos at 10 pA
The first amp bench (schematic, tt, earlier ota_k netlist) found no operating point: gmin stepping and
source stepping both failed, in both ranges. The servos run on 10 pA, and the default gmin of 1 pS
shunts a comparable current at their nodes. In the high range the three switched-off load units
also leave their inner nodes with no DC path. The bench now sets gmin and abstol to 1e-15 and a
1e15 ohm shunt on every node, and the operating point then converged. With the ota_k netlist that
has series-composite mirrors, the operating point has not converged yet: gmin stepping ran for over
9 minutes in each of three option sets and was stopped. This is open.

### Amplifier output noise and bandwidth with the first wide unit
With the first wide unit (gm 14 nS at 15 nA, about 1.9 pF a gate) the amp bench at tt gave 6.0 mVrms
at AOUT over 1 Hz to 10 kHz against 2.3 mVrms, and 28.9 V/V at 120 Hz in the high range against
40 V/V, with the upper corner at 107 Hz. The unit gates on OA and AOUT put both poles below the band,
and stage A's units carried about 80% of the noise power (NMOS mirrors first, half of it flicker).
Stage A's tail bias was raised to four times the reference, which gave 36.2 V/V, an upper corner of
237 Hz and 4.5 mVrms. The wide unit has since been resized (gm 23 nS, 0.5 pF a gate, long mirrors),
and the amp has not been run with it yet.

### Comparator trip point read from a fast ramp
At 1 mV/ms the cmp bench read the trip 2.2 mV above VTH. A DC sweep without the hysteresis branch
put the first stage's balance at VTH within 0.1 mV. The error was the first stage slewing its output
node with a small overdrive. The bench ramp is now 0.1 mV/ms, which reads the trip 0.5 mV above VTH.
The same run showed 4.6 mV of hysteresis, under the 5 mV minimum, so the hysteresis current was raised
by half. Trip minus release is now 6.2 mV at tt, 5.9 mV at ss_cold and 6.8 mV at ff_hot.

### Comparator too slow for a beat
The cmp bench put the trip for a 2 ms triangular excursion 5.5 to 6.1 mV above the slow-ramp trip
at the four corners, and six 200 uV beats in the high range gave 0 or 1 pulse. At rest X sat at
2.3 V at tt, and at the trip it had to fall about 1.9 V on a fraction of a nA through the 96 fF
cap_cmim and the node's wiring. Two NMOS diodes (10u/0.5u) between X and D now keep X within
about 0.45 V of its trip level, the cap on X is gone, and the second stage runs on 2.5 nA. XYS sinks
0.25 nA from Y, so the second stage's load XL2 always carries current. The hysteresis current
(about 1.8 nA) is steered into the first stage's diode arm by a pair on Y and VTH, no longer
through the output inverters. The cmp bench (schematic) gives the dynamic trip within 0.56 to
1.13 mV of the slow trip at the four corners, 6.0 to 7.4 mV of hysteresis and 28 to 38 nA. With
0.2 pF on every node, as in the chain decks, the same bench gives 1.4 to 2.4 mV, so the chain's
detection figures still lean on that shunt.

### A latch in place of the hysteresis loop
Two thresholds, a second pair offset for the release on the same tail, and a NAND latch ran the
chain transients to their end at tt with the chain's first options. Newton sometimes settled on
the latch's midpoint, though. With 3 um clamps the cmp bench at ff_hot gave Q = QB = 1.29 V, a
false 60 us pulse on DET and -0.006 mV of hysteresis, and with 10 um clamps 16 runs over the
corners, both integrations and both shunts gave a wrong hysteresis twice (0.27 and 0.41 mV). A
silently wrong figure is worse than a stall, so the latch was dropped.

### cmp bench counting a stall as a trip
A bisection transient of the cmp bench that stopped early kept the previous run's `det_max`, so a
stall could count as a trip. The bench now checks that every transient reached its end and prints
no dynamic figure otherwise (checked on a copy with trapezoidal integration that stops at 6.9 ms).

## bias

### Servo currents 37% high
The servo sinks were 27.4 pA at tt, 24.9 at ss_cold and 31.7 at ff_hot instead of 20 pA. The
8-series PMOS string, each device in a well on its own source, divides by about 5.8 and not 8,
because a stack whose devices have separate bodies is not one long device. The division is now an
8-series NMOS string on the shared substrate followed by a PMOS turnaround: 20.3 pA at tt, 18.4 at
ss_cold, 23.2 at ss_hot and 23.6 at ff_hot, each within 1.6% (3.1% at ff_hot) of its share of IBIAS
(bias bench).

### Corner parameters overridden by a deck
A deck's own `.param vdd=3.0 ibias=20n` comes after the sign-off tool's and overrides the corner's
values. The bias bench had it, and so had the bpf and cmp benches, so their figures away from tt
were taken at 3.0 V and 20 nA. The lines are gone from every deck that the sign-off tool runs.

## Channel simulation

### tbn slow
Every corner of a PWL source is a breakpoint, and ngspice cuts its step after each one, so the
4 kHz noise source took about 4.5 steps a sample. A B source on `pwl(time, ...)` has no breakpoints.
tbn went from about 20 to 12 minutes of one core at tt.

### Mismatch samples that fail
Power-up transients of some mismatch samples stalled at 3 to 4 ms; a second power-up with another
largest step passes in some of them, and the command benches print that they retried. VTH held on
VDD during the power-up left DET latched high in two samples, so the power-up keeps the parked
threshold. The confirming transient's own operating point fell back in two samples; it now starts
from the operating point's node voltages as initial conditions without uic, since a uic start
jumped AOUT by -422 mV. A VTH sweep from a dead state hung, so it is skipped when the chain gain
check fails.

### Start-up slower with the servos at 20 pA
With the servo sinks at their planned 20 pA (they were 27 pA), the servo high-passes are slower
and the first start-up bench missed 300 ms at tt, ss_cold and ss_hot in the high range (314, 373
and 304 ms, with the first-cut amplifier). With the revised amplifier the sign-off run gives 298 ms
at tt, 345 at ss_cold, 291 at ss_hot and 246 at ff_hot; ss_cold is still over. Not fixed (Start-up
boost that stalled the chain, Power-up hold that stalled the chain).

### No detection at ff_hot
In the sign-off run with the revised amplifier and the first-cut comparator, tb_hi and tb_lo gave
no pulse at ff_hot: DET never rose after the power-up, although the chain's gain there is 203 V/V
(hi) and 50.4 V/V (lo). A copy of the tb_hi deck with more nodes saved showed AOUT resting 8.3 to
8.4 mV below VREF from 300 ms on, so a 300 uV beat peaked 19.9 mV above VREF, within the
comparator's dynamic overdrive above the 14 mV threshold. No stage clipped. Servo B alone, swept at
DC, gave an offset of -8.7 mV at ff_hot, -3.3 mV at tt and 70 C and -0.2 mV at tt, scaling with the
inverse of its tail current, so the cause is a leakage current. The drain edges of the pair's
VREF-side devices, at the mirror diode's 0.1 to 0.3 V with their well on the tail, leak about
0.8 pA each into the diode at ff_hot, and the mirror copies that out of SB. An off PMOS on SB
(12.8 um by 10 um, gate, source and well on VDD) now leaks the same edge current in at about the
same reverse bias. Its width was fitted over the corners. Servo B's offset is within 0.6 mV at
every corner and crossing tried, and tb_hi at ff_hot gives 6 pulses with 3.97 ms latency
(`signoff sim`, schematic with the extracted core).

### Start-up boost that stalled the chain
Each injection unit's gate charge pulls its S node 60 to 120 mV low at power-up, stage B drives AOUT
to -1 V, servo B runs the wrong way while AOUT is below its input range, and the two 5 Hz high-passes
overshoot, which is why start-up takes 345 ms at ss_cold. A boost of about ten times the servo
tails, switched off by a 2.1 pF node charged from the tail line, brought the startup bench to 113 to
156 ms at every corner. Its abrupt end moved AOUT by 12 to 19 mV near 70 to 100 ms, AOUT crossed
VTH more often in the power-up, and tb_hi at tt then stopped at a DET edge at 10.2 ms (idd at
4.6 ms, tb_hi at ff_hot at 0.605 s). The boost was left out, and the startup row stays open until
the comparator's edges no longer stall the chain.

### Power-up hold that stalled the chain
A second start-up attempt found that servo B's 20 pA tail has to charge its pair's inner nodes
from 0 V to about 1.75 V and then its mirror's 9 pF, so servo B is dead or runs the wrong way for
about 100 ms at ss_cold; servo A's tail needs about 20 ms for its pair's wells. Four PMOS switches
held SA, SB, OA and AOUT on VREF until a node charged by 18 pA into 1.2 pF let them go (57 to 75
ms), and a 0.4 nA copy of IREF fed servo B's tail for the first 15 ms. The startup bench then gave
145, 113, 165 and 172 ms at tt, ss_cold, ss_hot and ff_hot (settling counted no earlier than the
hold's end), with gains, THD and idd unchanged (ac_hi 203.44 V/V, thd_hi 0.51%, idd_hi 0.865 uA at
tt). With the new comparator, though, tb_hi and tb_lo at tt stopped at the first beat's trip
(0.355 s), tb_hi at ss_hot at 0.853 s, and every mismatch sample's confirming transient at its
trip, where the comparator alone ran tb_hi and tb_lo at tt and three of four samples to their
end. The hold was left out. Seven variants were
run; without the boost the hold gave 233 ms at tt and 295 ms at ss_cold.

### AOUT's mean under a large sine
benches/amp.sp gives a -28 mV shift of AOUT's mean under a 400 mV sine at tt. With servo B alone,
SB held at VREF and AOUT a 400 mV sine, the pair's common source follows AOUT below SB on negative
half-waves, the AOUT-side device runs out of drain headroom and the VREF side takes part of the
tail: the net current into SB is -7.6 pA at tt and -33.8 pA at ff_hot against a 20 to 23 pA tail.
Swapping the pair's inputs (AOUT on the mirror side, the injection unit inverted) cut that to -0.8
and -3.1 pA and the amp bench's shift to +3 mV, but in the chain thd_hi rose to 0.80% at tt and
AOUT's settled mean under the sine was still about +70 mV, so the swap was reverted. The amp bench
measures the drift in the first 50 ms after the sine starts; the settled shift in the chain is 45 to
70 mV with either polarity. Not fixed.

### Transient stalls at power-up
Every chain bench first stopped at power-up with 'timestep too small' (trouble at VREF or VB), as
soon as the bias current began to flow. Smaller cases isolated the devices: PMOS devices sitting at
a drain-source voltage near zero with their well on VDD while they carry almost no current, that is
the diffuser chains (series composites with inner nodes), the input pair composites of a unit with
both inputs on VREF, the bias tree's 8-series servo string and the comparator's hysteresis steering
pair. The fixes: each diffuser is one long device, the pair composites and diffusers sit in wells on
their own sources (A or B), as do the servo pairs, the bias string and the steering pair, and the
chain benches add 0.2 pF from every node to ground (ngspice option cshunt=2e-13, in farads) and
decouple the bench's VREF with 1 nF. The first version of this note said 0.2 fF, a thousand times
too little; a shunt that large changes the circuit, and bringing it down to a wire's 1 fF is open
(Chain simulation, Transient stalls at the comparator's edges). With those, tb_hi runs at tt (6 pulses, 2.7 ms latency).

### Transient stalls at each DET edge
The THD and mismatch runs, where DET switches while the amplifier swings, stopped with 'timestep
too small' at the first DET edge: the comparator's first-stage output X fell by 0.9 V within one
step as the hysteresis loop regenerated. A 96 fF cap_cmim on X slows that edge to a few us, and the
runs go through (checked on thd_hi at tt).

### No operating point for the whole channel
ngspice finds no DC operating point of the whole channel from scratch: gmin and source stepping
fail after minutes, with or without nodesets on the servo nodes. The servo integrators run on 20 pA
and the switched-off load units have inner nodes with no DC path. The small-signal benches (noise,
and the .ac figures in it) take their operating point from nodesets written at the end of a
settled power-up transient, with 10 fS from every node to ground (option rshunt); this converges in
seconds. The gain rows are taken from a 120 Hz transient, and mc measures each sample by transient.

### Transient stalls at the comparator's edges (open)
With a 1 fF shunt, chain transients stop with 'timestep too small' just as a high-impedance
comparator node leaves a supply rail: Y leaving VSS at the trip, or X leaving VSS at the release.
The device that held the node then sits near zero drain-source voltage, and the step collapses to
6e-16 s. Replacing the second stage's load by a resistor, a 1 nA sink on Y, caps of up to 200 fF on
the comparator's nodes, itl4 = 100, other tolerances and a PMOS clamp on Y did not move the stop.
The hysteresis loop makes it much more likely: without the hysteresis branch the ac case runs to its
end at tt. Two other hysteresis circuits were tried, the current steered by a pair on Y and VTH
(which meets the comparator's speed rows at tt at block level) and by a pair on X and D. At 1 fF
the second gets furthest (tb_hi to 1.60 s at tt and 0.85 s at ss_cold), and neither runs the
chain. Not fixed: the chain keeps the first-cut comparator and 0.2 pF on every node. With that
shunt, gear integration stopped tb_hi at tt at 0.857 s once the revised amplifier was in, and
trapezoidal integration ran it to its end (6 pulses, 3.98 ms), so the chain decks use it. Keeping X
and Y off the rails with clamps that cost no idle current is the next thing to try.

The comparator now clamps X to D and keeps a current in XL2 (Comparator too slow for a beat), and
the chain decks set chgtol to 0.1 fC instead of ngspice's 10 fC. With the default the step control
ignored the comparator's charges, a few tens of fC, and took its full 0.5 ms step into the
regenerative edge, where Newton ended in NaN; with 0.1 fC the steps into an edge are 15 to 125 us
(hand run of tb_hi at tt). tb_hi at tt, ss_cold and ff_hot, tb_lo at tt and ff_hot and tb200_hi at
tt and ff_hot then ran to their end (`signoff sim`, schematic with the extracted core), while tb_hi
and tb200_hi at ss_hot stop in the power-up at 4.8 ms (AOUT falls through the release at 250 mV/ms
within one step) and tb200_hi at ss_cold at 0.856 s. Which edge stops moves with any change to the
deck, so the fix is partial, and the chain still needs 0.2 pF: at 1 fF both integrations stop in
the power-up at 0.22 ms, and backward Euler at the first release during settling (0.1009 s).

In the sign-off run on a clean clone with this comparator (commit 663847a), tb_hi, tbq_hi and
tb200_hi at ss_hot stop in the power-up at 4.8 ms, tb_lo, tbq_lo and tb8_lo at ss_cold at 3.0 ms,
tb_lo at ss_hot at 1.352 s and tb200_hi at ss_cold at 0.856 s; the first comparator had stopped
tb_hi and tb_lo at tt instead. Hand runs of copies of those decks (schematic, extracted core)
compared options. With the default 10 fC charge tolerance, tb_lo at ss_cold gets through its
power-up; with 1 fC, tb_hi at ss_hot gets through its power-up but tb200_hi at ss_cold stops at
0.144 s; gear integration gets tb_lo at ss_cold through. Damped trapezoidal integration (xmu 0.4)
got all three past the stops above, but tb_hi at tt then stopped at 1.106 s, tb_lo at tt at 1.602 s,
tb_lo at ss_hot at 0.856 s and tb200_hi at ss_cold at 1.604 s, and at 1 fF it stopped at 0.24 ms.
Every option tried moves the stops rather than removing them. The chain decks keep 0.1 fC; taking
the power-up with one integration method and the rest of the run with another, from the first
run's node voltages, is the next thing to try.

### Chain at 1 fF stalls at power-up
With trapezoidal integration and a 1 fF shunt, tb_hi stops at 0.22 ms (tt) and 0.25 ms (ss_cold)
and tb_lo at 1.4 ms (ff_hot), in the power-up, while AOUT swings rail to rail and DET switches.
Most of the CPU of every chain transient is spent there too: in a 20 ms power-up at tt, 919 of 948
time points fall in the first 6 ms.

Hand runs of tb_hi at tt (schematic, 1 fF, the deck signoff wrote, with `set ngdebug`) show what
happens at the stop. Every retry of the failed step ends with 'non-convergence, node vref is nan':
the solution is NaN, and VREF is named only because it is the first node ngspice checks. The last
accepted points show the internal nodes of the PSP devices (source, drain and bulk resistance nodes)
and of each cap_cmim (its 55 mOhm plate resistor) flipping sign from step to step, the undamped
ringing that trapezoidal integration leaves on modes much faster than the step. The stop moved by
a few microseconds, never away, with ideal capacitors in place of the cap_cmim arrays, with the
floating servo A slices removed, with the sparse solver in place of KLU, with pivtol 1e-21 or
pivrel 1e-6, and with itl4 of 3 or 5. Backward Euler (`method=gear maxord=1`) or trapezoidal
integration with trtol = 1 runs the power-up to its end at 1 fF, and tb_hi then runs to 0.0996 s,
where it stops at the first release of the settling (AOUT falls under the threshold, X rises through
0.3 V and Y leaves VDD within one 0.5 ms step); backward Euler with trtol = 1 stops there too
(0.09999 s, 408 s of CPU), and trtol = 0.2 had reached only 0.4 ms after 7 minutes. ngspice's OSDI
load evaluates the models at the previous Newton iterate, so once one iterate is NaN every smaller
retry starts from it; this reading of the simulator's source was not checked by a build. The power-up
stall is therefore a matter of integration, and the edge stall is the regenerative step of the
comparator taken within one largest step. Backward Euler with the 0.2 pF shunt is no
better: tb_hi at ss_cold stopped at 0.147 s (1.353 s with trapezoidal integration) and tb_lo at tt
had reached less than 0.5 s after 11 minutes of CPU. The chain decks keep 0.2 pF and trapezoidal
integration until the comparator's edge is mended.

### Dead operating point at ff_hot
Newton did not converge from the settled nodesets at ff_hot. Gmin stepping reached the default gmin
and then failed on its last step, which takes the diagonal conductance from 1 pS to none, and ngspice
fell back to a transient operating point from the fixture's sources at t = 0, that is, an unpowered
chain (gain 8e-6). The operating-point options now add 10 fS from every node to ground (gshunt); 1 pS
would saturate servo B, whose nodes run on about 20 pA. The cause turned out to be the sparse
solver's pivoting (Small-signal operating point at the hot corners).

### Small-signal operating point lost at ss_cold
The noise bench gave no figure at ss_cold: its operating point fell back to a dead transient state
(32 V/V). The settled power-up state was sound (AOUT 0.23 mV from VREF at 0.4 s). The same deck,
with the same nodesets and options, converges directly (195.4 V/V) once the 0.2 pF from every node
that the chain's transient options add is left out, and falls back with it. The .ac, .noise and
loop-gain decks now read the cells and the fixture without the transient options, and noise has a
figure at every corner.

### Loop gain without an operating point
stab took the amplifier's operating point from a 150 ms transient of the block alone, which stopped
with 'timestep too small' after four loops at tt and at the first loop at ss_cold. It now breaks
each loop in the whole channel, from one converged operating point a range after one power-up, and
refuses a fallback state or AOUT more than 50 mV from VREF. It gives figures at tt, ss_cold and
ss_hot; at ff_hot Newton, gmin stepping and the transient fallback all failed at servo A's loop in
the high range, where the old method gave 74.95 deg. Fixed with the pivot threshold below.

### Small-signal operating point at the hot corners
noise had no figure at ff_hot, and stab none at ss_hot and ff_hot: Newton, gmin stepping and the
transient fallback all failed. With the sparse solver's default relative pivot threshold (1e-3)
and a matrix that spans 10 fS to mS, Newton cycled on the filter's LP node by about 7 mV at ff_hot,
even from a state held 100 s longer. Whether it converged flipped with tiny changes, and leaving
out the off PMOS on SB let it converge, which is why the failure came with that device (its own
drain sweep is smooth: -1.9 pA, 3.7 pS). Separately, reltol 1e-4 was below what Newton could
reach at the hot corners (SBD moved 17 uV an iteration at ff_hot, LP 1.35 mV at ss_hot in the low
range). The small-signal decks now set pivrel 1e-2 and keep the default reltol, and converge in 24
to 27 iterations; the state checks (120 Hz gain 100 to 400 V/V, AOUT within 50 mV of VREF, no
fallback) are unchanged. noise gives 7.40, 7.00, 7.96 and 8.03 uVrms and aout_noise 1.75, 1.60,
1.81 and 1.96 mVrms at tt, ss_cold, ss_hot and ff_hot, and stab 76.27, 77.32, 77.66 and 74.95 deg
(`signoff sim`, schematic with the extracted core). A failed noise run at ff_hot had cost 533 s
and stab at ss_hot 314 s; they now take 30 to 116 s. mc's operating point uses the same pivot
threshold. A 100 s hold after the power-up, full-precision nodesets, the parked threshold in the
operating-point deck, gshunt 1e-13, gmin 1e-15, reltol 2e-3, vntol 1e-5, abstol 1e-14 and pivtol
1e-20 were tried first and did not help.

In the sign-off run on commit 663847a, with the new comparator, stab lost the low range's operating
point at ss_hot again (gmin stepping and the transient fallback fail). Parking the threshold in the
stab decks, so that the comparator has one stable state, did not bring it back (`signoff sim` at
ss_hot, schematic with the extracted core). Not fixed.

### Power-up stalls before the nodesets
The power-up that gives the nodesets of the small-signal benches and mc stalled in its first 3 ms
for some mismatch samples. It now ramps the supply over 5 ms instead of 100 us; samples 1 and 4 get
through, AOUT's settled state moves by less than 0.01 mV, and the noise figure at tt is unchanged.
The chain transients keep the 100 us ramp of the specification's benches.

### Block benches at the crossings
`make crossings` runs each block bench at the five crossings outside the locked corners (schematic,
the filter core too). With the first comparator the trip for a 1 ms excursion lay 5.4 to 6.4 mV above
its slow trip at every crossing, as at the corners (F10); with the clamped comparator it lies 0.56 to
1.13 mV above it (run on commit eace778). At mos_ff and 70 C, with 2.7 V and with 3.3 V and
wcs passives, the amp bench's 400 mV sine moves AOUT's mean by -108 to -112 mV in both ranges, and
the amplifier's own THD is 0.77 to 0.94%. The amp bench stops in its power-up with 'timestep too
small' at ss 0 C 3.3 V (0.258 ms, high range) and at ff 0 C 3.3 V, and its low-range operating point
is not found at ss 0 C 2.7 V with bcs passives. None of these is mended; the causes were not looked
into.

### Mismatch sample resting with DET high
In the sign-off run on commit 663847a, sample 5's operating point left the comparator with DET
high, so the VTH sweep began above the trip and mc refused to print a threshold. The comparator's
hysteresis loop has two stable states near rest, and the operating point is found from nodesets
written with the threshold parked, where DET is low. Not fixed.

### Mismatch samples without an operating point
After a 200 ms power-up, AOUT was still 9 to 28 mV off VREF and the servos were moving, and Newton
failed in some samples. The power-up before each operating point is now 400 ms, as in the noise
bench.

### thd_lo crossing the parked threshold
AOUT swung to +0.82 V in thd_lo, past the threshold parked 0.6 V above VREF, so DET switched twice a
period and the step collapsed. The sine benches now park the threshold 1.0 V above VREF.

### A deck parameter named like a subcircuit
The detection decks first named the beat's peak `amp`; ngspice then reported the parameter as
undefined, because `amp` is also a subcircuit. The parameter is now `peak`.

### Models inside included files
`.lib` lines inside an included file were not found by ngspice. The chain decks hold no model
lines: the sign-off tool supplies the corner's models, and `make tb` and the other targets run the
benches through it.

### Threshold sweep on the wrong side
The first mismatch bench lowered VTH from 24 mV to 4 mV above MID, which never reaches AOUT's rest,
so DET never switched and every sample failed. The sweep now runs from 12 mV above to 12 mV below.

### Linearity lost with the wells on the sources
After the pair composites and diffusers moved into wells on their own sources, the unit bench at tt
gives the wide unit 12% less gm at 400 mV (20% at ss_cold) and HD3 of 0.59% at 400 mV (0.96% at
ss_cold), against 1% and 0.19% before; the narrow unit is down 6% at 60 mV. The diffuser ratios had
been chosen with the body effect of wells on VDD. Not fixed yet: the ratios are to be re-chosen for
the new wells, and the THD rows stay on the pending list until then.
