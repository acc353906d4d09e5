* Stand-in for the output buffer
.subckt bucs_buffer o ob en enb vdd vss
eob ob vss vdd o 1
.ends bucs_buffer
