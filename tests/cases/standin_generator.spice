* Stand-ins for the held generator's devices: a replica whose trip vm is
* 0.55 V, the kit's transistors as 1 Mohm from drain to source, and the MIM
* capacitor as 1 pF
.subckt bucs_replica in out enb vdd vss
vtrip out vss 0.55
.ends bucs_replica

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends sg13_lv_nmos

.subckt cap_cmim a b w=1u l=1u
c1 a b 1p
.ends cap_cmim
