BUCS standby exit from three start states

.param code=16
.param en_rise=0.2u
.csparam exit_time={en_rise}
.include stimulus.spice

* start state, changed between the runs
.param vh_start=0 vl_start=0 vm_start=0 g_start=0 b_start=0 held_start=0
.ic v(xdut.vh)={vh_start} v(xdut.vl)={vl_start} v(xdut.vm)={vm_start} v(xdut.g)={g_start} v(xdut.b)={b_start}
* the detected state also holds dout and the cd filter high (x and doutb start low)
.ic v(dout)={held_start} v(xdut.xinteg.z)={held_start} v(cd)={held_start}

.control
set num_threads=1
set worst = 0
set run = 0

* Each run is 11 us long, so a node that took the whole 10 us of the limit
* still reads its final value at the end of the run. With no carrier the step
* may grow to 1 ns, which read the same settling times to 1 ns as 100 ps did.
foreach start low high bias
  if $run eq 1
    alterparam vh_start=$supply
    alterparam vl_start=$supply
    alterparam vm_start=$supply
    alterparam g_start=$supply
    alterparam b_start=$supply
    reset
  end
  if $run eq 2
    alterparam vh_start=$vh_rest
    alterparam vl_start=$vl_rest
    alterparam vm_start=$vm_rest
    alterparam g_start=$vh_rest
    alterparam b_start=$vh_rest
    alterparam held_start=$supply
    reset
  end
  * Only the start from low skips the operating point. The others solve it
  * with the start nodes held, because under uic the inner plate node of
  * each cap_cmim (behind its 55 mohm) starts at 0 V and drags vh, vl and g
  * towards it in the first step.
  if $run eq 0
    tran 100p 11u 0 1n uic
  else
    tran 100p 11u 0 1n
  end

  * keep the supply and the rest point for the later starts
  if $run eq 0
    let level = v(vdd)[0]
    set supply = "$&level"
    foreach node vh vl vm
      let level = v(xdut.$node)[length(time)-1]
      set {$node}_rest = "$&level"
    end
  end

  * last sample outside 1 mV of the final value, from the en edge
  set took = 0
  foreach node vh vl g
    let final = v(xdut.$node)[length(time)-1]
    let outside = time*(abs(v(xdut.$node)-final) gt 1m)
    let after = (vecmax(outside)-exit_time)*1e6
    if after > $took
      set took = "$&after"
    end
  end
  echo "settle_{$start}_us = $took"
  if $took > $worst
    set worst = $took
  end
  let next = $run+1
  set run = "$&next"
end
echo "settle_us = $worst"
rusage totalcputime
.endc
.end
