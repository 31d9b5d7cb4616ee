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

The amp bench no longer needs an operating point: it takes one power-up a range and reads every
figure from that transient.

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

### Servo B as a symmetrical OTA
Servo B's pair now has both drains on NMOS diodes, the VREF side copied as a sink from SB and the
AOUT side copied through a PMOS turnaround as a source into SB. Each mirror's gates set a pole at
its diode node, about 15 Hz on 10 pA, and the AOUT side passes two of them, so the mirrors' area
trades against the servo's phase margin. With 1000 um2 a device the servo alone lagged 27 degrees
at its 5 Hz crossover. The mirrors are now 900 um2 (NMOS) and 450 um2 (PMOS) for 20 degrees, and
the pair is 800 um2, so the offset is about 0.6 mV sigma at AOUT by Pelgrom, not the 0.45 mV the
plan aimed at. Alone at DC, servo B's offset is 0.1 mV at tt and 0.65 mV at ff_hot.

### Servo B rectifying through its tail node
With the pair's wells on their common source, the servo alone gave a mean current under a 400 mV
sine at AOUT worth 1.7 mV of offset at tt: the wells' capacitance made the common source lag AOUT
on negative half-waves, and the 20 pA tail could not charge it back in time. With the wells on VDD
that fell to 0.56 mV at tt. At ff_hot it was still 3.3 mV, from leakage of the off device that grows
with its gate-drain voltage, which follows AOUT. An NMOS diode under each drain lifts both drains
by a diode drop and brought it to 1.2 mV. The same lag comes back with any capacitance on that
node: the chain decks' 0.2 pF on every node moved AOUT's mean by +100 mV under the THD sine and
raised thd_hi at tt to 1.05%. With 10 fF thd_hi at tt was 0.24% and AOUT's mean moved +6.2 mV,
and with 1 fF most corners stopped in the power-up near 0.3 ms. The sine decks now run on the
chain's own options (20 fF, Node shunt brought down to 20 fF) with the power-up's step control:
thd_hi is 0.18 to 0.31% and thd_lo 0.19 to 0.33% at the four corners, and AOUT's mean over the FFT
window moves +4.4 mV (high range) and +3.2 mV (low range) at tt, and +12.6 and +11.4 mV at ff_hot
(`signoff sim` of every bench, schematic with the extracted core).

### amp bench stopping at its bias turn-on
With step control through its power-up, the amp bench still stopped with 'timestep too small'
0.05 to 0.18 ms after its bias currents came on (tt and ss_cold), with corners 10 us apart there.
It ran with gear integration and no charge tolerance of its own, where the chain decks had run
through the same turn-on with trapezoidal integration and a 0.1 fC charge tolerance. With those
two options it runs at the four corners and at the five crossings, and its figures at tt are the
gear run's within 0.1 mV (AOUT's mean shift 1.69 against 1.59 mV). A 20 fF node shunt also got it
through but moved the mean shift to 4.4 mV through servo B's tail node, so the bench has none.

### Series strings that stayed off at power-up
Servo B's PMOS devices were first series strings with their wells on VDD. A transient from 0 V
starts their inner nodes at 0 V, reverse biased under the well, and the turnaround stayed off for
10 ms; the startup bench then stopped at 10.2 ms when the string turned on. Every PMOS of servo B
is now one long device.

### Servo B's start-up boost
A first boost of the two servo tails alone, falling as about 1/t from a node charged by a diode,
left servo B's VREF-side diode uncharged while AOUT sat low at power-up. The servo then overshot by
50 to 130 mV near 12 to 20 ms. Servo B's two diodes now get a boost of their own from the same
node. Servo A, boosted as much as servo B, wound up on the filter's power-up ringing and put AOUT
11 mV above VREF at 11 ms at ss_hot. Its switch now has twice the W/L, and AOUT stays under VREF +
6.4 mV from 10 ms on. Switches three times larger loaded the fading node with their gates and
left servo B without its boost at ss_cold (237 ms), and a larger fading capacitor and floor
current stretched the fade so that AOUT drifted for 200 ms (150 to 190 ms). The boost still fades
over several 100 ms: with a 2.5 pA floor current on the fading node, AOUT moved from +1.0 mV at
150 ms to +0.5 mV at 450 ms at tt, and the startup bench gave 17 to 21 ms at the four corners.

