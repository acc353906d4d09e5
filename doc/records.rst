Recorded runs
=============

These runs are made outside CI with the make targets named below. Every
figure is the amplitude at the ``rfin`` pin, and runs without mismatch use
nominal devices. The first sections hold the records of the circuit that stands
(slicer D a Schmitt trigger, the BS-aid's gate charge cancelled), each
naming its run, and compare them with commit 7d5fc3c's circuit. The sections from
"Extracted core against the schematic" on are of earlier circuits and are
kept as the record of how the design got here: the model's records and the
extraction comparison are of commit 8c494c5 and earlier, and the sections
after them were made on the schematic of commit 1fb20b2 (transistors with
estimated wire loads), before the core was drawn.

Operating box
-------------

``make box`` runs the trim bench with nominal devices on the drawn core at
the four corners of the supply and temperature range, for tt, sf and fs with
typical passives and for ss and ff with worst-case and best-case passives.
Each die is trimmed at its own process and passives at 27 C and 1.2 V, then
bisected at the point with the code held (0.5 mV final bracket), and started
once in the detected state with no carrier. The verdict is "ok" inside 21.5
to 29.5 mV with none latched, and "thin" inside 20 to 31 mV with less than
1.5 mV to spare. The run below is of the circuit with slicer D as a
Schmitt trigger and the BS-aid's kick cancelled (attempt 4 of
``doc/attempts/box_margin.rst``).

.. list-table::
   :header-rows: 1

   * - Process
     - Passives
     - Supply (V)
     - Temperature (C)
     - Code
     - Threshold (mV)
     - Latched
     - Verdict
   * - tt
     - typical
     - 1.08
     - -20
     - 18
     - 26.25
     - 0
     - ok
   * - tt
     - typical
     - 1.08
     - 85
     - 18
     - 24.25
     - 0
     - ok
   * - tt
     - typical
     - 1.32
     - -20
     - 18
     - 28.75
     - 0
     - ok
   * - tt
     - typical
     - 1.32
     - 85
     - 18
     - 27.75
     - 0
     - ok
   * - sf
     - typical
     - 1.08
     - -20
     - 15
     - 24.75
     - 0
     - ok
   * - sf
     - typical
     - 1.08
     - 85
     - 15
     - 23.75
     - 0
     - ok
   * - sf
     - typical
     - 1.32
     - -20
     - 15
     - 27.75
     - 0
     - ok
   * - sf
     - typical
     - 1.32
     - 85
     - 15
     - 26.75
     - 0
     - ok
   * - fs
     - typical
     - 1.08
     - -20
     - 20
     - 26.75
     - 0
     - ok
   * - fs
     - typical
     - 1.08
     - 85
     - 20
     - 24.75
     - 0
     - ok
   * - fs
     - typical
     - 1.32
     - -20
     - 20
     - 29.25
     - 0
     - ok
   * - fs
     - typical
     - 1.32
     - 85
     - 20
     - 28.25
     - 0
     - ok
   * - ss
     - worst
     - 1.08
     - -20
     - 15
     - 29.25
     - 0
     - ok
   * - ss
     - worst
     - 1.08
     - 85
     - 15
     - 26.25
     - 0
     - ok
   * - ss
     - worst
     - 1.32
     - -20
     - 15
     - 27.25
     - 0
     - ok
   * - ss
     - worst
     - 1.32
     - 85
     - 15
     - 26.25
     - 0
     - ok
   * - ss
     - best
     - 1.08
     - -20
     - 13
     - 28.75
     - 0
     - ok
   * - ss
     - best
     - 1.08
     - 85
     - 13
     - 26.25
     - 0
     - ok
   * - ss
     - best
     - 1.32
     - -20
     - 13
     - 25.75
     - 0
     - ok
   * - ss
     - best
     - 1.32
     - 85
     - 13
     - 25.25
     - 0
     - ok
   * - ff
     - worst
     - 1.08
     - -20
     - 20
     - 25.25
     - 0
     - ok
   * - ff
     - worst
     - 1.08
     - 85
     - 20
     - 23.25
     - 0
     - ok
   * - ff
     - worst
     - 1.32
     - -20
     - 20
     - 29.75
     - 0
     - thin
   * - ff
     - worst
     - 1.32
     - 85
     - 20
     - 28.75
     - 0
     - ok
   * - ff
     - best
     - 1.08
     - -20
     - 19
     - 24.75
     - 0
     - ok
   * - ff
     - best
     - 1.08
     - 85
     - 19
     - 23.75
     - 0
     - ok
   * - ff
     - best
     - 1.32
     - -20
     - 19
     - 29.25
     - 0
     - ok
   * - ff
     - best
     - 1.32
     - 85
     - 19
     - 28.25
     - 0
     - ok

The points range from 23.25 to 29.75 mV and none latches. One point is thin:
ff with worst-case passives at 1.32 V and -20 C reads 29.75 mV, 0.25 mV
above the bar, and it stands in ``signoff/pending`` as box_margin. The
circuit of commit 7d5fc3c read 22.75 to 29.25 mV with every point inside
the bar; its slicer held ``dout`` at mid-rail near the threshold
(``doc/failures.rst``). The two points of least margin, ff with worst-case
passives and fs with typical passives at 1.32 V and -20 C, share no locked
corner's process and passives, so CI carries the worst points of the fast
corner's process as own rows instead (worst_high at ff, best-case passives,
1.32 V, -20 C and worst_low at 1.08 V, 85 C). The earlier attempts are in
``doc/attempts/box_margin.rst``.

Operating box at 915 MHz
------------------------

``make box BAND=915`` runs the same 28 points in the 915 MHz setting: band
pin high, each die trimmed with the 915 MHz reference tone at its own
process and passives at 27 C and 1.2 V, then bisected at the point with a
915 MHz carrier (extracted core, nominal devices). It ran on the working
tree of f13032c, and six points were rerun on that of 9b25ff2; the two
differ only in the co-simulation bench and the documents. The verdicts use
the bars of the box above. The run shared the
machine with the clean-clone CI run, and six points whose trim waited
behind it past the 20 minute time-out were rerun alone with the same make
rule; their figures are in the table.

