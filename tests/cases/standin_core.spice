* Stand-in for the core
* vh, vl and vm charge through 1 kohm towards their final values once en is
* high, and towards 0 V in standby. g and b head for vh_final while doutb is
* low, as in the detected state, and for g_final once doutb is high.
.subckt bucs_core rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss

* enable and release as fractions of the supply
ben on vss v = v(en)/v(vdd)
brelease free vss v = 0.5*(1+tanh((v(doutb)-0.5*v(vdd))/5m))
benb enb vss v = v(vdd)-v(en)

* bias nodes
bvh tvh vss v = v(on)*{vh_final}
bvl tvl vss v = v(on)*{vl_final}
bvm tvm vss v = v(on)*{vm_final}
bg tg vss v = v(on)*({vh_final}+v(free)*({g_final}-{vh_final}))
rvh tvh vh 1k
rvl tvl vl 1k
rvm tvm vm 1k
rg tg g 1k
rb tg b 1k
cvh vh vss {vh_tau/1k}
cvl vl vss {vl_tau/1k}
cvm vm vss {vl_tau/1k}
cg g vss {g_tau/1k}
cb b vss {g_tau/1k}

* main amplifier output, high at rest
bo o vss v = v(vdd)
.ends bucs_core
