* BUCS Vh/Vl generator

* Replica inverter, gate and drain left open for the loop bench
.subckt bucs_replica in out enb vdd vss
* standby cut, a quarter of the main amplifier's always-on header (ng=4 w=32u)
xheader top enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* quarter of the main amplifier's PMOS (ng=8 w=32u), same 4u finger and L
xpmos out in top vdd sg13_lv_pmos w=8u l=0.35u ng=2
* quarter of the main amplifier's NMOS (ng=4 w=8u), same 2u finger and L
xnmos out in bottom vss sg13_lv_nmos w=2u l=0.35u ng=1
* always on, a quarter of the main amplifier's standby footer (ng=4 w=16u)
xfooter bottom vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends bucs_replica

* Ladder unit resistor
* One strip of the drawn row: 19.19 um of 1 um wide rppd is 5 kohm at tt
* (256.9 ohm/um plus 70 ohm of heads). Every ladder resistor is a series of
* these, so the layout's units match and LVS merges them as drawn.
.subckt bucs_ru a b vss
xr a b vss rppd w=1u l=19.19u
.ends bucs_ru

* Series groups of units
.subckt bucs_ru2 a b vss
x1 a m vss bucs_ru
x2 m b vss bucs_ru
.ends bucs_ru2

.subckt bucs_ru4 a b vss
x1 a m vss bucs_ru2
x2 m b vss bucs_ru2
.ends bucs_ru4

.subckt bucs_ru8 a b vss
x1 a m vss bucs_ru4
x2 m b vss bucs_ru4
.ends bucs_ru8

.subckt bucs_ru16 a b vss
x1 a m vss bucs_ru8
x2 m b vss bucs_ru8
.ends bucs_ru16

* Resistor ladder with code switches and decoupling
* Unit Ru is 5 kohm of 1 um wide rppd (256.9 ohm/um plus 70 ohm of heads at
* tt). The code string carries I1 = 0.116 uA at tt, so a code step is
* I1*Ru = 0.58 mV at g, about 1.05 mV at the pin. vl, the rest bias, lies
* about 14 mV below the replica's trip at the mid code, and vh, the detected
* bias, sits B = 6 Ru = 3.5 mV above it, so both lie below the main
* amplifier's trip and the rest state is the only one without a carrier.
* The reference halves take the other 2.9 uA. The rest distance vm - vl
* follows the current out of the bottom of the string, so it moves with the
* supply like the resistors and does not move with temperature, except
* where the bottom current's copy runs out of overdrive.
.subckt bucs_ladder vh vl vm code0 code1 code2 code3 code4 band enb vdd vss

* supply cut
* 2u keeps its on-resistance (about 0.9 kohm) under 0.5% of R_top
xcut top enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 196.8 kohm, with the cut it sets 3 uA: 39 units and a 1.8 kohm head piece
xrtopx top rt0 vss rppd w=1u l=6.87u
xrtop16a rt0 rt1 vss bucs_ru16
xrtop16b rt1 rt2 vss bucs_ru16
xrtop4 rt2 rt3 vss bucs_ru4
xrtop2 rt3 rt4 vss bucs_ru2
xrtop1 rt4 t vss bucs_ru

* Bottom current limiter
* 154 kohm (30 units and a 4.2 kohm tail piece) into a copy of the replica's
* n-device, gate at vm, with a 134 kohm rhigh shunt beside it. At tt the
* copy takes two thirds of the 2.75 uA and the rppd sets the current. At the
* ss process, low supply and cold the copy runs out of overdrive, the current
* moves into the shunt, which is higher there, and the rest distance falls
* where the main amplifier needs more overdrive at 433.92 MHz. Elsewhere the
* shunt's temperature coefficient is bypassed by the copy.
xrbot16 b rb0 vss bucs_ru16
xrbot8 rb0 rb1 vss bucs_ru8
xrbot4 rb1 rb2 vss bucs_ru4
xrbot2 rb2 rb3 vss bucs_ru2
xrbotx rb3 cb vss rppd w=1u l=16.115u
xcopy cb vm vss vss sg13_lv_nmos w=0.3u l=2u
xrshunt1 cb sh1 vss rhigh w=1u l=30u
xrshunt2 sh1 sh2 vss rhigh w=1u l=30u
xrshunt3 sh2 vss vss rhigh w=1u l=30u

