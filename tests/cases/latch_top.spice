* Stand-in for the macro in the latch check
* From the detected start, dout and cd head for their final level and g and
* b for the bias, each through its own time constant. The parameters come
* from the deck's header.
.subckt bucs_top rfin en band code4 code3 code2 code1 code0 dout cd vdd vss

* bias
vbias tg vss {g_final}
rg tg g 1k
cg g vss {g_tau/1k}
rb tg b 1k
cb b vss {g_tau/1k}

* outputs
vout tout vss {cd_final}
rcd tout cd 1k
ccd cd vss {cd_tau/1k}
rdout tout dout 1k
cdout dout vss {cd_tau/1k}
rdoutb doutb vss 1k
cdoutb doutb vss 1p

* integrator nodes that the deck starts
xinteg vss standin_integ
.ends bucs_top

.subckt standin_integ vss
rx x vss 1k
cx x vss 1p
rz z vss 1k
cz z vss 1p
.ends standin_integ
