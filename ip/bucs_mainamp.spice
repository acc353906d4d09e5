* BUCS main amplifier
.subckt bucs_mainamp g o en vdd vss
* always-on header, the twin of the replica's standby cut
xhead ph vss vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* wide for matching; L 0.35u rather than 0.5u lowers the overdrive that a
* 433.92 MHz carrier needs to slew o by 3 to 4 mV at the pin; Wp/Wn puts the
* trip at 0.57 V
xp o g ph vdd sg13_lv_pmos w=32u l=0.35u ng=8
xn o g nf vss sg13_lv_nmos w=8u l=0.35u ng=4
* standby cut on the off side (g is parked low), about 30 ohm on
xfoot nf en vss vss sg13_lv_nmos w=16u l=0.13u ng=4
.ends bucs_mainamp