* Reference string, midpoint held by the replica
* All rppd, so the rest distance has no temperature term of its own. The
* upper half is 5.3 kohm longer than the lower, which centres the 25 mV
* threshold near the mid code of the extracted core.
xrefup t tm vss rppd w=1u l=30.58u
xrefuph tm vm vss rppd w=1u l=22.48u
xrefdownh vm bm vss rppd w=1u l=22.48u
xrefdown bm b vss rppd w=1u l=10.02u
* Band offset
* At 915 MHz the main amplifier needs about 10 mV more of the carrier at the
* pin to slew o, so the trim would take the rest distance ten codes lower
* and land near code 6. With band high, xsband puts xrband (6.75 kohm)
* beside the lower inner half, which lifts the code string 5.7 mV at g at
* the mid code (schematic, tt), ten code steps, and brings the 915 MHz trim
* back near the mid code. The code step falls from 0.58 to 0.52 mV at g.
* The switch is the segment switches' size, so its on-resistance is under
* 7% of xrband at every corner. With band low it is off and the string is
* as before (same operating points at every code, schematic, tt).
xrband vm rx vss rppd w=1u l=26u
xsband rx bgate bm vss sg13_lv_nmos w=60u l=0.13u ng=2

* upper code segments, 16 Ru down to 1 Ru
xru4 t u3 vss bucs_ru16
xru3 u3 u2 vss bucs_ru8
xru2 u2 u1 vss bucs_ru4
xru1 u1 u0 vss bucs_ru2
xru0 u0 u0x vss bucs_ru

* spread resistor Rs, 76 units, with vh tapped 6 units above vl
xrsupper16a u0x rs0 vss bucs_ru16
xrsupper16b rs0 rs1 vss bucs_ru16
xrsupper16c rs1 rs2 vss bucs_ru16
xrsupper16d rs2 rs3 vss bucs_ru16
xrsupper4 rs3 rs4 vss bucs_ru4
xrsupper2 rs4 vh vss bucs_ru2
xrslower4 vh rs5 vss bucs_ru4
xrslower2 rs5 vl vss bucs_ru2

* lower code segments, 1 Ru up to 16 Ru
xrl0 vl l1 vss bucs_ru
xrl1 l1 l2 vss bucs_ru2
xrl2 l2 l3 vss bucs_ru4
xrl3 l3 l4 vss bucs_ru8
xrl4 l4 b vss bucs_ru16

* Segment switches, all one size so their on-resistance cancels between the
* upper and lower strings. They sit near mid-rail with the gate at vdd and
* the body at vss, so they are only weakly on at the slow corner. 60u keeps
* the on-resistance near 80 ohm at tt and 440 ohm at the slow corner, small
* against the 5 kohm unit.
xsu4 t ugate4 u3 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsu3 u3 ugate3 u2 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsu2 u2 ugate2 u1 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsu1 u1 ugate1 u0 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsu0 u0 ugate0 u0x vss sg13_lv_nmos w=60u l=0.13u ng=2
xsl0 vl lgate0 l1 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsl1 l1 lgate1 l2 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsl2 l2 lgate2 l3 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsl3 l3 lgate3 l4 vss sg13_lv_nmos w=60u l=0.13u ng=2
xsl4 l4 lgate4 b vss sg13_lv_nmos w=60u l=0.13u ng=2

* Switch drivers
* They run from the cut's drain, so every switch gate falls with it in
* standby. A switch gate held at vdd over a grounded channel would tunnel
* about 2.3 nA through its 7.8 um2 of oxide at tt.
* The devices are small because the gates are static.
xdrvup0 ugate0 code0 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvun0 ugate0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvlp0 lgate0 ugate0 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvln0 lgate0 ugate0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvup1 ugate1 code1 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvun1 ugate1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvlp1 lgate1 ugate1 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvln1 lgate1 ugate1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvup2 ugate2 code2 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvun2 ugate2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvlp2 lgate2 ugate2 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvln2 lgate2 ugate2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvup3 ugate3 code3 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvun3 ugate3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvlp3 lgate3 ugate3 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvln3 lgate3 ugate3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvup4 ugate4 code4 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvun4 ugate4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvlp4 lgate4 ugate4 top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvln4 lgate4 ugate4 vss vss sg13_lv_nmos w=0.3u l=0.13u
* band switch driver, from the cut like the code drivers
xdrvbp bandb band top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvbn bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvgp bgate bandb top vdd sg13_lv_pmos w=0.5u l=0.13u
xdrvgn bgate bandb vss vss sg13_lv_nmos w=0.3u l=0.13u

* Rail decoupling
* 1.5 pF each against the BS-aid's switching current
xcvh vh vss cap_cmim w=31.5u l=31.5u
xcvl vl vss cap_cmim w=31.5u l=31.5u
.ends bucs_ladder

* Generator
.subckt bucs_vgen vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss

* standby inverter
* 2u/1u gives a 0.2 ns fall into 50 fF of header gates in the other blocks
xenbp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenbn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* replica with gate and drain tied
xreplica vm vm enb vdd vss bucs_replica

xladder vh vl vm code0 code1 code2 code3 code4 band enb vdd vss bucs_ladder
.ends bucs_vgen