.. list-table::
   :header-rows: 1

   * - Process
     - Passives
     - vdd (V)
     - temp (C)
     - Code
     - Threshold (mV)
     - Latched
     - Verdict
   * - tt
     - typ
     - 1.08
     - -20
     - 16
     - 32.75
     - 0
     - miss
   * - tt
     - typ
     - 1.08
     - 85
     - 16
     - 27.75
     - 0
     - ok
   * - tt
     - typ
     - 1.32
     - -20
     - 16
     - 24.25
     - 0
     - ok
   * - tt
     - typ
     - 1.32
     - 85
     - 16
     - 24.25
     - 0
     - ok
   * - sf
     - typ
     - 1.08
     - -20
     - 14
     - 31.75
     - 0
     - miss
   * - sf
     - typ
     - 1.08
     - 85
     - 14
     - 27.75
     - 0
     - ok
   * - sf
     - typ
     - 1.32
     - -20
     - 14
     - 23.75
     - 0
     - ok
   * - sf
     - typ
     - 1.32
     - 85
     - 14
     - 23.75
     - 0
     - ok
   * - fs
     - typ
     - 1.08
     - -20
     - 17
     - 31.75
     - 0
     - miss
   * - fs
     - typ
     - 1.08
     - 85
     - 17
     - 26.75
     - 0
     - ok
   * - fs
     - typ
     - 1.32
     - -20
     - 17
     - 24.25
     - 0
     - ok
   * - fs
     - typ
     - 1.32
     - 85
     - 17
     - 24.25
     - 0
     - ok
   * - ss
     - wcs
     - 1.08
     - -20
     - 12
     - 36.75
     - 1
     - latched
   * - ss
     - wcs
     - 1.08
     - 85
     - 12
     - 30.75
     - 1
     - latched
   * - ss
     - wcs
     - 1.32
     - -20
     - 12
     - 25.25
     - 0
     - ok
   * - ss
     - wcs
     - 1.32
     - 85
     - 12
     - 24.25
     - 0
     - ok
   * - ss
     - bcs
     - 1.08
     - -20
     - 11
     - 36.25
     - 1
     - latched
   * - ss
     - bcs
     - 1.08
     - 85
     - 11
     - 31.25
     - 1
     - latched
   * - ss
     - bcs
     - 1.32
     - -20
     - 11
     - 23.75
     - 0
     - ok
   * - ss
     - bcs
     - 1.32
     - 85
     - 11
     - 23.75
     - 0
     - ok
   * - ff
     - wcs
     - 1.08
     - -20
     - 21
     - 28.25
     - 0
     - ok
   * - ff
     - wcs
     - 1.08
     - 85
     - 21
     - 25.75
     - 0
     - ok
   * - ff
     - wcs
     - 1.32
     - -20
     - 21
     - 24.75
     - 0
     - ok
   * - ff
     - wcs
     - 1.32
     - 85
     - 21
     - 24.75
     - 0
     - ok
   * - ff
     - bcs
     - 1.08
     - -20
     - 21
     - 28.75
     - 0
     - ok
   * - ff
     - bcs
     - 1.08
     - 85
     - 21
     - 26.75
     - 0
     - ok
   * - ff
     - bcs
     - 1.32
     - -20
     - 21
     - 25.25
     - 0
     - ok
   * - ff
     - bcs
     - 1.32
     - 85
     - 21
     - 25.75
     - 0
     - ok

At 1.32 V the 915 MHz setting reads 23.75 to 25.75 mV at every process, and
at 1.08 V and 85 C it reads 25.75 to 27.75 mV everywhere but ss. At 1.08 V
and -20 C the tt, sf and fs dies read 31.75 to 32.75 mV, over the 31 mV
limit, and ff reads 28.25 to 28.75 mV. The ss dies latch at 1.08 V at both
temperatures and with both passive corners: their threshold reads 30.75 to
36.75 mV and they stay in the detected state once there. Seven of the 28
points miss. The low-supply rise is the supply term of the slew's overdrive
(``doc/band915.rst``): with half a 915 MHz cycle to slew ``o``, the main
amplifier's drive at 1.08 V and the cold end falls short of what the trim
at 1.2 V set. At tt the threshold rises 7.0 mV from the trim condition
(25.75 mV at code 16) to 1.08 V and -20 C, where the 433.92 MHz setting
rises by less than 0.1 mV (26.19 to 26.25 mV at code 18). The
locked slow corner is the worst of these points, and it stands open in
``signoff/pending`` with its attempts; the own rows worst_high and
worst_low of ``signoff/bucs915.toml`` sit at the fast corner's process and
are met, so they do not cover the 915 MHz box's worst points.

Code steps at 915 MHz
---------------------

``make code-steps BAND=915`` bisects the threshold of every code within 8 of
the trimmed one at the trim condition (27 C, 1.2 V, nominal devices,
extracted core, 0.1 mV) in the 915 MHz setting, on the working tree of
51eea36. At the fast corner's process (ff, best-case passives, trimmed
code 21) codes 13 to 29 read 16.8 to 32.85 mV, monotonic, with steps of
0.75 to 1.35 mV and a span of 31.1 mV over the 16 steps; the largest step
is larger than the 1.15 mV of the 433.92 MHz setting. At tt (code 16) the
chain went up to code 24 and down to code 10, and code 9's bracket moved
down twice and still detected at its bottom, about 4.5 mV at the pin; at
ss (worst-case passives, code 12) code 5 detected with 0.95 mV at the
source. So in this setting the codes 7 below the trimmed one put the rest
bias so close to the main amplifier's trip that almost any carrier is
detected, and both runs stopped there without printing their chain. The
search scans down from code 31 and stops at the first code that detects,
so it never reaches codes this far below a die's own; the record shows
that the 915 MHz setting's threshold falls steeply a few codes below the
trimmed one, which the 433.92 MHz setting does not within 8 codes. The runs shared the machine with
the CI run of 51eea36 at nice 19 (fast took 2527 s of CPU).

