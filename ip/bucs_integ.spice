* BUCS integrator and slicers
.subckt bucs_integ ob dout doutb cd en enb vdd vss

* integrator
* about 1 pF with about 300 kohm gives a release time constant near 0.3 us
xcx x vss cap_cmim w=26u l=26u
* high against the discharge stack, so x settles below 0.06 V at duty 0.1
xrx vdd x vss rppd w=0.5u l=48u b=11
* 1 um is enough to pull x past the trip in under 50 ns and keeps the load on ob small
xdis x ob nd vss sg13_lv_nmos w=1u l=0.13u
* footer cut at twice the width of xdis, so the stack stays fast
xfdis nd en vss vss sg13_lv_nmos w=2u l=0.13u

* slicer D
* header cut because x sits high in standby, made twice xpd to hold the pull-up
xhd pd enb vdd vdd sg13_lv_pmos w=4u l=0.13u
* strong pull-up over a narrow n-device puts the trip near mid-rail
xpd dout x pd vdd sg13_lv_pmos w=2u l=0.13u
xnd dout x vss vss sg13_lv_nmos w=0.3u l=0.13u

* BS-aid drive
* footer cut because dout sits low in standby, which keeps b parked at vl
xpb doutb dout vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb doutb dout nb vss sg13_lv_nmos w=0.5u l=0.13u
xfb nb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* cd filter
* about 180 kohm with about 1 pF, so cd rises in about 0.2 us and falls well within 1 us
xrz dout z vss rppd w=0.5u l=43u b=7
xcz z vss cap_cmim w=26u l=26u

* slicer C
* near-minimum sizes, ratioed for a trip near mid-rail
xpc zb z vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc zb z nc vss sg13_lv_nmos w=0.5u l=0.13u
* footer cut because z sits low in standby
xfc nc en vss vss sg13_lv_nmos w=1u l=0.13u

* cd driver
* header cut because zb sits high in standby
xho po enb vdd vdd sg13_lv_pmos w=2u l=0.13u
* one flip-flop D pin is the only load
xpo cd zb po vdd sg13_lv_pmos w=1u l=0.13u
xno cd zb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bucs_integ