### Small-signal operating point lost with the fading boost
With that slow fade the node that times the boost was still 0.3 V under VDD at the end of the
400 ms power-up whose node voltages are the small-signal benches' nodesets, while at DC it sits on
VDD. Newton and gmin stepping then failed for noise and stab at tt. With FADE's nodeset on VDD the
same deck converged at once (AOUT rest 0.05 mV). The floor current is now 20 pA, FADE reaches VDD
by 200 ms (ff_hot) to 400 ms (ss_cold), and the fade moves AOUT by up to 3 mV on its way, so the
startup bench gives 170, 162 and 180 ms at tt, ss_cold and ss_hot instead of about 20 ms. At
ff_hot the startup bench then stopped at 4.22 ms with 'timestep too small', with the source nodes
of servo A's injection unit rising at 380 V/s there. The bench had no step control yet; with the
power-up's corners (Transient stalls at the comparator's edges) it runs at every corner, and gives
149, 143, 147 and 87 ms in the high range and 153, 148, 165 and 104 ms in the low range at tt,
ss_cold, ss_hot and ff_hot, with AOUT at most 3.0 to 4.3 mV above VREF from 10 ms on (`signoff sim`,
schematic with the extracted core).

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

### Mismatch samples at their real threshold
In the sign-off run on commit 663847a, 7 of the 30 samples printed nothing. The confirming runs of
samples 16, 20 and 25 stopped at the beat's trip (0.054 s), where a full 0.5 ms step was taken into
the comparator's edge. Sample 18's operating point fell back to a dead state (31.6 V/V), sample 5's
rested with DET high (Mismatch sample resting with DET high), and samples 1 and 10 printed figures
after a second power-up, but the message of that retry repeated ngspice's error line from the
first one, which voids the run.

mc now powers each sample up at its real threshold, with the step control of the small-signal
power-up (corners through the supply ramp and the bias turn-on, to 10 ms after the ramp). Before the
start-up boost, AOUT overshoots VTH while it settles in every sample (its largest excursion above
VREF from 15 ms on is 53 to 90 mV, against release levels of 6.9 to 9.7 mV, in the first 15 samples
of the run below), so DET trips and releases once while it settles (sample 5 at 133.5 and 263 ms). A
full step into one of those edges stopped the power-up in 4 of those 15 samples (at 34 to 261 ms). Such a power-up runs
again from the start with corners from 2 ms before its stop to 8 ms after it. Up to the new corners
it takes the same path, and every retry so far got through. The retry's message names the log of
the stopped run and does not repeat its lines. A stop inside a window, or a third stop, fails the
sample. At the chain's 20 fF node shunt the same edges stopped samples 1 and 2 again within
corners 100 us apart, so the power-up keeps the 0.2 pF shunt of the small-signal power-up.

The operating point is found on the small-signal decks' netlist and options. With the chain's
options (reltol 1e-4) Newton failed from sample 5's settled state and ngspice fell back to a dead
state, and with the small-signal options it converged in 4 s. mc refuses the point unless DET is low
there and AOUT is within 2 mV of where the power-up left it (0.35 mV in sample 5). At reltol 1e-3,
though, Newton's point can sit millivolts off the rest of the filter's gm2 unit: in sample 13 its
mirror nodes were 5 mV from the power-up's end state, and a confirming run started there moved them
8 mV within 82 us, AOUT followed by 8.6 mV, and the run stopped at 0.5 ms. The confirming run now
starts from the power-up's last node voltages, and mc checks that AOUT just before the first beat
is within 1 mV of its rest at the operating point. From that start the servos still move: in sample
1 AOUT dipped from +0.46 mV to -1.10 mV at 30 ms and was back at its rest of +0.09 mV by 0.2 s, so
with the first beat at 50 ms the check refused it. The beats are now at 0.15 and 0.35 s.

The trip and release sweeps start from the operating point's node voltages. At reltol 1e-3 Newton
lost the DET-high branch 1 mV past sample 2's trip and gmin stepping did not find it again, and in
samples 10 and 12 a release point's failed gmin stepping and transient fallback took about 10
minutes. At 1e-4 those samples ran through in about 21 s, but sample 5's first point had not
converged after 5 minutes. The sweeps therefore run at 1e-4 with Newton alone and, where that
fails, again at 1e-3 with ngspice's usual recovery.

A run of `signoff sim signoff/andelo.toml mc --corner tt --samples 30 -j 2` on commit 914a93f
(schematic with the extracted core) was stopped after its first 15 samples for time. 14 of them
print a threshold and confirm = 1, with a mean of 158.8 uV and a sigma of 9.9 uV. Their hysteresis
is 5.85 to 6.45 mV, and each 1.1 times beat trips 3.4 to 3.5 ms after its onset and releases 5.1 to
5.4 ms after it. Sample 12's confirming run stopped at its release (5.3 ms after the onset), past
the 20 us corners that the train's small beats need (2 to 4.5 ms), so the confirming run now has
corners 20 us apart from 2 to 6.5 ms after each onset. A hand run of mc for sample 12 on commit
6e875a0 then gives 160.4 uV and confirm = 1. A sample took 147 s of ngspice CPU on
average (122 to 255 s), about 74 core-minutes for 30 samples.

