* BUCS bistability aid
.subckt bucs_bsaid doutb b vh vl vss
* Plain inverter between the two bias rails: it draws no current from the
* ladder, so vh - vl holds while a carrier is detected. Its input is the
* detector's own decision, so the bias steps up exactly when dout rises,
* however short the buffer's pulses are at the threshold.
* The p-device's source sits at vh, under 0.5 V at the slow corner, where it
* is barely on, so it is 4u wide with its well at vh.
xp b doutb vh vh sg13_lv_pmos w=4u l=0.13u
xn b doutb vl vss sg13_lv_nmos w=1u l=0.13u
.ends bucs_bsaid
