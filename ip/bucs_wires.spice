* BUCS estimated wire loads
* Lumped wire capacitance per net, about 0.12 fF/um of Metal1-Metal2 over the
* expected routing length. Used only while the core is a schematic.
.subckt bucs_wires g b o ob doutb vh vl vm dout cd vss
* short nets inside the core
cg g vss 4f
cb b vss 3f
co o vss 3f
cvm vm vss 2f
* rails of the BS-aid across the core
cvh vh vss 6f
cvl vl vss 6f
* buffer to integrator, and integrator back to the BS-aid
cob ob vss 6f
cdoutb doutb vss 5f
* outputs to the macro's pins
cdout dout vss 4f
ccd cd vss 4f
.ends bucs_wires
