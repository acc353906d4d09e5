Design failures
===============

Each entry is a failure met while building the channel, with its cause and the
fix that is now in the design or the benches. Every figure here comes from the
schematic (transistors with the estimated wire loads), in the run named beside
it.

Threshold far above Va0
-----------------------

With Va0 of 20 mV at ``g``, the trim bench (tt, five mismatch samples) read
the mid-code threshold at 33.7 to 37.2 mV at ``rfin`` instead of about 25 mV.
Two causes add up. Only 0.83 of the pin amplitude reaches ``g`` through the
2 pF Cfb, and at 433.92 MHz the main amplifier needs ``g`` some 7 to 10 mV
past its trip before ``o`` slews from its rest level down to the first buffer
stage's trip. A generator with Va0 of 10 mV and a 1.5 mV step then gave a
mid-code threshold of 18.6 mV and 2.8 mV per code at the pin (trim bench, tt,
nominal), over the 2 mV step of the specification. Va0 is now 14 mV and the
step 1.0 mV at ``g`` (1.02 to 1.08 mV in the trim runs), which gives 26.5 mV
at the mid code. The step at the pin has not been measured code by code yet;
with the ratio of 1.8 seen above it is about 1.9 mV.

Trim prediction reads low
-------------------------

Predicting the code from the mid-code threshold and t(code) over the gate gain
put the trimmed threshold at 21.0 to 22.8 mV instead of just above 25 mV (trim
bench, tt, samples 1, 3, 4 and 5, with the 20 mV Va0 generator). The threshold
moves about 1.4 times faster than t(code) over the gate gain, because a lower
``vl`` also lowers the rest level of ``o`` and with it the slewing part of the
threshold. The benches now walk the code from the mid code with trials of the
25 mV reference tone until the smallest code that does not detect it is
found, which is the search's own result. The prediction is gone, since its
bisection cost more trials than the walk saved.

Printed lines split by ngspice notes
------------------------------------

One mismatch sample of the first trim run failed with "no operating point for
code 17": ngspice's gmin-stepping notes on stderr landed inside a printed line
on stdout. The benches now keep the two streams in separate files.

Loop deck found no replica
--------------------------

The loop bench, run as a plain deck, could not instantiate ``bucs_replica``
and ``bucs_ladder``, because the sign-off tool supplies only the listed cells
that a deck names, and these two are subcircuits of ``bucs_vgen``. The deck
now includes ``ip/bucs_vgen.spice`` itself, from which the sign-off tool keeps
the two subcircuits and drops the generator.

Switch gates leak in standby
----------------------------

With the five code complements on ``vdd``, the ten 60 um ladder switches kept
their gates high in standby and drew 12.2 nA through the gate oxide (generator
alone, tt, code 16). The complements are now two inverters per bit on the
ladder's own cut supply, so every switch gate falls in standby (0.51 nA).

Threshold drift at the slow corner
----------------------------------

The trimmed threshold rises by about 5 mV from the trim condition (27 C,
1.2 V) to the slow corner (1.08 V, -20 C) at the ss process, and one of the
five mismatch samples of the trim bench read 31.31 mV there (signoff run of
the trim bench, slow corner, sample 2). Nearly all of the rise comes from the
supply: at the ss process and code 13, 1.08 V at 27 C alone raised the
threshold by 3.75 mV, and -20 C at 1.2 V by 0.4 mV (trim bench at those
conditions, nominal devices). A DC run of the main amplifier and the
generator at the ss process showed that the static distance from ``vl`` to the
point where the first buffer stage switches falls from 10.8 mV at 1.2 V to
9.4 mV at 1.08 V, because Va0 follows the supply. The rise is therefore in the
dynamic part of the threshold: with the n- and p-devices both near their
threshold at 1.08 V, the main amplifier needs more overdrive at ``g`` before
``o`` slews to the buffer's trip within a carrier cycle.

The same trials showed a second fault. Near threshold ``ob`` reaches only
0.64 to 0.71 V and ``y`` never falls below 0.73 V, so the BS-aid's p-device,
whose source sits at ``vh``, never conducts, and ``g`` stays at ``vl``. A
sharper buffer made ``y`` swing to ground at threshold but left the drift as
it was (attempt 3). Neither fault is fixed yet. The row stands in
``signoff/pending`` and the attempts are kept in
``doc/attempts/thr_trimmed.rst``.

Slow-corner rise in the detector, not the main amplifier
--------------------------------------------------------