Thirty mismatch samples at the worst point
------------------------------------------

``make mismatch-worst`` runs the trim bench on 30 fixed-seed mismatch
samples at the box point of least margin that the bench reaches, fs with
typical passives at 1.32 V and -20 C. Each sample is trimmed at 27 C and
1.2 V at the fs process and bisected at the point. The circuit with slicer
D as a Schmitt trigger and the BS-aid's kick cancelled:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples inside 20 to 31 mV
     - 27 of 30
   * - Samples latched from the detected state
     - 0 of 30
   * - Threshold (mV)
     - 26.75 to 31.25
   * - Trimmed code
     - 10 to 30

Three samples miss the bar, each at 31.25 mV with a final bracket of 31.0 to
31.5 mV: sample 8 (code 28), sample 19 (code 27) and sample 30 (code 30).
Each trimmed far up the code range, where the rest distance is largest and
its supply slope adds most at 1.32 V. The circuit of commit 7d5fc3c read
25.75 to 31.75 mV with two misses (31.25 and 31.75 mV). The misses stand in
``signoff/pending`` as worst_point_mismatch, and the attempts are in
``doc/attempts/worst_point_mismatch.rst``. The run also starts the own rows'
variants of the point, which add nothing here, and they were stopped once
the 30 samples had finished.

Threshold against code
----------------------

