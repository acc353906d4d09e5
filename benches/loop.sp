BUCS replica loop stability

* The replica's gate and drain are joined through a zero-volt source, so the
* operating point is the closed loop's. Middlebrook's double injection at
* that break gives the loop gain with both sides loaded: a voltage run (Tv)
* and a current run (Ti), combined as T = (Tv*Ti - 1)/(2 + Tv + Ti).
* tests/test_decks.tcl runs this deck on a transconductor of 1 mS into
* 100 kohm and 1 pF with 0.5 pF on the gate side, a single pole that must give
* 90.57 deg at 106.1 MHz (a break that ignored the gate side would read
* 159 MHz), and on two stages with a DC gain of 100 and poles at 1.59 MHz and
* 31.8 MHz, which must give 26.5 deg at 67.7 MHz.

* The replica and the ladder are subcircuits of the generator, which the deck
* breaks apart, so it takes them from the generator's own file.
.include $ROOT/ip/bucs_vgen.spice

* supply, enabled, mid code through 1 kohm
vdd vdd 0 {vdd}
vss vss 0 0
venb enb 0 0
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k
rcode4 code4 vdd 1k
* band from the configuration's setting file (0: 433.92 MHz, 1: 915 MHz)
vband bandin 0 {band*vdd}
rband band bandin 1k

* loop broken between drain (out) and gate (in)
xreplica in out enb vdd vss bucs_replica
xladder vh vl out code0 code1 code2 code3 code4 band enb vdd vss bucs_ladder
vinject in out dc 0 ac 1
iinject 0 in dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 40 10k 100g
let tv = -v(out)/v(in)

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10k 100g
let ti = i(vinject)/(1 - i(vinject))

* combine and read the crossing
let loopgain = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
let magnitude = abs(loopgain)
let phase = cph(loopgain)*180/pi

* A failed meas keeps the value that its name held, so start from an
* impossible one and print the figures as failed when it stays.
let unity = -1
meas ac unity when magnitude=1 fall=1
if unity > 0
  meas ac phase_at_unity find phase at=unity
  let pm = 180 + phase_at_unity
  let ugf = unity/1e6
  echo "unity_gain_mhz = $&ugf"
  echo "phase_margin_deg = $&pm"
else
  echo "unity_gain_mhz = failed"
  echo "phase_margin_deg = failed"
end
rusage totalcputime
.endc
.end