The trimmed threshold rose by about 5 mV from 27 C and 1.2 V to the slow
corner, and buffer changes did not move it. A slow amplitude ramp with ``o``,
``ob`` and ``x`` recorded (ss, code 13, first build) showed that the main
amplifier's swing per mV at the pin was the same at both conditions, and
that the first buffer stage needed ``o`` about 70 mV further below its trip
at the slow corner before ``ob`` rose, for lack of p-device overdrive. A
buffer stage three times wider loaded ``o`` more than it gained. The fix is
in the generator: the ladder's bottom current now passes ``xcopy``, a copy
of the replica's n-device that cuts the current where the replica's current
falls, so the rest distance shrinks where the detector needs more overdrive
(``doc/threshold.rst``).

Current limiter at the ladder's top
-----------------------------------

A p-device copy of the replica in series with the ladder's top resistor,
tried first, raised the rest distance at the slow corner from 15.3 to
20.1 mV (operating point, ss) instead of lowering it. The top current fell
while the bottom resistor kept drawing, the replica absorbed the difference
at ``vm``, and ``vl`` fell with it. The rest distance follows the bottom
current, so the limiter sits at the bottom.

BS-aid divider loading the rails
--------------------------------

The BS-aid's 20 kohm divider from ``vh`` to ``vl`` drew more than ten times
the code string's 0.2 uA once ``y`` fell, so ``vh - vl`` collapsed from
29 mV to 20 mV during a 28 mV carrier (tt, code 16). The BS-aid is now a
plain inverter between the rails with no resistors, driven from ``doutb``,
and ``vh`` is tapped 4 mV above ``vl`` in the ladder. ``vh - vl`` now dips
only while the BS-aid steps ``b`` and is back within 7% after 1 us
(``make near-threshold``).

Threshold at the crossings
--------------------------

The rest distance that holds the locked corners rises about 17% for +10% of
supply and falls with temperature, and the two terms cancel at the locked
corners. At fast and cold (ff, 1.32 V, -20 C) and slow and hot (ss, 1.08 V,
85 C) they add, and the trimmed threshold read 31.94 and 19.19 mV
(``make crossings``). Fixed in bd85c1f: the rest distance no longer has the
rhigh temperature term, and the copy that shapes it now cuts only at ss, low
supply and cold (``doc/threshold.rst``). ``make box`` reads 22.75 to
29.25 mV over 28 points of the range.

Drawn core
----------

The first draw of the core, checked with ``signoff run`` on its DRC, LVS and
extraction, met these failures.

- **Ladder bottom on the BS-aid's net.** LVS found the schematic nets ``t``
  and ``b`` unmatched. The ladder's bottom node is called ``b`` inside
  ``bucs_ladder``, and the layout's net table had given it the same track as
  the core's ``b``, the BS-aid output that biases ``g``. The ladder's bottom
  now has a track of its own (``bot``).
- **Short pieces beside full strips.** The 6.87 um and 16.115 um pieces that
  complete R_top and R_bot had their head contacts 0.17 um from the SalBlock
  of the full strip beside them (Sal.e, Rppd.c). They now sit 0.6 um further
  out than the row's 1.3 um pitch. The same rule moved the reference strips
  to a 2.5 um pitch, where rhigh and rppd meet.
- **Generated buried layer in the BS-aid's well.** The rule deck grows
  nBuLay inside every NWell wider than 3 um. In the BS-aid's 4 um well, that
  layer and the tap's own nBuLay left a 0.74 um sliver (NBL.a). The well is
  now 2 um wide.
- **Dummy strips tied through the substrate.** The ladder's end dummies had
  both heads on substrate taps only, which LVS treats as open. Each is now on
  a metal column to ``vss``.
- **Cfb's bottom plate on ``g``.** With ``g`` on the Metal5 plate, the
  extraction gave ``g`` 44 fF to ``vss`` and 8 fF to ``o``, and the trim bench
  at tt moved from code 16 (schematic) to code 12. ``g`` is now the top
  plate, the bias resistor sits beside Cfb, the MOS rows keep their gate bars
  within 1 um of the bus, and ``g``'s track runs between the two supply
  tracks. ``g`` now has 14 fF to ``vss`` and 5.5 fF to ``o``.
