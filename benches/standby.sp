BUCS standby power

.param code=16
.param en_rise=1
.include stimulus.spice

.control
set num_threads=1
tran 100p 2u 0 1n

* average over the second microsecond
let power_nw = -i(vmacro)*v(vdd)*1e9
meas tran standby_nw avg power_nw from=1u to=2u
meas tran dout_v avg v(dout) from=1u to=2u
meas tran cd_v avg v(cd) from=1u to=2u
rusage totalcputime
.endc
.end
