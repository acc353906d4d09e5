BUCS active power with no carrier

.param code=16
.param en_rise=0.2u
.include stimulus.spice

.control
set num_threads=1
tran 100p 4u 0 1n

* average once the bias has settled
let power_uw = -i(vmacro)*v(vdd)*1e6
meas tran active_uw avg power_uw from=3u to=4u
rusage totalcputime
.endc
.end
