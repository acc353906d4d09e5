* BUCS core
.include bucs_mainamp.spice
.include bucs_bsaid.spice
.include bucs_vgen.spice
.subckt bucs_core rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss
* 2 pF against the gate and Miller load, so 0.82 of the rfin pin amplitude reaches g
* g on the top plate, away from the substrate
xcfb g rfin cap_cmim w=37u l=37u
* bias of g from b, R*(Cfb+Cg) about 70 ns: far below 433 MHz, fast against the 0.3 us detect budget
xr b g vss rppd w=0.5u l=48u
xamp g o en vdd vss bucs_mainamp
xaid doutb b vh vl vss bucs_bsaid
xgen vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss bucs_vgen
.ends bucs_core
