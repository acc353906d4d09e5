* lump test core, in the form Magic writes
.subckt core g o vdd vss
X0 o g vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1u l=0.5u pre_layout=0
X1 vss g o vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X2 o g vdd vdd sg13_lv_pmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=2u l=0.5u pre_layout=0
X3 o tap vss rppd l=19.19u w=1u b=0
Cw0 g o 2f
Cw1 tap vdd 3f
Cw2 tap vss 5f
Rfloat0 loose 0 1e15
.ends core
