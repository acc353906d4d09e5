* BUCS integrator and slicers
.subckt bucs_integ ob dout doutb cd b vh vl en enb vdd vss

* integrator
* about 1 pF with about 300 kohm gives a release time constant near 0.3 us
xcx x vss cap_cmim w=26u l=26u
* high against the discharge stack, so x settles below 0.06 V at duty 0.1
xrx vdd x vss rppd w=0.5u l=48u b=11
* 1 um is enough to pull x past the trip in under 50 ns and keeps the load on ob small
xdis x ob nd vss sg13_lv_nmos w=1u l=0.13u
* footer cut at twice the width of xdis, so the stack stays fast
xfdis nd en vss vss sg13_lv_nmos w=2u l=0.13u

* slicer D, a Schmitt trigger
* A plain inverter left dout at mid-rail for a carrier at the threshold,
* where doutb turns neither BS-aid device on and the step never arrives.
* header cut because x sits high in standby, made twice xpd to hold the pull-up
xhd pd enb vdd vdd sg13_lv_pmos w=4u l=0.13u
* detect trip of the former 2u over 0.3u inverter: 0.69, 0.58 and 0.79 V at
* tt, slow and fast
xpd dout x pd vdd sg13_lv_pmos w=2u l=0.13u
xnd1 dout x nm vss sg13_lv_nmos w=0.6u l=0.13u
xnd2 nm x vss vss sg13_lv_nmos w=0.6u l=0.13u
* Feedback into the n-stack only: the release trip rises to 0.80, 0.75 and
* 0.87 V, and the detect trip stays put. A p-side device would lower the
* detect trip at the slow corner and raise its threshold there.
xnf nm dout vdd vss sg13_lv_nmos w=0.5u l=0.13u

* BS-aid drive
* footer cut because dout sits low in standby, which keeps b parked at vl
xpb doutb dout vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb doutb dout nb vss sg13_lv_nmos w=0.5u l=0.13u
xfb nb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* BS-aid kick cancellation
* The BS-aid's gate charge pulled b 30 to 50 mV and vh 3 mV against the new
* rail whenever doutb switched. Half-size copies of its devices, source and
* drain shorted, switched the other way take the charge back.
* same size as the doutb driver, so both edges arrive together
xpa douta doutb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna douta doutb vss vss sg13_lv_nmos w=0.5u l=0.13u
* half of the 4u p-device, on b and on vh, well at vh
xkpb b douta b vh sg13_lv_pmos w=2u l=0.13u
xkph vh douta vh vh sg13_lv_pmos w=2u l=0.13u
* half of the 1u n-device, on b and on vl
xknb b douta b vss sg13_lv_nmos w=0.5u l=0.13u
xknl vl douta vl vss sg13_lv_nmos w=0.5u l=0.13u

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