### Start-up slower with the servos at 20 pA
With the servo sinks at their planned 20 pA (they were 27 pA), the servo high-passes are slower
and the first start-up bench missed 300 ms at tt, ss_cold and ss_hot in the high range (314, 373
and 304 ms, with the first-cut amplifier). With the revised amplifier the sign-off run gives 298 ms
at tt, 345 at ss_cold, 291 at ss_hot and 246 at ff_hot; ss_cold is still over. The fading boost
(Servo B's start-up boost) fixes it: 104 to 165 ms at the four corners in the sign-off run on a
clean clone of commit 089639c.

With the start-up boost that fades (Servo B's start-up boost), the startup bench gives 170 ms at tt
and 162 ms at ss_cold (`signoff sim`, schematic, worse range), and AOUT stays under VREF + 3.9 mV
from 10 ms on.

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

The off PMOS is gone with the symmetrical servo B, whose pair drains both sit on diodes, so the
drain leakage it balanced now reaches both mirrors alike (Servo B as a symmetrical OTA).

### Start-up boost that stalled the chain
Each injection unit's gate charge pulls its S node 60 to 120 mV low at power-up, stage B drives AOUT
to -1 V, servo B runs the wrong way while AOUT is below its input range, and the two 5 Hz high-passes
overshoot, which is why start-up takes 345 ms at ss_cold. A boost of about ten times the servo
tails, switched off by a 2.1 pF node charged from the tail line, brought the startup bench to 113 to
156 ms at every corner. Its abrupt end moved AOUT by 12 to 19 mV near 70 to 100 ms, AOUT crossed
VTH more often in the power-up, and tb_hi at tt then stopped at a DET edge at 10.2 ms (idd at
4.6 ms, tb_hi at ff_hot at 0.605 s). The boost was left out, and the startup row stays open until
the comparator's edges no longer stall the chain.

The boost is back in a form that fades rather than stops (Servo B's start-up boost), and with
the step control of Transient stalls at the comparator's edges DET switches only in the first
3.4 ms of the power-up: tb_hi, tb_lo, tbq_hi and tbq_lo run to their end at the four corners with
6, 6, 0 and 0 pulses and no DET edge from 3.4 ms to the first beat (`signoff sim` of every bench,
schematic with the extracted core).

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

No hold is used now. The fading boost alone keeps AOUT under VREF + 6.4 mV from 10 ms on in both
ranges at the four corners, so the pinning of SA and SB that stepped AOUT at its release is gone.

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

With the symmetrical servo B the amp bench (its own power-up, sine from 300 ms, mean over six
periods from 550 ms against the rest at 250 to 300 ms, no node shunt) gives +1.6 mV (high range)
and +0.8 mV (low range) at tt and +8.7 and +8.4 mV at ff_hot. In the chain the THD decks give +2.6
and +1.7 mV at tt and +11.4 mV at ff_hot in the high range, with THD 0.21 to 0.26%. A 400 mV sine
switches the pair fully, so the servo's restoring current for a mean offset s is only about
2 I_tail s / (pi A), some 30 pS against 280 pS for small signals, and a rectified current of 0.1 pA
already moves AOUT's mean by about 3 mV. At ff_hot the servo's static output is 1 pA larger with
AOUT 400 mV below VREF than with it 400 mV above: the off device leaks about 1.2 pA into its diode
when its gate is high and 0.6 pA when VREF is its gate. A longer level shift, a narrower pair and
dummy devices that copy the off device's leakage onto the other diode each took off only 10 to 25%
of it.

Once the diode boosts no longer leaked into servo B (Second pulse on the kick of an 8 mV beat)
the shift at ff_hot was 6.5 mV (high range) and 6.4 mV (low range). A second level-shift diode
under each pair drain took it to 5.2 and 5.1 mV, a third to 4.9 and 4.8 mV, and a pair of 2.5/320
devices with two diodes to 5.7 and 5.5 mV (amp bench at ff_hot, schematic). The rest follows
servo B's offset at rest: the servo holds a leakage current at SB by offsetting AOUT, and under the
sine its gm is about a ninth of the small-signal one, so the same current needs about nine times
the offset. The offset at ff_hot was 0.6 mV in both ranges. Cascodes on VREF at the two output
devices on SB left it at 0.63 mV and the shift at 5.6 mV. A cascode on VREF at the turnaround's
NMOS mirror output, whose drain had sat about 2.3 V above its gate, brought the offset to 0.27 mV
and the shift to 3.6 and 3.5 mV at ff_hot. With two diodes and that cascode the amp bench gives
1.22 and 0.43 mV at tt, 1.39 and 0.29 mV at ss_cold and 2.62 and 1.98 mV at ss_hot, and servo B's
phase margin at ff_hot is 63.4 deg (`signoff sim`, commit 82af94d).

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

### Transient stalls at the comparator's edges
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

The cause was traced in ngspice-45's source (Kit and tool notes, ngspice): a full 0.5 ms step is
taken into the comparator's regenerative edge, the retry with a smaller step starts from Newton's
last iterate (the OSDI models are never evaluated at a prediction from the accepted points), and
a few retries later a PSP evaluation turns to NaN. The fix keeps the step short wherever DET can
switch. Every chain transient now carries a zero-volt PWL source on a bench node outside the IP
(benches/steps*.spice, written by andelo/steps.py; tbn builds its own from the same functions
and the same onsets). ngspice stops at each corner and cuts the following step to a tenth of
the gap, so the corners act as a step limit inside their windows:

| window | corners | why |
|---|---|---|
| 0 to 1 ms | every 10 us | supply and bias turn-on |
| 0 to 10 ms | every 100 us | power-up, AOUT from rail to rail |
| 10 to 50 ms, detection runs | every 500 us | settling, between steps of up to 2 ms |
| 0.5 to 10 ms after each beat onset (45 ms for 8 mV), not for quarter beats | every 100 us | trip, release, the 8 mV beats' kick |
| each train's trip and release zones | every 20 us | trip and release |
| 300 to 310 ms in idd | every 100 us | RANGE falls and AOUT steps |

The zones of 20 us corners follow the DET edges measured at the four corners: 300 uV and 1.2 mV
beats trip 1.83 to 2.85 ms after the onset and release 4.91 to 6.56 ms after it, 200 uV beats
2.40 to 3.58 and 4.92 to 6.34 ms, and 8 mV beats 0.92 to 1.25 and 5.19 to 6.69 ms. With the
symmetrical servo B, tb_lo at ss_cold stopped at its sixth release (6.2 ms after the onset), which
a zone that ended at 4.5 ms left at 100 us corners, and tb8_lo at ff_hot stopped 18.75 ms after its
first onset, where the kick at the end of an 8 mV beat's fall now comes near VTH (the case of the
first review's C1). The quarter beats never switch DET. Windows
are only where DET can switch, so none covers the settling after power-up, where the start-up
boost keeps AOUT under VTH (Servo B's start-up boost). The detection runs later took steps of
up to 2 ms between the beats (CI over its CPU budget). At 2 ms tb200_hi at ss_cold stopped at
16.9 ms, after two 2 ms steps while AOUT was still 20 mV off and settling, so those runs got
corners every 0.5 ms from 10 to 50 ms, and the quarter-beat runs lost their beat windows.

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

### Node shunt brought down to 20 fF
With the step control in place, the chain decks' shunt from every node to ground was lowered from
0.2 pF on the hardest cases first (hand runs of the sign-off decks, schematic with the extracted
core, with extra corners every 100 us from 10 to 300 ms where AOUT still crosses VTH while it
settles). At 50 fF and 30 fF, tb_hi at ss_hot and tb_lo at ss_cold ran to their end with 6 pulses.
At 20 fF tb_lo at ss_cold stopped at 0.25 ms, one step after the bias tree's NMOS mirror gate rose
from 0.25 to 0.50 V as IBIAS came up (nodes saved to just past the stop); corners every 10 us
through the first millisecond got it through. tb200_hi at ss_cold then stopped at the fifth beat's
trip (1.353 s) with corners every 100 us, and at the second beat's release (0.606 s) with corners
every 50 us through the whole window; corners every 20 us from 2 to 4.5 ms after each onset ran it
to its end (6 pulses, 3.60 ms). Gear integration stopped it at the first trip (0.353 s). With that
zone, tb8_lo at ss_hot stopped at the fourth beat's trip (1.101 s, 1.1 ms after the onset), and a
zone from 1 ms ran it to its end (6 pulses, 1.23 ms) and tb200_hi at ss_cold too (3.60 ms). At 10 fF
tb_lo at ss_cold stopped at the sixth beat's release (1.606 s), so the chain decks take 20 fF.

A 1.85 s detection run with these windows and no corners through the settling costs 144 to 238 s
of CPU at ss_cold (hand runs on a shared machine), over the 150 s aimed at: the corners every
20 us add about 2,700 time points to 11,000, and the deck's largest step of 0.5 ms puts about
2,900 between the beats. A largest step of 2 ms with the fine corners from 2.5 to 4 ms brought
tb_lo at ss_cold to 127 s, but stopped tb_hi, tb200_hi and tbq_hi at ss_cold at 16.5 ms, just after
the power-up window, and tb8_lo at ss_cold at the third beat's trip (0.851 s), so the decks keep
0.5 ms. The zone from 1 ms adds about 1,100 points more (tb200_hi at ss_cold: 12,100
points, 207 s).

At 20 fF a crossing of VTH by AOUT while the channel settles, outside every window, stops the
run, where at 0.2 pF such crossings went through: tb_lo, tb8_lo and tbq_lo at ss_hot stopped at 0.119 s
(DET, high since 2 ms, falling), tb_hi, tb200_hi and tbq_hi at ff_hot at 29.6 ms (AOUT rising
through VTH), and idd at tt at 0.122 s. With corners every 100 us from 10 to 300 ms, kept out of
the decks, tb_lo at ss_hot (6 pulses, 2.62 ms), tb8_lo at ss_hot (6, 1.23 ms), tb_hi at ff_hot
(6, 2.51 ms) and tb200_hi at ff_hot (6, 3.31 ms) ran to their end. These stops go once AOUT stays
under VTH from 10 ms on (Start-up boost that stalled the chain).

The cmp bench gives every figure at 1 fF and at 20 fF. Its largest difference is 0.188 mV (the
dynamic trip at ss_cold), against 0.2 mV, and 0.155, 0.148 and 0.122 mV at tt, ss_hot and ff_hot.
At tt 30 fF moved the dynamic trip by 0.236 mV and 50 fF by 0.381 mV, which rules out anything
above about 25 fF.

The small-signal power-up of noise and tbn keeps its earlier run, with 0.2 pF and no step
control (mc and stab power up at the real threshold with step control, also at 0.2 pF), since it only seeds Newton and the operating point that follows is fragile. From the end
state of a power-up at 20 fF with the power-up corners, the noise bench's operating point went to
NaN at ss_cold; with 0.2 pF and the corners it converged there (7.06 uVrms) but tbn's .noise deck
found no operating point at tt. With 20 fF and the corners the noise bench gave 7.40, 7.96 and
8.03 uVrms at tt, ss_hot and ff_hot, the figures of the last sign-off run.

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
ss_hot, schematic with the extracted core).

To find the cause, the low-range operating point at ss_hot was run again from those nodesets with
gmin stepping, source stepping and the transient fallback switched off (`optran 1 0 0 0 0 0`), so
that ngspice printed Newton's last two iterates. The filter's gm2 unit cycles: its tail node A and
pair node P1 move 1.15 mV from one iteration to the next, and its mirror nodes M51 and M61 0.47 mV.
The nodesets came from a power-up with the threshold parked, and they differ from the state at the
real threshold only in the comparator (X by 69 mV, its tail by 17 mV, and the nodeset on VTH itself
by 0.59 V from its source's value). Every other node agrees within 30 uV.

stab now powers each range up at the real threshold with step control for 0.6 s, checks that AOUT
moves less than 0.5 mV over the last 50 ms (0.85 uV in the high range and 0.32 uV in the low range
at ss_hot), and takes the operating point from that state with the options unchanged. Newton then
converges without gmin stepping in both ranges, and stab gives 77.66 deg at ss_hot, the smallest
being stage A's load loop in the low range (`signoff sim signoff/andelo.toml stab --corner ss_hot`,
schematic with the extracted core, 144 s of CPU).

With that settle, `signoff sim signoff/andelo.toml stab --corner tt,ss_cold,ff_hot` on commit
6e875a0 gives 77.32 deg at ss_cold and 74.95 deg at ff_hot (stage A's load loop, low range), but at
tt the high range's operating point is now lost (Newton, gmin stepping and the transient fallback
fail). Newton's last two iterates there, printed as above, show the same gm2 unit cycling: its
mirror nodes M51 and M61 move 1.82 mV from one iteration to the next, and every other node less
than 10 uV. Newton's success thus turns on small changes of its start in that unit, at tt as at
ss_hot. With the symmetrical servo B and the fading boost, the sign-off run on a clean clone of
commit 089639c gives stab a figure at every corner (69.36, 71.66, 71.83 and 74.96 deg at tt,
ss_cold, ss_hot and ff_hot), but the gm2 unit's cycling was not traced, so it can come back.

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

With the symmetrical servo B (tools/crossings.py, amp bench only, schematic) the amp bench gives a
mean shift under the sine of +3.5 and +3.4 mV (high, low range) at ff 70 C 2.7 V, +8.0 and +7.4 mV at
ff 70 C 3.3 V with wcs passives, +1.7 and +0.7 mV at ss 0 C 2.7 V with bcs passives and +1.6 and
+0.9 mV at ss 0 C 3.3 V; servo B's rest is within 0.7 mV of VREF at every crossing but ff 70 C
3.3 V wcs in the low range (1.1 mV). The bench now ramps its supplies over 5 ms, with which the low
range gets through its power-up at ss 0 C; it still stops 66 us after the bias currents start at
ff 0 C 3.3 V (both ranges), and at the locked ss_cold corner in the high range (5.18 ms).

### Mismatch sample resting with DET high
In the sign-off run on commit 663847a, sample 5's operating point left the comparator with DET
high, so the VTH sweep began above the trip and mc refused to print a threshold. The comparator's
hysteresis loop has two stable states near rest, and the operating point is found from nodesets
written with the threshold parked, where DET is low.

With the power-up at the real threshold, sample 5 trips DET at 133.5 ms while AOUT overshoots
(55.5 mV above VREF), releases it at 263 ms and ends the power-up with DET low and AOUT 0.57 mV
above VREF. Its operating point keeps that state (DET low, AOUT 0.22 mV above VREF). The sweeps put
its trip at AOUT 14.35 mV and its release at 8.30 mV above VREF, so AOUT rests 8.1 mV under the
release level and the power-up never leaves DET high there. The DET-high point was one that Newton
reached from the parked threshold's nodesets, not a state the sample powers up into (hand run of
mc for sample 5 at tt, schematic with the extracted core).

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

### Second pulse on the kick of an 8 mV beat
With the symmetrical servo B, tb8_lo at ff_hot gives 12 pulses: each 8 mV beat (low range) trips
DET 0.9 to 1.1 ms after its onset and again about 19 ms after it, on the kick that follows the end
of its fall, and the second pulse ends about 37.5 ms after the onset. This is the case of the first
review's C1. Before this revision tb8_lo gave 6 pulses there. At tt, ss_cold and ss_hot it still
gives 6, with latencies of 1.16 to 1.25 ms (`signoff sim`, schematic with the extracted core).
The kick was traced to servo B's diodes in hand runs of the tb8_lo deck at ff_hot and tt, with
servo B's nodes and device currents saved (schematic with the extracted core). Off, with FADE at
VDD and their drains near 0.67 V, the 15/60 boost switches on SBRL and SBOL leaked 23 pA each at
ff_hot by gate-induced drain leakage, against 0.7 pA at ss_hot and 0.1 pA at tt. The diodes
rested at 35.5 pA where the pair gives 12.4 pA, so the mirrors' poles were about three times
faster than at tt. Servo B's pair clips the beat's 190 mV lobe harder than its -90 mV lobe, so
SB integrates a net rise of about 6 mV. With the fast mirrors that rise reached AOUT 20 to 22 ms
after the onset, on top of the filter's ringing and servo A's tail, instead of 30 to 37 ms after
it, and AOUT peaked at 17.7 mV, over the 14 mV trip.

Each diode boost is now a 0.5/2 switch (the same W/L as before) behind a 0.5/2 cascode gated by
VREF, which lets 0.7 pA into each diode at ff_hot, and a second 45 by 45 um cap_cmim on FADE
replaces the gate capacitance that the small switches took off it. Servo B's NMOS mirrors went
from 2/450 to 2/525, whose extra lag holds its correction back until the ringing has passed. The
kick below is AOUT's largest excursion from 15 to 50 ms after the first beat's onset (hand runs
of the tb8_lo deck, KLU, one thread):

| attempt | ff_hot (mV) | tt (mV) | other figures |
|---|---|---|---|
| as it was | 17.66, trips | 11.17 | ss_cold 11.12, ss_hot 11.08 |
| switches 1/4, two cap_cmim on FADE | 12.85 | | diodes at 14.7 pA |
| switches 0.5/2, one cap_cmim more | 12.55 | 11.19 | settles (2 mV) at 162 ms ff_hot, 171.5 ms tt |
| and a 0.5/2 cascode on VREF | 12.21 | | diodes at 13.0 pA |
| switches 0.5/2, mirrors 2/600 | 11.56 | | |
| cascode and mirrors 2/600 | 11.30 | 10.44 | servo B's phase margin 62.4 deg at ff_hot |
| cascode and mirrors 2/525, kept | 11.69 | 10.77 | ss_cold 10.74, ss_hot 10.50 |

Floor currents in the diodes were not built, since the leak had acted as a 23 pA floor and
taking it away lowered the kick. The mirrors stay at 2/525 rather than 2/600 for servo B's phase
margin at ff_hot. With them tb8_lo gives 6 pulses at every corner (`signoff sim`, commit ee8d935),
servo B's phase margin is 67.1, 69.7, 69.0 and 64.7 deg at tt, ss_cold, ss_hot and ff_hot, start-up
takes 165 ms at ff_hot and 173 ms at ss_cold, and AOUT's mean shift under the 400 mV sine at ff_hot
fell from 8.5 to 6.5 mV, still over its 5 mV limit. The pair's clipping remains the largest part
of the kick (about 6 mV of SB's rise by 20 ms). With the kick under the trip, tb8_lo's step
windows end 10 ms after each onset like the others'. In steps of 2 ms, tb8_lo at ff_hot then
stopped 18.4 ms after its third onset, near the top of the kick, so its runs got corners every
0.5 ms from 10 to 45 ms after each onset, with which they reach their end at every corner.

The cascodes under the diode boosts were taken out again. Each left a node between an off switch
and a cascode that only leakage defined, and in the run of all 30 mismatch samples Newton then
lost the operating point of four samples' VTH sweeps, also on the small-signal deck (transient
operating point, timestep too small). Without them the kick at ff_hot is 0.3 mV higher (table
above), and tb8_lo still gives 6 pulses there (`signoff sim`, schematic with the extracted core).

### mc's VTH sweeps with the revised servo B
With servo B's longer mirrors and second level-shift diodes, 10 of the 30 samples needed the
second, small-signal deck for their VTH sweeps (Newton at reltol 1e-4 did not converge in 1000
iterations at the first point), and the second deck took 100 to 400 s where gmin stepping
followed. In sample 7 it fell back to a transient operating point at the sweep's last point and
stopped after 240 s. With 500 Newton iterations a sweep point (itl2) in place of 50, the same
deck ran through in 10 s, and the run of all 30 samples gives a threshold and a confirmation in
each (sigma 11.1 uV). The sweeps' first deck at reltol 1e-3 rescued one of three samples tried
and was not kept. mc takes about 79 core-minutes in that run (six at a time on a loaded machine).

### mc's power-up with the fading boost
In the run of all 30 samples on the integrated design (`signoff sim signoff/andelo.toml mc
--samples 30`, schematic with the extracted core) every sample prints a threshold and confirms
(mean 151 uV, sigma 11.5 uV), and 9 samples needed the second, small-signal run of their VTH
sweeps. AOUT's largest excursion above VREF from 15 ms on stays under the release level in 24 of
30 samples. In samples 6, 8, 11, 14, 24 and 25 it reaches 8.2 to 27.5 mV, in each case within
the first 25 ms. mc's power-up ramps the supply over 5 ms and keeps 0.2 pF on every node, which
delays the boost against the chip's 100 us ramp and loads servo B's tail node. Which of the two,
or the mismatch itself, sets these excursions was not separated.

mc's power-up was then run as the detection runs' own (the fixture's 100 us ramp, the chain's
20 fF, KLU and step windows; `signoff sim ... mc --samples 30`, schematic with the extracted core).
AOUT's excursions from 10 ms on came down to 0.06 to 9.6 mV, and stayed under the release level
in 25 of the 28 samples that finished. Samples 6, 14 and 25 still passed it (9.2, 9.6 and 8.2 mV
against 8.1, 7.7 and 6.5 mV), so these excursions come with the mismatch and not with the ramp or
the shunt. Seven power-ups stopped just past the 10 ms window (11.3 to 11.5 ms) and ran again, 12
samples needed the second run of their sweeps, and in samples 8 and 24 that one failed too
(transient operating point, timestep too small), where the 0.2 pF power-up gives all 30. mc keeps
its 5 ms ramp and 0.2 pF.

### CI over its CPU budget
`.ci/run` on a clean clone of commit 089639c, with every chain run going to its end, took 2279 s on
8 cores and 245.4 core-minutes of bench CPU, against 200. mc takes 75 core-minutes (about 150 s a
sample: a 0.4 s power-up, the VTH sweeps, run twice in 9 samples, and the confirming run), the six
detection benches 91, the THD and gain decks 31, and the bpf bench, which runs in both
configurations and under the c1_half_plates fault, 20, almost all of it in its operating point at
tt and ss_cold.

Four changes brought it down, each tried on one bench at one corner with `signoff sim`
(schematic with the extracted core) against the figures of that run:

| change | where | CPU before, after | figures |
|---|---|---|---|
| KLU in place of Sparse | bpf bench | 151 s, 6 s (tt) | f_lo, f_hi the same to 0.01 mHz |
| KLU in place of Sparse | chain transients (channel.spice), mc's runs | tb8_lo at ff_hot 317 s, 294 s; mc's confirming run 59 s, 35 s | pulses the same, latencies within 5 us |
| largest step 2 ms between the beats, corners every 0.5 ms from 10 to 50 ms | the six detection benches | tb_lo at ss_cold 181 s, 120 s (12,993 and 10,259 time points) | pulses the same, latencies within 25 us |
| no corners after the settling in the quarter-beat runs | tbq_hi, tbq_lo | 80 s, 40 s | 0 pulses |
| corners 100 us apart through the 0.9 times beat | mc's confirming run | 35 s, 30 s | the same threshold and confirmation |

The detection runs with the 2 ms step are those of tb_hi at tt, ss_hot and ff_hot, tb_lo at tt,
ss_cold and ss_hot, tb200_hi at ss_cold and ff_hot, tb8_lo at ss_cold and the quarter-beat runs
at tt, ss_cold, ss_hot and ff_hot. The largest latency change is tb200_hi at ff_hot, 3.06 to
3.08 ms. KLU was kept out of two places. Newton lost the first point of mc's VTH sweeps with it
(sample 1), so the sweeps' first deck runs on Sparse without channel.spice, and the amplifier
bench took more than 6 minutes at tt with KLU against about 95 s with Sparse. A largest step of
2 ms in mc's power-up and confirming run, with the same settling corners, took more CPU than
0.5 ms there (32 and 37 s against 30 and 35 s).

### Noise bench's power-up at ff_hot
`.ci/run` on a clean clone of commit aa9bd32 (servo B with two level-shift diodes, the
turnaround's cascode and the small diode boosts) failed on the noise bench at ff_hot: its
power-up to the quiet state, which had no step control, stalled 4 ms after IBIAS came on (9.0 ms)
with both largest steps it tries. It now carries corners every 100 us through the supply ramp and
the 10 ms after it, and every 10 us through the bias turn-on, as mc's power-up does, and
`signoff sim ... noise --corner ff_hot` then gives 8.03 uVrms and 1.96 mVrms at AOUT, the figures
of the earlier sign-off run. The whole CI has not been run on that fix yet. The same CI run took
1939 s on 8 cores and 173.2 core-minutes of bench CPU; mc took 86 of them, and mismatch sample
29's sweeps on the small-signal deck (about 12 minutes of gmin stepping) set its end. Running the
sweeps in the same ngspice session as the sample's operating point took 2.7 minutes for sample 29,
with the same trip to 0.1 uV; that is not built yet.

### mc's sweeps in the operating point's session
To cut the wall time that mismatch sample 29 sets, the VTH sweeps were run in the same ngspice
session as the sample's operating point and .ac (small-signal options, 500 iterations a sweep
point). In the first build the sweep levels were computed after the .ac analysis, whose plot no
longer holds `aout_rest`, so every sample's combined deck failed and fell back to the separate
decks (`.ci/run` on a clean clone of commit 16fa7e0). With the levels taken from the op's plot,
sample 29's combined deck ran in 4.2 minutes (the CI machine shared with three other simulation
jobs) and gave the trip of the separate decks to 0.05 uV (-0.7534 mV), but its release sweep lost
the DET-high branch at 0.50 mV where the separate decks release at 5.50 mV: 1.25 mV of hysteresis
against the 6.25 mV of the separate decks and the comparator bench. Moving the .ac after the
sweeps gave the same wrong release, and the release sweep alone at a reltol of 1e-4 fell into gmin
stepping. The combined deck was taken out again, so mc runs its sweeps on their own decks and
sample 29's gmin stepping still sets mc's end.

### mc's sweeps held by Sparse at the filter's LP node
`.ci/run` on clean clones of commits a17c911 and 9fc65ec ended SIGNOFF FAIL: mismatch sample 29
passed the 30-minute limit of a bench run in its VTH sweeps on the small-signal deck, so thr_spread
and mc_confirm had no value. In that sample's first sweep deck (Sparse, reltol 1e-4, Newton alone)
the first point stopped after 1000 iterations with the filter's LP node and the nodes of the unit
that feeds it back 15.6 to 22 mV apart between the last two iterates, while every other node kept
within its tolerance. At DC, LP is held only by the output conductance of its integrator unit; on
Sparse (pivrel 1e-2) Newton moves it from one iterate to the next. By hand, with Newton alone at
reltol 1e-3, the trip sweep took about 300 iterations a point and stopped at its 23rd point; abstol
1e-11 or 1e-10 and pivrel 0.5 changed nothing, vntol 1e-5 stopped it at its 21st, and the
small-signal deck, which falls into gmin stepping at such points, was stopped unfinished after 22
minutes. The same first deck on KLU took 4 iterations a point in the trip sweep and 9 in the
release sweep, 23 s in all, with the trip and release of the earlier Sparse decks (-0.75 and 5.50
mV) within one sweep step.

The first decks of all 30 samples of the 9fc65ec run, rerun on KLU by hand, reached their end in 21
samples, with trips within 0.018 mV of that run's and the same hysteresis except in samples 9 and
11 (release one 0.2 mV step later; both had run on the small-signal deck). KLU stopped where DET
switches in 5 samples and at the first point in 4. The sweeps now run first on KLU, then on Sparse,
then on the small-signal deck.

`signoff sim signoff/andelo.toml mc --samples 30 --corner tt` with that change (schematic with the
extracted core, on a clone of 9fc65ec) gave figures in 29 samples; the 28 thresholds that both runs
gave agree within 0.18 uV, and sample 29 gives 154.5 uV and a confirmation. Sample 20's confirming
run stopped at the release of its 1.1 times beat (155.531 ms), between corners 20 us apart: its
trip had moved by 0.0065 mV. A confirming run that stops is now run again with corners 5 us apart
from 0.3 ms before its stop to 0.2 ms after it, as the power-up is; sample 20, rerun by hand so,
reached its end with a threshold of 146.6 uV (146.5 in the CI run) and a confirmation. Over the 30
samples sigma is 11.1 uV (11.3 uV over the 29 of the CI run). `.ci/run` on a clean clone of commit
913d5c1 ended SIGNOFF PASS in both configurations, with the same 30 thresholds, sample 20's
confirming run taken again so, and mc at 133 core-minutes.
