* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice

* Simulator options of the chain transients, with their step control (steps*.spice).
* cshunt is in farads: 20 fF from every node to ground, the smallest shunt tried with which the
* detection runs reach their end where DET switches only inside the step windows. With 10 fF
* tb_lo at ss_cold stopped at the sixth beat's release. The cmp bench shows what 20 fF moves
* (trip and release 0.02 mV, dynamic trip 0.16 mV at tt, 0.19 mV at ss_cold). chgtol is 0.1 fC instead of ngspice's 10 fC, so that the step control sees the
* comparator's nodes (a few tens of fC) speed up before an edge. KLU takes 7 to 40% less CPU
* than Sparse in these runs, with the same pulses and latencies to 5 us.
.options method=trap reltol=1e-4 cshunt=2e-14 chgtol=1e-16 klu
