* BUCS top level
.include bucs_core.spice
.include bucs_wires.spice

.subckt bucs_top rfin en band code4 code3 code2 code1 code0 dout cd vdd vss
xcore rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss bucs_core
xbuffer o ob en enb vdd vss bucs_buffer
xinteg ob dout doutb cd b vh vl en enb vdd vss bucs_integ
xwires o ob doutb dout cd b vh vl vss bucs_wires
.ends bucs_top
