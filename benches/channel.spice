* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice
* cshunt: 0.2 fF on every node; without it the PSP transient stalls at power-up and when DET switches
.options method=gear reltol=1e-4 cshunt=2e-13