- **Run time with every coupling.** The power bench took 68.7 s with
  Magic's netlist, against 6.9 s on the schematic (tt), because of its 1,700
  coupling capacitors. With every coupling moved to ground it took 9.2 s, and
  keeping the couplings of the nets that move (``rfin``, ``g``, ``b``, ``o``,
  ``doutb``, ``en``, ``enb`` and the main amplifier's inner nodes) cost only
  0.4 s more. ``scripts/lump.tcl`` makes that netlist from Magic's, and
  merges each device's fingers into one instance with ``ng`` as in the
  schematic, so that each device draws one mismatch sample.
- **Run time of the ladder strips.** The whole CI run took 177.5
  core-minutes with the drawn core, which left no room in the 180 allowed
  for the model and logic benches. A 0.3 us detect trial took 37.8 s of one
  core at tt. With the ladder's rppd strips as ideal resistors it took
  12.8 s, so the kit's r3 model of the 163 strips cost two thirds of the
  run. ``scripts/lump.tcl`` now joins each run of 1 um strips whose inner
  nodes carry only capacitance into one strip of the summed length, as LVS
  merges them, and multiplies the strip's head resistance (the kit's
  ``rzspec``) by the number of strips joined. One strip 45.25 um long with
  three strips' heads read the same resistance as the three strips to five
  digits at tt, slow and fast. The script splits each inner node's
  capacitance between the run's ends, leaves out the four end dummies, and
  sums parallel capacitors. The same trial then took 18 to 20 s. Over the 32
  codes at tt, ``vh``, ``vl`` and ``vm`` of the joined netlist were within
  0.1 uV of the full one. The kit draws rppd mismatch per unit area (60 unit
  strips read 0.41% sigma and 60 strips 16 units long 0.11%), so one long
  strip keeps the spread of its run, but the seeds now draw different
  samples.

Start states under uic
----------------------

Under ``uic`` the inner plate node of each cap_cmim, behind the model's
55 mohm, starts at 0 V. In the standby-exit decks this pulled ``vh``, ``vl``
and ``g`` from their ``.ic`` values to nearly 0 V in the first step, so the
start from the supply and the start from the detected state did not begin
where they claimed. Only the start from 0 V uses ``uic`` now. The other
starts solve the operating point with the start nodes held.

Latched at the slow corner on the extracted core
------------------------------------------------

With B = 4 mV, two of the five mismatch samples of the trim bench at the slow
corner stayed latched from the detected state with no carrier (``signoff sim
signoff/bucs.toml trim --corner slow --samples 5``, extracted core). One such
sample held ``g`` at ``vh`` (0.503 V) for the whole 2 us with ``cd`` high.
The extraction adds about 4 mV of overdrive at ``g`` at 433.92 MHz. The trim
takes that from the static rest distance, which at the slow corner then lies
within B of the main amplifier's trip, so ``vh`` sits above it. B is now
3 mV. The same five samples read the same trimmed thresholds and none is
latched. With B = 2 mV none was latched either, but the near-threshold
bench gave three ``dout`` edges at the slow corner.

Two problems stay open and are listed in ``signoff/pending``. At ss, 1.08 V,
85 C, a crossing that no locked corner visits, the nominal die is still
latched with B = 3 mV (``crossing_rest``). A carrier 1 mV above the
threshold gives three ``dout`` edges in 5 us at the slow corner with B = 3 mV
(``near_threshold_slow``). The real fix is less overdrive at 433.92 MHz, that
is, less load on ``o`` or a faster main amplifier, which leaves the trim a
larger static rest distance. Built in bd85c1f: the main amplifier and its
replica run at L 0.35 um, the ss die trims two to three codes below the tt
die instead of seven, B is 3.5 mV at ``g``, and no point of ``make box``
latches.

Operating range
---------------

These failures were met while making the trimmed threshold hold over the
whole operating range (``doc/threshold.rst``, ``doc/attempts/box_margin.rst``).

- **Copy in triode gives the rest distance a negative temperature
  coefficient.** With the reference all rppd and the main amplifier at
  L 0.35 um, ``make box`` read the cold points 3.5 to 7.5 mV above the hot
  ones at the same supply (fs at 1.32 V: 31.75 and 28.25 mV). The copy of
  the replica's n-device in series with the bottom resistor took a third of
  the bottom current's voltage, and its triode resistance rises with
  temperature. The copy is now narrow (0.3/2 um) with an rhigh shunt beside
  it, so it sets the current only where it runs out of overdrive.
- **rhigh in the bottom resistor.** Moving 60 kohm of the bottom resistor
  to rhigh, for a positive temperature coefficient, raised the fast corner
  from 27.75 to 30.75 mV and moved the cold points down by 1 mV at most,
  because rhigh's coefficient is larger at the hot end. It was dropped.
