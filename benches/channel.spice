* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../build/cells/ota_k.spice
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice
* cshunt=2e-13 is 0.2 pF on every node, far more than a wire. With 1 fF the chain transients stop
* with 'timestep too small' when a high-impedance comparator node (X or Y) leaves a rail.
.options method=gear reltol=1e-4 cshunt=2e-13
