* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice
* cshunt is in farads: 0.2 pF on every node. With 1 fF the transient stalls at power-up, an open
* item, and the figures of the chain transients rest on this shunt. chgtol is 0.1 fC instead of
* ngspice's 10 fC, so that the step control sees the comparator's nodes (a few tens of fC) speed
* up before an edge. With the default it stepped 0.5 ms into the regenerative edge, and Newton on
* that step ended in NaN ('timestep too small').
.options method=trap reltol=1e-4 cshunt=2e-13 chgtol=1e-16