- **A coarser code step put a fast sample over the limit.** To widen the
  span (review finding OR3), the spread resistor went from 76 to 48 units,
  for 0.76 mV a step. A die then trims up to 1.4 mV above 25 mV, and in the
  signoff run of bd85c1f the third mismatch sample at the fast corner read
  31.25 mV against the 31 mV limit. The spread resistor is back at 76 units
  (0.58 mV a step), where the same seeds read 25.25 to 29.25 mV, and the
  narrower span is listed in ``signoff/pending``.
- **dout held at mid-rail near the threshold.** A trim trial 1 mV below the
  threshold (tt, mismatch sample 1, 25 mV at code 15) left ``x`` at 0.66 V
  and ``dout`` at 0.57 V for the rest of the 1.2 us trial, and on the
  hysteresis ramp at the slow corner ``dout`` hovered between 0.47 and
  0.60 V around each edge, which the edge count read as 20 toggles
  (``make hysteresis`` of 7d5fc3c). Two causes add up. Slicer D was
  a plain inverter with a gain near 10 at the slow corner, so ``dout`` moved
  with ``x``, and ``doutb`` from a mid-rail ``dout`` turned neither BS-aid
  device on. And when ``doutb`` did switch, the BS-aid's gate charge pulled
  ``b`` 30 to 50 mV away from its new rail and ``vh`` 3 mV down, which the
  ladder restored over several tenths of a microsecond, so the bias first moved
  against the step that should hold the decision, and ``x`` rose again.
  Slicer D is now a Schmitt trigger (feedback into the middle of its
  n-stack), and half-size copies of the BS-aid's devices on ``b``, ``vh``
  and ``vl``, driven by an inverter of ``doutb``, take the gate charge back.
  On short ramps through the detect and release amplitudes (nominal devices,
  extracted core, 3 mV/us) the time ``dout`` spends between 0.25 and
  0.75 vdd fell from 0.62, 0.45 and 0.38 us to 0.01, 0.12 and 0.01 us at tt,
  slow and fast. Without the mid-rail region the threshold at a given code
  is about 1 mV lower, so each die trims one or two codes higher, and the
  trimmed threshold of the nominal die moved from 25.19, 28.56 and 28.56 mV
  to 25.94, 28.94 and 28.19 mV at tt, slow and fast (``make
  near-threshold``, before and after).
- **Mismatch draws follow the device order.** With the kick cancellation
  first tried inside the core's netlist, a mismatch sample's buffer drew
  other devices, its ``ob`` pulses fell from 0.68 to 0.58 V and ``x``
  discharged far more slowly, which looked like an effect of the new
  devices. ngspice draws each device's mismatch in netlist order, so adding
  devices ahead of a block redraws that block. Circuit changes are compared
  on nominal devices, and the cancellation sits in the integrator, the last
  block of the macro.
- **Ladder rows of even length.** With 14 units taken out of the bottom
  resistor, row A held an even number of strips, and the crossing from row
  A to row B landed on a head that the last link of row A already used.
  LVS reported 20 rppd in the layout against 17 in the schematic and a net
  with three resistor ends. The script now derives the row length from the
  chain and stops unless row A holds an odd number of strips.
- **Two box runs in one folder.** A second ``make box`` started within a
  second of another cleared ``build/box`` under it, and eight of the first
  run's corners ended without a log. Run one box at a time.

Verilog-A model
---------------

- **Stages without delay.** The first model had no delay in its stages and
  made up for it with an overdrive fitted where ``ob`` first reached half
  the supply in a ramp. Past that point its ``ob`` went to full swing at
  once, while the transistors needed about 1.35 mV more at the pin, so the
  model read low. The bench now takes the gate-drain capacitance, the
  transconductance, its delay and the output capacitance of the main
  amplifier from AC runs at 433.92 MHz, and the overdrive is gone.
- **Miller capacitance from one AC run.** With ``o`` held, the quadrature
  current implied more capacitance than the whole ``o`` node showed in the
  free-running response, which asked for a negative output capacitance. The
  excess was a transconductance delay of about 22 ps. The bench now drives
  ``o`` with ``g`` held to read the true gate-drain capacitance (22.7 fF at
  tt) and puts the rest into the delay.
- **Symmetric tanh transfer.** A tanh put ``o``'s high level 0.1 V too high,
  because the devices leave saturation well before the rails, and the model
  read high. The transfer now has straight tails beyond a quarter of the
  swing from each rail, fitted from the static sweep.