``make code-steps`` trims a nominal die at 27 C and 1.2 V at the tt, ss and
ff process (the tt, slow and fast corners' process and passives) and bisects
the threshold at every code within 8 of the trimmed one, each to a final
bracket of 0.1 mV, at the trim condition. The circuit with slicer D as a
Schmitt trigger and the BS-aid's kick cancelled:

.. list-table::
   :header-rows: 1

   * - Code
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - 7
     - 
     - 17.7
     - 
   * - 8
     - 
     - 18.85
     - 
   * - 9
     - 
     - 19.9
     - 
   * - 10
     - 18.1
     - 20.85
     - 
   * - 11
     - 19.05
     - 21.8
     - 18
   * - 12
     - 20.1
     - 22.85
     - 19.15
   * - 13
     - 20.95
     - 23.7
     - 20.1
   * - 14
     - 22
     - 24.65
     - 21.05
   * - 15
     - 22.95
     - 25.65
     - 21.9
   * - 16
     - 24
     - 26.6
     - 23.05
   * - 17
     - 24.95
     - 27.55
     - 24
   * - 18
     - 25.95
     - 28.5
     - 24.95
   * - 19
     - 27
     - 29.45
     - 25.95
   * - 20
     - 27.95
     - 30.6
     - 27
   * - 21
     - 29
     - 31.55
     - 27.95
   * - 22
     - 29.95
     - 32.6
     - 28.9
   * - 23
     - 31
     - 33.55
     - 29.85
   * - 24
     - 32.05
     - 
     - 30.9
   * - 25
     - 33
     - 
     - 31.85
   * - 26
     - 33.95
     - 
     - 32.8
   * - 27
     - 
     - 
     - 33.65
   * - Trimmed code
     - 18
     - 15
     - 19
   * - Largest step (mV)
     - 1.05
     - 1.15
     - 1.15
   * - Smallest step (mV)
     - 0.85
     - 0.85
     - 0.85
   * - Mean step times 31 (mV)
     - 30.7
     - 30.7
     - 30.3

Every step is at most 1.15 mV, under the specification's 2 mV, and the
threshold rises with the code at every pair. The circuit of commit 7d5fc3c
had steps of up to 1.3, 1.65 and 1.3 mV. The span, about 31 mV
at the pin (about +-15 mV), is narrower than the specification's "about
+-31 mV" and stands in ``signoff/pending`` as trim_span. One bisection at
tt and one at ff ended at their bracket's edge and were confirmed by the
bench's extra trial there. Each run took about 50 minutes of one core while
other runs shared the machine.

Model threshold against code, standing circuit
----------------------------------------------

``make model-records`` on the standing circuit (model with the Schmitt
trigger's release trip, parameters extracted at each corner from the
extracted core and the schematic buffer and integrator) gives the curve of
the datasheet. Around the mid code the model moves 0.82 mV per code at tt
(25.25, 26.07 and 26.89 mV at codes 15, 16 and 17), 0.80 to 0.92 mV at slow
and 0.81 to 0.93 mV at fast, and no code from 0 to 31 detects with no
carrier. After a 2 us burst of 300 mV the model releases ``cd`` in 0.45,
0.58 and 0.37 us at tt, slow and fast, within 0.05 us of the timing bench's
release after 40 mV on the transistors (0.47, 0.63 and 0.38 us), so an
overload holds ``cd`` no longer than a normal burst. The table of every code
is in ``build/plots/threshold_code.dat`` after ``make plots``.

Carrier just above the threshold, standing circuit
--------------------------------------------------

``make near-threshold`` trims the die, bisects its threshold at the corner
(0.375 mV final bracket), and then applies a steady carrier 1 mV above that
threshold for 5 us from rest, with the flip-flop loads on the outputs. The
run below is of the circuit with slicer D as a Schmitt trigger and the
BS-aid's kick cancelled, nominal devices, with the figures of commit
7d5fc3c's circuit in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, threshold (mV)
     - 18, 25.94 (16, 25.19)
     - 15, 28.94 (14, 28.56)
     - 19, 28.19 (18, 28.56)
   * - ``dout`` edges in 5 us
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``dout`` rise after the carrier start (us)
     - 0.157 (0.065)
     - 0.248 (0.156)
     - 0.185 (0.070)
   * - ``vh - vl`` at rest (mV)
     - 3.47 (3.47)
     - 2.96 (2.96)
     - 3.86 (3.86)
   * - ``vh - vl`` lowest while ``dout`` is high (mV)
     - 2.05 (0.66)
     - 2.10 (1.34)
     - 2.26 (0.13)
   * - ``vh - vl`` lowest from 1 us after the rise (mV)
     - 3.01 (2.96)
     - 2.61 (2.50)
     - 3.42 (3.35)

The same bench at the box points of least margin (``make near-threshold``
runs them from ``signoff/box/bucs_box.toml``) gave one ``dout`` edge each:
fs with typical passives at 1.32 V, -20 C (code 20, threshold 29.31 mV), ff
with worst-case passives at 1.32 V, -20 C (code 20, 29.69 mV) and ss with
best-case passives at 1.08 V, 85 C (code 13, 25.94 mV).

``dout`` rose once and stayed high at every locked corner. The lowest
``vh - vl`` while ``dout`` is high is the BS-aid's kick on the rails as it
steps ``b`` up. Without the cancellation it fell to 0.13 mV for a moment at
the fast corner; with it, ``vh - vl`` keeps at least 2 mV of its 3.5 mV.
The rise 1 mV above the threshold now comes 0.09 to 0.12 us later than on
the former circuit.

Hysteresis ramp
---------------

``make hysteresis`` trims the die and then ramps the carrier at the pin from
10 mV up to 40 mV and down to 4 mV at 3 mV/us, and reads the amplitude at
``dout``'s first rise on the way up and its first fall on the way down. The
ramp's rate adds about 0.75 mV to the detect figure against a bisection (one
tt run of the bench's first version). The circuit with slicer D as a
Schmitt trigger and the BS-aid's kick cancelled, nominal devices, with the
figures of commit 7d5fc3c's circuit in brackets:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code
     - 18 (16)
     - 15 (14)
     - 19 (18)
   * - Detect (mV)
     - 26.27 (26.02)
     - 28.95 (27.90)
     - 28.76 (31.59)
   * - Release (mV)
     - 19.74 (14.11)
     - 22.00 (19.86)
     - 22.06 (19.28)
   * - Hysteresis (mV)
     - 6.53 (11.91)
     - 6.95 (8.05)
     - 6.70 (12.31)
   * - ``dout`` edges
     - 2 (2)
     - 2 (**20**)
     - 2 (2)

``dout`` now rises once and falls once at every locked corner. The former
circuit toggled at about 25 MHz for 0.33 us after each edge at the slow
corner, where ``dout`` hovered near mid-rail (``doc/failures.rst``). The
hysteresis at the pin, 6.5 to 7 mV, is now what B of 3.5 mV at ``g`` gives
through the input divider. The former circuit read the release up to 6 mV
lower and the fast corner's detect 3 mV higher. Its ``dout`` dwelt near
mid-rail around each edge, which delays the crossing that the bench reads,
but no run has split that part from the rest.

``make hysteresis BAND=915`` runs the same ramp in the 915 MHz setting
(working tree of 51eea36; tt and fast were rerun alone after their first
runs, which shared the machine with the CI run at nice 19, passed the time-out):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code
     - 16
     - 12
     - 21
   * - Detect (mV)
     - 25.99
     - not read
     - 26.07
   * - Release (mV)
     - 14.06
     - no fall
     - 18.55
   * - Hysteresis (mV)
     - 11.93
     - 
     - 7.52
   * - ``dout`` edges
     - 2
     - no fall
     - 2

At tt and fast ``dout`` rises once and falls once. At the slow corner
``dout`` never falls on the way down to 4 mV: the die latches, as the
trim bench and ``make box BAND=915`` show there. At tt the hysteresis at
the pin is 11.9 mV, near twice the 433.92 MHz setting's: the detected
state holds down to a carrier of 14.1 mV, which is the trend that ends in
the latched dies at the slow corner. No run has split its cause. The run took 1832 s of CPU at tt
and 2002 s at fast.

Threshold against carrier frequency
-----------------------------------

``make carrier-record`` trims a nominal die at tt (27 C, 1.2 V) once in each
band setting by the search's rule, with that setting's own 25 mV reference
tone: 433.92 MHz with the band pin low (``signoff/bucs.toml``) and 915 MHz
with it high (``signoff/bucs915.toml``). With the code held, it bisects the
threshold at the ``rfin`` pin at twelve carriers to a final bracket of 0.5 mV,
each amplitude set through the pin ratio of its own carrier. Each setting
runs as two benches of six carriers (``carrier_low`` and ``carrier_high`` of
``benches/carrier.tcl``). A carrier left undetected at 60 mV is listed as
above 60 mV, and none was. The figures come from the extracted core with the
schematic buffer and integrator, at tt with nominal devices. The run was
made on commit a4e4040 with the band pin's changes still uncommitted in the
working tree. The two configurations did not yet hold the carrier benches,
so it named configurations that include them and add the two benches
(``make carrier-record CARRIER_CONFIG_433=build/freq.toml
CARRIER_CONFIG_915=build/freq915.toml``). The trim gave code 18 in the
433.92 MHz setting and code 16 in the 915 MHz setting.

.. list-table::
   :header-rows: 1

   * - Carrier (MHz)
     - 433.92 MHz setting (mV)
     - Final bracket (mV)
     - 915 MHz setting (mV)
     - Final bracket (mV)
   * - 300
     - 23.44
     - 23.19 to 23.69
     - 12.00
     - 11.75 to 12.25
   * - 315
     - 23.69
     - 23.44 to 23.94
     - 12.25
     - 12.00 to 12.50
   * - 400
     - 25.44
     - 25.19 to 25.69
     - 13.50
     - 13.25 to 13.75
   * - 433.92
     - 26.19
     - 25.94 to 26.44
     - 14.25
     - 14.00 to 14.50
   * - 500
     - 27.94
     - 27.69 to 28.19
     - 15.50
     - 15.25 to 15.75
   * - 600
     - 30.19
     - 29.94 to 30.44
     - 17.75
     - 17.50 to 18.00
   * - 700
     - 32.75
     - 32.50 to 33.00
     - 20.25
     - 20.00 to 20.50
   * - 800
     - 36.00
     - 35.75 to 36.25
     - 22.50
     - 22.25 to 22.75
   * - 868
     - 37.75
     - 37.50 to 38.00
     - 24.75
     - 24.50 to 25.00
   * - 900
     - 39.00
     - 38.75 to 39.25
     - 25.50
     - 25.25 to 25.75
   * - 915
     - 39.25
     - 39.00 to 39.50
     - 25.75
     - 25.50 to 26.00
   * - 1000
     - 42.50
     - 42.25 to 42.75
     - 28.50
     - 28.25 to 28.75

The 433.92 MHz setting keeps the threshold within 20 to 31 mV from 300 to
600 MHz, which covers the 315 and 433.92 MHz bands, and the 915 MHz setting
from 700 to 1000 MHz, which covers the 868 and 915 MHz bands. At 700 MHz the
915 MHz setting has only 0.25 mV to spare. The threshold rises with the
carrier in both settings, by about 2.7 mV per 100 MHz in the 433.92 MHz
setting and 2.4 mV per 100 MHz in the 915 MHz setting, so a die in the wrong
setting misses the bar: the 433.92 MHz setting reads 39.25 mV at 915 MHz, and
the 915 MHz setting reads 14.25 mV at 433.92 MHz. At its own carrier each
setting reads within one code step above the 25 mV reference (26.19 and
25.75 mV). The pin ratio falls from 0.84 at 300 MHz to 0.57 at 1000 MHz in
the 433.92 MHz setting, and every figure here is the amplitude at the pin,
after that divider.
``doc/threshold_carrier.png`` draws the table. The four runs took 556 and
1141 s of simulator CPU (433.92 MHz setting, low and high carriers) and 766
and 785 s (915 MHz setting). The runs of the 433.92 MHz setting's high
carriers and of the 915 MHz setting's low carriers include the trim, which
the other run of each setting read from the trim cache.

The pin ratio comes from ``bench::input_gain``, which steps at 100 ps. On
one die's deck at the mid code a 10 ps step read the ratio 0.4% higher at
300 MHz, 0.7% at 433.92 MHz and 1.8 to 2.1% at 800 MHz to 1 GHz, so the
figures at the highest carriers may read up to about 0.8 mV low, and the
915 MHz setting's reference tone may sit about 0.5 mV above 25 mV at the pin.

Extracted core against the schematic
------------------------------------

Each figure below comes from ``signoff sim signoff/bucs.toml BENCH --corner
tt --samples 0`` on the work tree, with the core simulated from its
extraction (``make layout``) or, with ``--schematic``, from
``ip/bucs_core.spice``. The buffer and the integrator are schematics in
both. The drawn core first had the reference halves of the schematic
(17.2 um and 23.4 um of rppd beside the rhigh).

.. list-table::
   :header-rows: 1

   * - Core
     - Gain rfin to g
     - Trimmed code
     - Trimmed threshold (mV)
     - Mid-code ramp threshold (mV)
   * - schematic, first reference halves
     - 0.821
     - 16
     - 26.31
     - 26.95
   * - extracted, first reference halves
     - 0.817
     - 13
     - 25.19
     - 32.21
   * - extracted, reference halves of 21.48 um and 19.12 um
     - 0.824
     - 16
     - 25.94
     - 26.78

The extraction raised the untrimmed threshold by 5.3 mV, ten times the trim
bench's 0.5 mV bisection step, and moved the typical die three codes down.
The extraction adds about 14 fF on ``o`` (5.5 fF of it to ``g``, mostly
between the fingers of the main amplifier), which slows ``o``'s slew at
433.92 MHz. Moving 1.1 kohm from the lower reference half to the upper one
lowered the rest distance by three codes and put the typical die back on
the mid code. The trimmed threshold moves less, because the trim takes out
most of the shift. At the slow corner the extracted core reads 27.25 to
29.25 mV over the five mismatch samples of the CI configuration (first
reference halves, ``signoff run signoff/bucs.toml`` on the work tree),
where the schematic read 25.75 to 26.75 mV.

Model threshold against code
----------------------------

``make model-records`` runs the model bench with the argument ``records``
(bench ``model_records``) at tt, slow and fast. The fast run was made on
commit 148586b with the fallback described below. The tt and slow runs were
made on the work tree just before it, with the same model, and read the same
model threshold at code 16 as the CI run (26.84 and 36.68 mV). At each
corner the bench extracts the model's parameters from block simulations of the extracted core and the schematic buffer and
integrator, then bisects the model's threshold at every code in six steps
(0.125 mV), and measures the model's release of ``cd`` after a 2 us burst of
300 mV. A code at which the model detects 0.5 mV is listed as 0: its rest
bias lies above the main amplifier's trip, so the die detects with no
carrier.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (mV)
     - slow (mV)
     - fast (mV)
   * - 0
     - 0.00
     - 0.00
     - 0.00
   * - 1
     - 0.00
     - 0.00
     - 0.00
   * - 2
     - 0.00
     - 0.00
     - 0.00
   * - 3
     - 0.00
     - 0.00
     - 0.00
   * - 4
     - 0.00
     - 0.00
     - 0.00
   * - 5
     - 0.00
     - 0.00
     - 0.00
   * - 6
     - 0.00
     - 0.00
     - 1.44
   * - 7
     - 5.33
     - 0.00
     - 4.53
   * - 8
     - 9.33
     - 9.93
     - 7.31
   * - 9
     - 12.95
     - 15.03
     - 10.03
   * - 10
     - 15.94
     - 19.38
     - 12.66
   * - 11
     - 18.06
     - 22.98
     - 14.92
   * - 12
     - 20.05
     - 26.34
     - 16.43
   * - 13
     - 21.79
     - 29.44
     - 17.94
   * - 14
     - 23.54
     - 32.41
     - 19.33
   * - 15
     - 25.28
     - 35.02
     - 20.72
   * - 16
     - 26.90
     - 36.62
     - 21.98
   * - 17
     - 28.52
     - 38.09
     - 23.36
   * - 18
     - 30.13
     - 39.57
     - 24.62
   * - 19
     - 31.75
     - 40.92
     - 25.88
   * - 20
     - 33.25
     - 42.40
     - 27.02
   * - 21
     - 34.86
     - 43.75
     - 28.28
   * - 22
     - 36.36
     - 45.10
     - 29.54
   * - 23
     - 37.85
     - 46.45
     - 30.68
   * - 24
     - 39.34
     - 47.80
     - 31.94
   * - 25
     - 40.96
     - 49.03
     - 33.07
   * - 26
     - 42.33
     - 50.38
     - 34.34
   * - 27
     - 43.70
     - 51.61
     - 35.47
   * - 28
     - 45.07
     - 52.96
     - 36.61
   * - 29
     - 46.43
     - 54.19
     - 37.87
   * - 30
     - 47.80
     - 55.41
     - 39.00
   * - 31
     - 49.17
     - 56.64
     - 40.14

.. list-table::
   :header-rows: 1

   * - Corner
     - Release after 300 mV (us)
     - Simulation (s)
   * - tt
     - 0.406
     - 419
   * - slow
     - 0.510
     - 628
   * - fast
     - 0.347
     - 504

Around the mid code the model's threshold moves 1.62 mV per code at tt,
where the generator sweep of the trim bench moves ``vl`` by 1.07 mV per code
(1.30 mV at the pin through the coupling of 0.82). The remaining 0.32 mV
per code is the change of the threshold's dynamic part.
The model's release after the overload is within 0.01 us of the timing
bench's release after 40 mV on the transistors (0.400, 0.504 and 0.338 us),
so the model holds ``cd`` no longer after an overload than after a normal
burst. The runs of tt and slow were made before the bench's fallback for a
code that detects below its bracket but not at 0.5 mV. The fast run needed
it at code 6.


Trimmed threshold over 30 mismatch samples
------------------------------------------

``make mismatch-slow`` runs the trim bench at the slow corner on 30 fixed-seed
mismatch samples. Each sample is trimmed at the ss
process, 27 C and 1.2 V, and its threshold is then bisected at the slow
corner with the code held. The run bisected in the 22 to 34 mV bracket of
the time, in five steps (0.375 mV); the trim bench now takes 23 to 31 mV in
four steps (0.5 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Threshold, lowest and highest (mV)
     - 25.19 and 27.81
   * - Threshold, mean and sigma (mV)
     - 26.54 and 0.66
   * - Codes found
     - 5 to 18
   * - Samples that stayed latched from the detected state
     - 0 of 30

Every sample is within 20 to 31 mV, with 3.2 mV of margin above and 5.2 mV
below. No sample missed.

Carrier just above the threshold
--------------------------------

``make near-threshold`` runs the near bench at tt and at the slow corner. It
trims the die, bisects its threshold at the corner, and then applies a
steady carrier 1 mV above that threshold for 5 us from rest, with the
flip-flop loads on the outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - Code, threshold (mV)
     - 16, 26.31
     - 13, 25.94
   * - ``dout`` edges in 5 us
     - 1
     - 1
   * - ``dout`` rise after the carrier start (us)
     - 0.066
     - 0.127
   * - ``vh - vl`` at rest (mV)
     - 4.08
     - 3.92
   * - ``vh - vl`` lowest while ``dout`` is high (mV)
     - 2.17
     - 2.87
   * - ``vh - vl`` lowest from 1 us after the rise (mV)
     - 3.83
     - 3.79
   * - ``vh - vl`` at the end (mV)
     - 3.89
     - 3.84

``dout`` rose once and stayed high, so the core flipped into its detected
state and did not chatter. The lowest ``vh - vl`` is the charge that the
BS-aid draws from the rails' decoupling as it steps ``b`` up. Within 1 us
the rails are back within 7% of their rest spread, where the first build's
divider held them 31% low for as long as the carrier lasted.

Trimmed threshold drift with the code held
------------------------------------------

``make drift`` runs the trim bench at the typical process. Each run trims at
27 C and 1.2 V (code 16) and then bisects the threshold with that code held
at the stated condition. The trimmed threshold at 27 C and 1.2 V is 26.31 mV
(near-threshold bench, tt).

.. list-table::
   :header-rows: 1

   * - Condition
     - Threshold (mV)
     - Change (mV)
   * - 1.08 V, 27 C
     - 22.94
     - -3.37
   * - 1.32 V, 27 C
     - 29.31
     - +3.00
   * - 1.2 V, -20 C
     - 28.94
     - +2.63
   * - 1.2 V, 85 C
     - 23.69
     - -2.62

Each axis alone moves the threshold by about 3 mV, because the rest distance
rises with the supply (about 17% for +10%) and falls with temperature (the
rhigh in the reference string). At the locked corners the two move together
(low supply with cold, high supply with hot), so they cancel, as the trim
bench's 0.5 to 2 mV of drift at the slow and fast corners shows. Where they
don't cancel, at the crossings below, they add.

Standby exit under the reference tone
-------------------------------------

``make exit-tone`` trims at the typical corner (code 16), then raises ``en``
while a 25 mV tone is already applied and watches ``dout`` and ``cd`` for
6 us. ``dout`` made no edge and ``cd`` ended at 0.08 uV, so at the typical
corner the generator's settling did not produce a false detection. The run
was made at one corner only, without mismatch, so it does not show that a
search leaving the tone on is safe. The trim search logic must still gate the
tone on only after ``en`` is high and the bias has settled.

Threshold recovery after a burst
--------------------------------

The timing bench trims at the corner's process, applies a 40 mV burst for
2 us from rest, leaves 1 us of silence and then applies 12.5 mV for 5 us, all
at the ``rfin`` pin with the flip-flop loads on the outputs. Besides detect and
release, it fails unless ``dout`` rises during the burst and falls within the
silence, so an undetected burst can't read as a quiet output, and the row
``recover`` counts the ``dout`` toggles under the 12.5 mV carrier. The
recovery was first a bench of its own (``recover``), which the crossing run
below still used; merged into the timing bench it gave the same figures at
tt to the last digit printed (detect 0.15523 us, release 0.39995 us, ``dout``
edges 0.01701 and 0.27291 us, no toggle) in 248 s, against 160 s and 262 s
for the two benches. The maximum step was chosen on the first build at the tt corner (code 16), where 100 ps and 50 ps
gave ``dout`` edges 17.24 and 17.13 ns after the burst start and 273.80 and
273.89 ns after its end, and no toggle under 12.5 mV in either. The two
``dout`` waveforms differed by at most 76 mV, on the rising edge, and by less
than 1 uV under the 12.5 mV carrier, so the bench runs at 100 ps.

Crossing corners
----------------

``make crossings`` runs the shortest bench of each block once at the
crossings of the specification's ranges that the three CI corners leave out.
The slow corner (ss, 1.08 V, -20 C, wcs passives) already runs in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - res, cap, hbt
   * - fast_low_supply
     - ff
     - 1.08
     - 85
     - bcs
   * - slow_best_passives
     - ss
     - 1.08
     - -20
     - bcs, bcs, wcs
   * - fast_worst_passives
     - ff
     - 1.32
     - 85
     - wcs, wcs, bcs
   * - fast_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs

The corners are kept in ``signoff/crossings/bucs_crossings.toml``, which
includes ``signoff/bucs.toml``. It must stay out of ``signoff/`` itself,
because ``make test`` runs ``signoff run`` on every configuration there. The
target runs loop, settle, standby, power, timing, quiet and trim at each
corner (the run below also had the separate recover bench of the time) with
``signoff sim`` and nominal devices (``--samples 0``), up to one run per core.
Each run writes its output, its log (``run.log``) and its exit status under
``build/crossings/CORNER_BENCH``. At the end a table lists every figure by
bench and corner, and a run that failed or printed no figures is listed as
failed, which makes the target fail. To repeat one run, name its log, for
example ``make build/crossings/fast_cold_trim/run.log``.

The run of the circuit of commit 1fb20b2 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_best_passives
     - fast_worst_passives
     - fast_cold
     - slow_hot
   * - trim: code
     - 18
     - 16
     - 15
     - 18
     - 13
   * - trim: threshold (mV, 20 to 31)
     - 20.31
     - 24.44
     - 25.56
     - **31.94, missed**
     - **19.19, missed**
   * - trim: latched from the detected state
     - 0
     - 0
     - 0
     - 0
     - 0
   * - quiet: dout toggles
     - 0
     - 0
     - 0
     - 0
     - 0
   * - timing: detect (us)
     - 0.131
     - 0.131
     - 0.188
     - 0.129
     - 0.188
   * - timing: release (us)
     - 0.341
     - 0.350
     - 0.499
     - 0.322
     - 0.502
   * - recover: dout toggles
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle (us)
     - 2.08
     - 2.33
     - 3.09
     - 2.08
     - 3.15
   * - loop: phase margin (deg)
     - 110.1
     - 117.9
     - 96.7
     - 96.2
     - 113.1
   * - power: active (uW)
     - 251.2
     - 92.2
     - 565.9
     - 605.0
     - 121.0
   * - standby (nW)
     - 54.0
     - 0.37
     - 82.6
     - 9.39
     - 1.67

The power and standby rows hold at tt only, so those runs end with a
non-zero status wherever the figure exceeds the tt limit (power at
fast_worst_passives and fast_cold, standby at fast_low_supply and
fast_worst_passives), and the table lists them as failed. The figures
themselves are as printed.

The trimmed threshold misses 20 to 31 mV at fast_cold and slow_hot, and has
0.3 mV of margin at fast_low_supply. These are the crossings where supply and
temperature move the rest distance the same way (high supply with cold, low
supply with hot), the reverse of the locked corners, where they cancel. The
cause and the trade against the locked corners are in ``doc/threshold.rst``,
and the two misses are listed in ``signoff/pending`` under
``crossing_threshold``.

First build
-----------

The runs below were made on the first build, in which the ladder was fed
from ``vdd`` through fixed resistors and the BS-aid was driven from ``y``.
``doc/threshold.rst`` uses them for its analysis.

Drift with the code held
~~~~~~~~~~~~~~~~~~~~~~~~

``make drift`` runs the trim bench at the typical process. Each run trims at
27 C and 1.2 V (code 16 at this process) and then bisects the threshold with
that code held at the stated condition. The trimmed threshold at 27 C and
1.2 V is 25.98 mV (trim bench, tt corner).

.. list-table::
   :header-rows: 1

   * - Condition
     - Threshold (mV)
     - Change (mV)
     - Budget (mV)
   * - 1.08 V, 27 C
     - 26.20
     - +0.22
     - 1.0 (Va0 over supply) + 0.6 + 0.4
   * - 1.32 V, 27 C
     - 27.00
     - +1.02
     - 1.0 (Va0 over supply) + 0.6 + 0.4
   * - 1.2 V, -20 C
     - 26.28
     - +0.31
     - 1.0 (Va0 over temperature) + 0.6 + 0.4
   * - 1.2 V, 85 C
     - 27.02
     - +1.04
     - 1.0 (Va0 over temperature) + 0.6 + 0.4

Va0 itself is a fraction of ``vdd`` (the generator's network is fed from the
supply), so it moves by about 10% over the supply range, which breaks the
plan's rule of at most 4%. At the typical process the threshold's other terms
move the other way and the total stays within the budget. At the slow and fast
process corners the same trim leaves larger changes, listed below.

Process corners
~~~~~~~~~~~~~~~

Trim bench, nominal devices, each corner trimmed at its own process, 27 C and
1.2 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Threshold at the corner (mV)
   * - tt, 1.2 V, 27 C
     - 16
     - 25.98
   * - ss, 1.08 V, -20 C
     - 13
     - 30.03
   * - ff, 1.32 V, 85 C
     - 17
     - 28.46

At the ss process the trim bench was also run with the code held (13) at the
slow corner's temperature and supply taken one at a time (nominal devices):

.. list-table::
   :header-rows: 1

   * - Condition at the ss process
     - Threshold (mV)
   * - 1.2 V, -20 C
     - 25.34
   * - 1.08 V, 27 C
     - 28.67
   * - 1.08 V, -20 C (the slow corner)
     - 30.03

The supply accounts for most of the rise at the slow corner, which
``doc/failures.rst`` and ``doc/attempts/thr_trimmed.rst`` follow up.


Bench run times at the typical corner
-------------------------------------

Each bench was run at tt with nominal devices
(``signoff sim signoff/bucs.toml BENCH --corner tt --samples 0``, as ``make``
runs it) before and after the changes that cut its CPU time, on the circuit of
commit fe5ebd0, while other runs shared the machine as in the CPU record.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures before
     - Figures after
     - ``sim_s`` before (s)
     - ``sim_s`` after (s)
   * - trim
     - thr_mv 25.977, latched 0, code 16
     - thr_mv 25.938, latched 0, code 16
     - 386
     - 162
   * - ramp
     - thr_mv 27.934
     - thr_mv 27.765
     - 102
     - 64
   * - quiet
     - toggles 0
     - toggles 0
     - 291
     - 140
   * - timing
     - detect_us 0.15541, release_us 0.40103
     - detect_us 0.15575, release_us 0.40077
     - 386
     - 153
   * - settle
     - settle_us 2.1846
     - settle_us 2.1871
     - 246
     - 68
   * - ook
     - bit_errors 0
     - bit_errors 0
     - 1931
     - 734
   * - power
     - active_uw 277.69
     - active_uw 277.63
     - 35
     - 7
   * - standby
     - standby_nw 3.378, dout_v 1.39e-7, cd_v 4.46e-8
     - the same
     - 36
     - 4
   * - loop
     - 96.23 deg at 1945.9 MHz
     - the same
     - 0.4
     - 0.2

The trimmed threshold moved by 0.04 mV and the ramp's by 0.17 mV, within the
0.375 mV that the bisection leaves. On the circuit of commit 1fb20b2 the trim
bench read 26.312 mV both with the 22 to 34 mV bracket and with the 3 mV
bracket that it now takes at the trim condition, where the walk in jumps of
three codes found the same code 16.

Each change of the simulator's settings was checked with the same deck at tt:

.. list-table::
   :header-rows: 1

   * - Deck
     - Change
     - What moved
     - Run time (s)
   * - OOK run
     - reltol 1e-4 to 1e-3
     - same bits, ``dout`` and ``cd`` edges within 0.7 ns
     - 1347 to 661
   * - timing run
     - reltol 1e-4 to 1e-3
     - detect and release within 0.2 ns
     - 329 to 250
   * - recover run
     - reltol 1e-4 to 1e-3
     - ``dout`` edges within 0.2 ns, ``dout`` under 12.5 mV within 50 nV
     - 295 to 187
   * - settle deck
     - step limit 100 ps to 1 ns
     - the three settling times within 1 ns
     - 439 to 47
   * - release check
     - step limit 100 ps to 1 ns
     - the same levels of ``cd`` and ``g`` to seven digits
     - 14 to 2

The quiet run gained 5% at reltol 1e-3, so it stays at 1e-4. A threshold
trial 0.2 mV above the threshold at tt was detected at reltol 1e-4 and not at
1e-3, so the threshold trials and the ramp keep 1e-4 and 50 ps.

For the whole ``signoff run signoff/bucs.toml``, each bench's total in
``doc/cpu.rst`` can be scaled by its ratio above. With the 3 mV bracket and
the release check at 1 ns steps, the trim bench's run at tt comes to about
118 s (two trials and 11 s less than the 162 s above, and 134 s on the
circuit of commit 1fb20b2). At the other corners it is taken as 151 s, since
there the walk in jumps saves about as much as the wider bracket costs (the
slow corner trims to codes 10 to 16 on the circuit of commit 1fb20b2). The
recover bench, which that run did not have, takes three runs of about 240 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Estimate (core-min)
   * - ook
     - 3
     - 35.0
   * - trim
     - 15
     - 30.0
   * - ramp
     - 20
     - 18.4
   * - recover
     - 3
     - 12.0
   * - timing
     - 3
     - 8.4
   * - quiet
     - 3
     - 7.1
   * - settle
     - 3
     - 3.3
   * - power, standby and the planted fault
     - 4
     - 0.3
   * - all benches
     -
     - 114.5

This is close to the limit of 120 core-minutes. The longest run is ook, at
about 12.5 minutes.

The signoff run of commit 3aecd23 (``.ci/run`` on a clean clone, 22.4
minutes of wall time on 8 cores) came to 128.3 core-minutes, over the
estimate and over the 120 allowed, although the recovery check had by then
been folded into the timing bench, which saves one trim and one burst at
each corner. One more change followed it. A detect trial now ends at 0.6 us
once ``x`` still sits above 0.9 vdd, since it then settles far above slicer
D's trip. The trim bench found the same codes and thresholds as before at
tt, slow and fast (nominal devices) in about a quarter less time.

A maximum step of 1 ns on the OOK run was tried and dropped. It cut the
run by a third and moved the ``dout`` and ``cd`` edges by at most 6 ns, but
the flip-flop's ``q`` at tt followed ``dout`` down at 13.47 us between two
clock edges, so the step stays at 100 ps. The trim bench's corner bracket
then became 23 to 31 mV in four steps. ``doc/cpu.rst`` holds the record of
the run that followed these changes (commit cbc4421, 104.1 core-minutes).
