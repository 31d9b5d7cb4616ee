* The channel's netlist and fixture for the chain benches, without models or threshold
.include ../build/cells/ota_k.spice
.include ../cells/units.spice
.include ../cells/andelo.spice
.include fixture.spice
.options method=gear reltol=1e-4
