* BUCS estimated wire loads
* Lumped wire capacitance per net between the blocks that stay schematic,
* about 0.12 fF/um of Metal1-Metal2 over the expected routing length. The
* core's own nets come from its extraction.
.subckt bucs_wires o ob doutb dout cd b vh vl vss
* core output to the buffer
co o vss 3f
* buffer to integrator, and integrator back to the BS-aid
cob ob vss 6f
cdoutb doutb vss 5f
* core's b and bias rails out to the BS-aid's kick cancellation in the integrator
cb b vss 4f
cvh vh vss 4f
cvl vl vss 4f
* outputs to the macro's pins
cdout dout vss 4f
ccd cd vss 4f
.ends bucs_wires
