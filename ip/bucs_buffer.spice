* BUCS output buffer
.subckt bucs_buffer o ob en enb vdd vss
* header cut, because o sits high in standby
xh1 p1 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
* trips about 50 mV above the main amplifier's trip, so o need not slew far below it
xp1 ob o p1 vdd sg13_lv_pmos w=2u l=0.13u
xn1 ob o vss vss sg13_lv_nmos w=1u l=0.13u
.ends bucs_buffer