- **Linear buffer drive at the slow corner.** Near the threshold at the slow
  corner the buffer's current grows about 25% faster than linear at 120 mV
  of drive. The drive is now a sinh with a knee from a DC sweep. A hard clamp
  on the sinh made the operating point's matrix singular, so it continues
  in a straight line beyond eight knees.
- **Planted fault followed by the model.** The first model fault shortened
  the integrator's release resistor. Once the bench extracted the release
  time from the block, the model followed it and the fault was no longer
  caught. The fault now moves the BS-aid's drive inverter to ``x``, which no
  block run of the bench measures, and model_agreement reads 8.0, 5.2 and
  6.1 mV at tt, slow and fast under it.
- **Records below the bracket.** At the fast corner code 6 did not detect
  0.5 mV but detected at the bottom of its 8 mV bracket, and the bisection
  refused to move below 0 mV. The records now bisect down to the 0.5 mV miss
  in that case.

915 MHz band
------------

- **Trim far below the mid code.** Without a band setting the 915 MHz
  reference tone trimmed a tt die to code 6 and a slow die to code 2
  (trim bench, nominal devices, extracted core), because the main
  amplifier needs about 10 mV more at the pin to slew ``o`` within the
  shorter half cycle and the trim hands that back to the rest distance.
  The band pin now switches 6.75 kohm of rppd beside the ladder's lower
  inner reference half, which moves the code string about ten steps, and
  the 915 MHz trim lands at code 16 at tt (``doc/band915.rst``).
- **Slow corner at 915 MHz.** A die trimmed at 27 C and 1.2 V at ss reads
  36.75 mV at ss, 1.08 V, -20 C and stays latched in the detected state,
  so thr_trimmed, rest_unique, detect, release, recover and receive fail
  at the slow corner of ``signoff/bucs915.toml``. The supply and
  temperature term of the slew's overdrive grows with the carrier, and no
  width, length or load of the main amplifier that was tried brings it
  within the 6 mV above the trimmed 25 mV. It is open and listed in
  ``signoff/pending``, with four attempts in
  ``doc/attempts/thr_trimmed_915_slow.rst``.
- **Low supply and cold at every process at 915 MHz.** ``make box
  BAND=915`` reads 31.75 to 32.75 mV at tt, sf and fs at 1.08 V and -20 C,
  and the ss dies latch at 1.08 V at both temperatures; seven of 28 points
  miss (``doc/records.rst``). The tt die's threshold rises 7.0 mV from the
  trim condition to 1.08 V and -20 C in this band, against less than
  0.1 mV at 433.92 MHz. The band pin moves only the ladder, so it cannot
  take this out; it is open with the slow corner (``bucs915_records`` in
  ``signoff/pending``).
- **Loop bench without the band pin.** The first clean-clone CI run after
  the band pin stopped at replica_stability: ``benches/loop.sp`` breaks
  the generator apart and instantiates the ladder itself, with the port
  list of before, and ngspice reported too few parameters for
  ``bucs_ladder``. The unit tests passed because their stand-in ladder had
  the old ports too. The bench now drives the band pin from the
  configuration's setting (``{band}``), and the stand-in has the new port.
  The loop reads 110.6 deg with band low and 109.9 deg with band high at
  tt (``signoff sim signoff/bucs.toml loop --corner tt``, with
  ``-D setting=signoff/band915.spice`` for the second).
- **Co-simulation hung in a folder with capitals.** ngspice lowercases the
  strings of a model card even when they are quoted, so the d_cosim card
  named ``/tmp/ciA/...`` as ``/tmp/cia/...``; vvp could not open the
  search, the first cases ran to their stop time with the bridges at 0,
  and the third hung with no CPU time. The card now names the search by
  its file name in the run folder, where ngspice runs, and the shared
  output check fails any run in which vvp reports that it could not open
  its input. The cosim bench then ran as before in a folder with capitals
  (``signoff sim signoff/bucs.toml cosim --out /tmp/CosimTest2/Run``).
- **Co-simulation expectation read a marginal code late.** The 915 MHz
  case of the trim search returned code 17 where the expectation said 16.
  The expectation came from a bisected threshold of each code, found with
  0.125 mV resolution in trials at a 50 ps step from rest, and the model's
  threshold at code 16 lay 0.063 mV above 25 mV. The expected code now
  comes from runs of the model with the code held, each started from
  standby with the 25 mV tone as the search applies it: en rises at a
  clock edge, the tone comes on after the settle count at the carrier
  phase of the search's own turn for that code, and cd is read at the
  clock edge whose sample the search decides on. These runs step at 10 ps
  under the tone: the 915 MHz case's dout rose 415, 240, 208 and 198 ns
  after the tone at steps of 50, 20, 10 and 5 ps, later at 50 ps than at
  the finer steps. With held-code runs all seven cases return their
  expected codes (``signoff sim signoff/bucs.toml cosim --corner tt``).
