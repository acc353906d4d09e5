* Stand-ins for the cells in the chain gain tests: g to o is an inverting
* gain of 10 about 0.55 V with one pole at 433.92 MHz (1 kohm and 366.8 fF),
* o to ob an inverting gain of 5 about 0.6 V with no pole, so ob crosses
* 0.6 V at g = 0.55 V and |o/g| is 10, 7.071 and 4.285 at 100 kHz,
* 433.92 MHz and 915 MHz
.subckt bucs_core rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss
cfb g rfin 1p
rbias g b 100k
vb b vss 0.5
bo oi vss v = 0.6 + 10 * (0.55 - v(g))
ro oi o 1k
co o vss 366.8f
rvh vh vss 1meg
rvl vl vss 1meg
rvm vm vss 1meg
rdoutb doutb vss 1meg
renb enb vss 1meg
.ends bucs_core

.subckt bucs_buffer o ob en enb vdd vss
bob ob vss v = 0.6 + 5 * (0.6 - v(o))
.ends bucs_buffer

.subckt bucs_integ ob dout doutb cd b vh vl en enb vdd vss
rdout dout vss 1meg
rcd cd vss 1meg
.ends bucs_integ

.subckt bucs_wires o ob doutb dout cd b vh vl vss
.ends bucs_wires
