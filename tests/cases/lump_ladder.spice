* lump test ladder, in the form Magic writes
.subckt ladder top tap bottom sw vss
X1 top m1 vss rppd l=19.19u w=1u b=0
X2 m1 m2 vss rppd l=19.19u w=1u b=0
X3 m2 tap vss rppd l=6.87u w=1u b=0
X4 tap m3 vss rppd l=19.19u w=1u b=0
X5 m3 bottom vss rppd l=19.19u w=1u b=0
X6 bottom m4 vss rppd l=19.19u w=0.5u b=0
X7 m4 vss vss rppd l=19.19u w=1u b=0
X8 vss vss vss rppd l=19.19u w=1u b=0
X9 tap sw m3 vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.13u
Cw0 m1 vss 2f
Cw1 m1 vss 1f
Cw2 m2 sw 4f
Cw3 m3 vss 1f
.ends ladder