- **A test's variable ended the test runner's child with status 1.** The
  runner ran each test file in a child whose exit status lived in a global
  variable, and tcltest runs test bodies at the global level, so a new
  test that kept a ``catch`` result in ``status`` turned a file whose 118
  tests passed into "could not load". The child's status now lives in a
  namespace of its own, and the test names its variables after what they
  hold.
- **The early-stop record stopped at the 915 MHz slow corner.** ``make
  early-stops`` took ``signoff sim``'s exit status as the run's, and
  ``signoff sim`` exits non-zero when a row misses, as thr_trimmed does at
  the 915 MHz slow corner, so make stopped before writing the record. The
  target now goes on past that status, and the record fails instead for any
  run whose log holds no threshold, which is what a search that did not
  finish leaves.
- **Quiet, timing and OOK runs lost the carrier in long steps.** The
  quiet bench let gear's truncation error set the step up to 200 ps, and
  the timing and OOK benches up to 500 ps. Under a carrier gear makes each
  capacitor's current (1 + theta^2/3) times too large, with a loss besides,
  for a step of theta radians of the carrier; its truncation error
  measures the slow nodes, which the carrier hardly moves, so the steps
  grew to 200 ps under the quiet bench's 12.5 mV carrier at 915 MHz, 5.5
  points a period. There, at tt, o's swing over the fifth microsecond read
  152.7 mV against 217.6 mV with gear's 50 ps steps; the timing bench
  stepped 95 ps through the burst and 182 ps through the weak carrier, and
  read detect 5 ns late (0.161 against 0.156 us). No toggle, bit or edge
  changed its row's verdict. The quiet, timing and OOK benches now take
  trapezoidal steps of at most a twelfth of the carrier period, whose
  error on a capacitor's current is (1 + theta^2/12), 2.3%: at tt, o's
  swing read within 1.1% and the timing bench's edges within 1 ns of
  gear's 50 ps steps in both bands, where gear's long steps had read o's
  swing under the weak carrier 17% low at 433.92 MHz and 28% low at
  915 MHz. Trapezoidal steps up to 500 ps had
  kept the output flip-flop from falling at a clock edge in the OOK bench
  (bits 1 1 1 at 433.92 MHz, fast); at a twelfth of the period it samples
  as gear did.
- **The model bench at the 915 MHz slow corner ran within 24 s of its
  10-minute time-out.** It ran 573 s in the two-core clean-clone CI run of
  b1848c6 and again in an eight-core ``signoff run signoff/bucs915.toml``
  of the same commit. The model's mid-code threshold there is 45.6 mV, above
  the 15 to 45 mV bracket of its bisection, which moved up once and took
  15 trials; the transistors' threshold lay more than 1.5 mV above the
  model's, so the 3 mV bracket around it took four trials that all missed
  before a 30 mV bracket took four more, read only to 0.94 mV (47.93 mV,
  an error of 2.34 mV against the row's 3 mV). The model's bracket is now
  15 to 75 mV in eight halvings, the same 0.23 mV grid, which holds every
  corner's threshold in both bands, and the transistors' bracket is 6 mV
  centred on the model's threshold in four halvings, which reads it within
  0.19 mV and holds every corner's threshold too
  (``model::transistor_threshold``). A first
  version that tried the 3 mV bracket's top end first and bisected 6 mV
  beyond an end it missed took the 915 MHz slow run to 465 s, but ran the
  433.92 MHz tt and fast runs, whose thresholds lie below the model's, in
  10 trials where they had taken 8: 378 and 415 s in a six-core clean-clone
  run, against 182 and 202 s in the two-core run of b1848c6. Five halvings
  of the 6 mV bracket took them to 312 and 360 s with three other runs
  beside them, and the 915 MHz slow run did not finish within its 10
  minutes on the then busier machine; each halving near the threshold
  costs a trial that runs its whole length. In the six-core clean-clone run of 0d37589 the 915 MHz
  slow run took 524 s and read 47.65 mV, an error of 2.06 mV, and the
  433.92 MHz runs took 271, 400 and 323 s at tt, slow and fast.
