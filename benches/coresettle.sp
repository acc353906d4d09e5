BUCS core standby exit from three start states

.param code=16
.param en_rise=0.2u
.csparam exit_time={en_rise}
.include $ROOT/ip/bucs_core.spice
.include $ROOT/ip/bucs_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the core and buffer alone on vcore
vcore vdd 0 {vdd}
vdigital vddd 0 {vdd}

* trim code through 1 kohm from a rail
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
vrail0 rail0 0 {vdd*bit0}
vrail1 rail1 0 {vdd*bit1}
vrail2 rail2 0 {vdd*bit2}
vrail3 rail3 0 {vdd*bit3}
vrail4 rail4 0 {vdd*bit4}
rcode0 code0 rail0 1k
rcode1 code1 rail1 1k
rcode2 code2 rail2 1k
rcode3 code3 rail3 1k
rcode4 code4 rail4 1k

* en through a kit buffer, rising at en_rise
venin enin 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
xenbuf en enin vddd 0 sg13g2_buf_1

* rfin from a 500 ohm source with no carrier
vsource source 0 0
rsource source rfin 500

* band pin low through 1 kohm, the 433.92 MHz setting; the macro's settle
* rows cover both settings
rband band 0 1k

* core loaded by the output buffer
xcore rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd 0 bucs_core
xbuffer o ob en enb vdd 0 bucs_buffer

* integrator input and wire on ob
cob ob 0 6f
xobload obn ob vddd 0 sg13g2_inv_1

* doutb from a kit buffer, as the integrator drives it
* In the detected start the buffer's input is held low through standby and
* charges from the en edge with the integrator's release time constant
* (about 300 kohm and 1 pF), so doutb stays low about 0.2 us into the exit.
.param held=0
vrelease release 0 pwl(0 {vdd*(1-held)} {en_rise} {vdd*(1-held)} {en_rise+1n} {vdd})
rrelease release hold 300k
chold hold 0 1p
xdoutbbuf doutb hold vddd 0 sg13g2_buf_1

* start state, changed between the runs
.param vh_start=0 vl_start=0 vm_start=0 g_start=0 b_start=0
.ic v(vh)={vh_start} v(vl)={vl_start} v(vm)={vm_start} v(g)={g_start} v(b)={b_start}
.ic v(hold)={vdd*(1-held)}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
save vdd vh vl vm g
set worst = 0
set run = 0

* Each run is 11 us long, so a node that took the whole 10 us of the limit
* still reads its final value at the end of the run.
foreach start low high detected
  if $run eq 1
    alterparam vh_start=$supply
    alterparam vl_start=$supply
    alterparam vm_start=$supply
    alterparam g_start=$supply
    alterparam b_start=$supply
    reset
  end

  * The detected state is the worst start in principle, because the loop
  * holds it: g and b at the high bias point and doutb still low after the
  * en edge, so g must cross back through the trip once the integrator lets go.
  if $run eq 2
    alterparam vh_start=$vh_rest
    alterparam vl_start=$vl_rest
    alterparam vm_start=$vm_rest
    alterparam g_start=$vh_rest
    alterparam b_start=$vh_rest
    alterparam held=1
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
      let level = v($node)[length(time)-1]
      set {$node}_rest = "$&level"
    end
  end

  * last sample outside 1 mV of the final value, from the en edge
  set took = 0
  foreach node vh vl g
    let final = v($node)[length(time)-1]
    let outside = time*(abs(v($node)-final) gt 1m)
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
