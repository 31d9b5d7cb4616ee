* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice
* cshunt is in farads: 0.2 pF on every node. With 1 fF the transient stalls at power-up, and with
* gear integration it stalls at the comparator's edges; trapezoidal integration gets through more
* of them. Both are open items, and the figures of the chain transients rest on this shunt.
.options method=trap reltol=1e-4 cshunt=2e-13
