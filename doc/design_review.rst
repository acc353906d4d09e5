Design review
=============

The plan was reviewed before design work by readers who had no part in it, and
again in a second reading of the plan and the specification. Each row keeps the
failing case they showed, its severity, the fix and the test or run that covers
it. A row whose cover belongs to a part that is not built yet names that part,
and the part stands in ``signoff/pending``.

Severity: *high* breaks a binding row, *medium* breaks a budget that a row
depends on, *low* costs CPU or margin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A BS-aid driven from ``o`` only switches once ``o`` falls about
       0.4 V below ``vh``, which adds about 23 mV to the threshold at
       typical and 25 mV more at the slow corner.
     - high
     - The BS-aid input is ``y``, the buffer's rail-to-rail output in
       phase with ``o``. The residual ``e`` is budgeted.
     - ``trim`` bench (row thr_trimmed) at every corner. Near the
       threshold ``y`` never swung to ground, so the BS-aid is now driven
       from ``doutb`` instead (R4 below). The model drives its BS-aid from
       a smooth ``doutb`` too, so it has no ``e`` parameter.
   * - DR2
     - In the detected state ``ob`` has a duty of only 0.2 to 0.37, so a
       plain RC on ``y`` settles near the slicer's trip and ``cd`` never
       rises at the slow corner.
     - high
     - Asymmetric integrator (fast discharge from ``ob``, rppd release),
       ``cd`` filtered from ``dout``, slicer margins of 0.25 vdd.
     - ``timing`` and ``ook`` benches at every corner.
   * - DR3
     - Trimming Va itself moves the main amplifier's trip out of the
       bistable range for large offsets.
     - high
     - The code shifts the common level ``t`` of ``vh`` and ``vl`` and
       leaves their spread fixed.
     - ``trim`` bench under mismatch, and the ``cosim`` bench's case at
       +11 mV offset (row logic_cosim).
   * - DR4
     - A successive-approximation search with the tone on latches at the
       first detected trial and returns code 31.
     - high
     - Each trial changes the code with ``en`` low, the scan runs down
       from 31, and the result is the first detected code plus one.
     - ``trimtb`` (row logic_bench, with a die latched by an early tone)
       and ``cosim`` at offsets of -20, -5, +5 and +11 mV and at both range
       flags (row logic_cosim). The planted fault
       ``trim_result_off_by_one`` returns the first detected code and is
       caught by logic_bench.
   * - DR5
     - A replica at 28% of the main amplifier's area gives 6 to 6.6 mV of
       untrimmed sigma at ``rfin``.
     - high
     - Main trip sigma at most 1.6 mV, replica at most 3.0 mV, L 0.5 um,
       replica a quarter of the main amplifier's fingers.
     - ``ramp`` bench (row thr_sigma, 20 samples).
   * - DR6
     - rhigh's temperature coefficient widens the RC spread to 1.53 at
       the slow corner, so detect reaches 1.07 us and release 5.4 us.
     - medium
     - Timing resistors in rppd, typical budgets of 0.6 us detect,
       3.0 us release and 5.5 us settle.
     - ``timing`` and ``settle`` benches at the slow corner.
   * - DR7
     - A fast amplitude ramp adds 0.3 to 0.7 us of latency and reads a
       27 mV die as 32 mV.
     - medium
     - Trimmed thresholds by bisection on steady tones from rest, sigma
       from one ramp rate whose bias cancels.
     - ``trim`` and ``ramp`` benches, and the tests of
       ``bucs::bisect`` and ``bucs::ramp_threshold`` with known answers.
   * - DR8
     - Kit cells and a transistor-level search in every bench put CI at
       775 core-minutes.
     - low
     - The search's rule on transistors instead of the search logic,
       static code pins through resistors, ``minutes`` on long benches.
     - Each bench prints ``sim_s``; the CPU record is ``doc/cpu.rst``.

Second reading
--------------

A second reading of the plan and the specification found three more cases.
Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A unique rest state needs the rise ``B`` of ``b`` (``y`` held low)
       below the distance ``D`` from ``vl`` to the trip, while a duty of
       0.2 at threshold needs ``B`` of at least 0.95 ``D``. A die whose
       ``B`` exceeds its trimmed ``D`` latches, and no bench started a
       mismatch sample from the detected state.
     - high
     - ``B`` is now ``vh - vl`` itself, 4 mV at ``g`` from a tap in the
       ladder, about 0.27 of the rest distance at the mid code, and both
       rails lie below the main amplifier's trip. The integrator detects
       at a duty of 0.1 at every corner. Every trim sample is started from
       the detected state with no carrier.
     - Row rest_unique (``trim.latched``) on the trim bench's mismatch
       samples at every corner, and the ``settle`` bench's start from the
       high bias point.
   * - SR2
     - The generator has no reference, so Va0 follows the supply by about
       10% and the 4% rule of the plan can't hold.
     - medium
     - Superseded by R1 and R2 below: the rest distance is now shaped to
       move against the dynamic part of the threshold rather than held
       fixed (``doc/threshold.rst``).
     - ``make drift`` and ``doc/records.rst``.
   * - SR3
     - A search that leaves the tone on while ``en`` rises can see a
       settling overshoot of ``vl`` as a detection, so it returns one code
       too high.
     - medium
     - The trim logic must switch the tone on only after ``en`` is high
       and the bias has settled, and off before ``en`` falls. One standby
       exit under the 25 mV tone was run on transistors at the typical
       corner and gave no false detection.
     - ``make exit-tone`` (recorded in ``doc/records.rst``), and
       ``trimtb``, which fails on a tone that comes on within the settle
       count after ``en`` rises or stays on after ``en`` falls (row
       logic_bench).

Review of the first build
-------------------------

The channel as first built was read and run at typical with code 16 and in
the signoff run of d7b8781. Five findings came out of it. Each fix is in
``doc/threshold.rst``, which holds the analysis behind R1 and R2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - About half of the threshold is dynamic, and that half grows by
       about 4 mV at the ss process and 1.08 V, where Va0 fell with the
       supply. thr_trimmed read 31.31 mV at the slow corner on sample 2.
     - high
     - A ramp at ``o``, ``ob`` and ``x`` placed the rise in the buffer and
       integrator, not the main amplifier. The ladder's bottom current now
       passes ``xcopy``, a copy of the replica's n-device that cuts the
       current where the replica's current falls, so the rest distance
       shrinks where the detector needs more overdrive.
     - Row thr_trimmed at the slow and fast corners with five mismatch
       samples each; ``make mismatch-slow`` (30 samples); ``make drift``;
       ``make crossings``.
   * - R2
     - Va0 was a fixed fraction of ``vdd``, 10% over the supply range,
       against the plan's 4%.
     - medium
     - The rest distance is no longer meant to be fixed. It follows the
       supply above the knee of ``xcopy``, the replica's current below it,
       and has a negative temperature coefficient from rhigh in the
       reference string, chosen from the measured dynamic part. The plan's
       4% rule is replaced by a budget on the drift of the whole trimmed
       threshold.
     - As R1, and the generator operating points in
       ``doc/threshold.rst``.
   * - R3
     - The BS-aid's 20 kohm divider loaded the 140 kohm ladder, so
       ``vh - vl`` fell from 29 mV to 20 mV within 0.8 us of a 28 mV
       carrier.
     - medium
     - The BS-aid is a plain inverter between ``vh`` and ``vl`` with no
       resistors, so it draws no current from the ladder once ``b`` has
       settled.
     - ``make near-threshold``: ``vh - vl`` at rest and its extremes while
       ``dout`` is high, at tt and slow (``doc/records.rst``).
   * - R4
     - Near the threshold ``y`` never fell below about 0.7 V, so the
       BS-aid never fired and the core acted as a plain slicer there.
     - high
     - The BS-aid is driven from ``doutb``, the detector's own decision,
       and the second buffer stage is removed.
     - ``make near-threshold``: ``dout`` edges during 5 us of a carrier
       1 mV above the die's threshold, at tt and slow; row recover.
   * - R5
     - The whole run took 254 core-minutes, over the 120 minutes of CI on
       a 2-core machine.
     - medium
     - Plain decks for power, standby, settle and loop, brackets and stops
       taken from the trim walk, shorter lead-ins and larger steps where no
       threshold is measured.
     - ``doc/cpu.rst``.

Review of the changed generator and BS-aid
------------------------------------------

The change was reviewed again by a reader who had no part in it and who got
only the specification, the plan and ``doc/threshold.rst``. The reader
rebuilt the replica and the ladder from the figures in those documents and
checked cases with small decks of its own. Its findings, with the action
taken:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - Supply and temperature both raise the rest distance at 1.32 V and
       -20 C, a crossing that no locked corner visits: about +4 to +5 mV at
       the pin from the reviewer's reconstruction.
     - medium
     - None yet. ``make crossings`` confirmed it: the trimmed threshold
       reads 31.94 mV at ff, 1.32 V, -20 C (and 19.19 mV at the mirror
       case, ss, 1.08 V, 85 C). The rhigh term that causes the cold part is
       what holds the fast corner (85 C, 1.32 V), a locked corner, so the
       design keeps it, and both misses are listed in ``signoff/pending``.
     - ``make crossings`` (corner ``fast_cold``), ``doc/records.rst``.
   * - AR2
     - At 1 mV a code at ``g`` and 0.82 coupling the code spans only about
       plus and minus 19 mV at the pin.
     - medium
     - None needed. The threshold moves 1.68 mV a code at the pin (codes 16
       and 24 at tt), because the dynamic part scales with the rest
       distance, so the span is about plus and minus 26 mV.
     - Bisection at codes 16 and 24 at tt, ``doc/threshold.rst``.
   * - AR3
     - The new drift budget ignores the die-to-die spread of the drift, so
       its 1 mV margins do not close.
     - medium
     - The budget in ``doc/threshold.rst`` now carries the spread measured
       over 30 mismatch samples at the slow corner.
     - ``make mismatch-slow``.
   * - AR4
     - The code-string current follows the ladder's supply dependence, so
       a die with a code far from the mid code drifts more.
     - medium
     - None. The drift of each sample at its own code is part of the 30
       sample run, which is where a far code would show.
     - ``make mismatch-slow``.
   * - AR5
     - With B = 7 mV the hold threshold is about 8.5 mV below the detect
       threshold, so a die trimmed low holds a 12.5 mV carrier left after a
       burst.
     - low
     - B reduced to 4 mV (a 20 kohm tap), about 7 mV at the pin.
     - Row recover; ``make near-threshold``.
   * - AR6
     - The BS-aid's 1u p-device, with its source at ``vh`` below 0.5 V, is
       barely on at the slow corner, so the bias step takes microseconds.
     - low
     - The p-device is 4u with its well at ``vh``.
     - ``make near-threshold`` at the slow corner.
   * - AR7
     - The model of the plan takes ``vh`` and ``vl`` symmetric about the
       replica's trip and drives its BS-aid from the core, which no longer
       matches the circuit.
     - medium
     - The model carries the rest distance and B as separate parameters
       and drives its BS-aid from a smooth ``doutb``.
     - Row model_agreement at every corner.
   * - AR8
     - A ramp or settle bench on the core and buffer alone has no path to
       ``doutb`` and can't start from the detected state.
     - medium
     - Every bench runs the whole macro (``bucs_top``), which contains the
       integrator. The settle bench's third start holds ``dout`` and the
       cd filter high with ``b`` and ``g`` at ``vh``.
     - ``settle`` at every corner, row rest_unique.

The reviewer worked these cases and found no fault in them: the headroom
and region of ``xcopy`` at 1.08 V and 1.32 V, its mismatch, the replica
loop's stability with the transistor at the ladder's bottom, power at tt,
standby leakage, start-up from standby, rest-state uniqueness after trim at
the three corners, and the charge kick on ``vh`` and ``vl`` when ``doutb``
switches. It also asked for a bound on R times (Cfb plus Cg) so that the
settle chain fits in 10 us at the slow corner. R is 25 kohm and Cfb 2 pF,
about 60 ns, well under the 0.5 us it derived.

After the core was drawn, the rest-state uniqueness that the reviewer found
on paper failed on the extracted core at the slow corner under mismatch, and
B went from 4 to 3 mV (``doc/failures.rst``, "Latched at the slow corner on
the extracted core"). AR5's 4 mV is therefore no longer the design value.
The drawn core is a layout of the reviewed circuit, with its reference halves
re-centred and B changed, and was not reviewed again.

Review of the whole operating range
-----------------------------------

The macro of 8c494c5 met every locked row at the three locked corners. It
was read again, and run at tt and at the crossings of the range, by a reader
who had no part in it. Its six findings (F1 to F6), and the plan review's
findings PR1 to PR5 on the whole range and the second band, are below. The
changed architecture that answers them is in ``doc/threshold.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss, 1.08 V, 85 C the trimmed nominal die stays in the detected
       state with no carrier.
     - high
     - The main amplifier and replica run at L 0.35 um, which lowers the
       dynamic part and the ss process offset, so the ss die trims to a
       larger rest distance. The rest distance has no rhigh temperature
       term.
     - ``make box`` (no latched point of 28), own rows worst_rest and
       rest_unique at every locked corner with 5 samples each.
   * - F2
     - The trimmed threshold holds by cancellation: 32.25 mV at ff,
       1.32 V, -20 C and 19.75 mV at ss, 1.08 V, 85 C.
     - high
     - Reference string all rppd. The bottom current passes a narrow copy
       of the replica's n-device with an rhigh shunt, so the rest distance
       follows the resistors except at ss, low supply and cold.
     - ``make box`` (doc/records.rst), own rows worst_low and worst_high.
   * - F3
     - No margin at the slow corner: 30.75 mV against 31 mV, and a
       bisection that reports the middle of a 0.5 mV bracket.
     - high
     - As F2. The trim bench prints the ends of the final bracket
       (thr_lo_mv, thr_hi_mv).
     - Row thr_trimmed with 5 samples at every locked corner; the bracket
       ends in the signoff report.
   * - F4
     - B of 3 mV at ``g``: a carrier 1 mV above the threshold gave three
       ``dout`` edges at the slow corner.
     - high
     - B is 6 ladder units, 3.5 mV at ``g``. Slicer D is a Schmitt
       trigger and the BS-aid's gate charge is cancelled, so ``dout``
       does not dwell at mid-rail (see the last review below).
     - ``make near-threshold`` at tt, slow, fast and the worst point;
       ``make hysteresis`` (detect and release amplitudes at each locked
       corner).
   * - F5
     - No room for the second band: at 915 MHz the trim lands six codes
       low and the die latches.
     - medium
     - The lower dynamic part of the L 0.35 um amplifier gives the second
       band more room. The band itself is built by the 915 MHz variant.
     - The 915 MHz configuration (not built yet, listed in
       ``signoff/pending``).
   * - F6
     - Steps of 2.5 mV at the pin at ss (codes 10 to 12) and 2.65 mV at
       tt (codes 8 to 10), above the specification's 2 mV.
     - high
     - The spread resistor is 76 units instead of 28, so a code step is
       0.58 mV at ``g``.
     - ``make code-steps`` at tt, slow and fast process, 0.1 mV
       bisection (doc/records.rst).
   * - PR1
     - A symmetric drift aim of +-3 mV does not fit the window, because
       the trim leaves a die up to one step above 25 mV.
     - medium
     - Aim of +1.5 and -3 mV from the trim condition, box bar of 21.5 to
       29.5 mV, CI bracket inside 21 to 30 mV.
     - ``make box``; thr_lo_mv and thr_hi_mv of every CI sample.
   * - PR2
     - The latch was checked on the nominal die only.
     - high
     - rest_unique runs at every locked corner with 5 samples, the
       worst-point rows carry 5 samples, and ``make mismatch-worst`` has a
       bar of none latched.
     - Rows rest_unique, worst_high_rest, worst_low_rest; ``make
       mismatch-worst`` (30 samples at fs, 1.32 V, -20 C: none latched,
       3 at 31.25 mV, listed in ``signoff/pending``).
   * - PR3
     - The second band inherits none of the guards.
     - medium
     - The 915 MHz configuration carries rest_unique at every corner with
       5 samples, recover, and worst_high and worst_low with their rest
       rows. The band pin shifts the ladder, so the 915 MHz trim lands
       near the mid code. It does not change the dynamic part, which no
       stage in reach could hold at the slow corner
       (``doc/attempts/thr_trimmed_915_slow.rst``).
     - Rows of ``signoff/bucs915.toml``. The records at 915 MHz (box,
       hysteresis, near-threshold, code steps) are not run yet and stand
       in ``signoff/pending`` (bucs915_records).
   * - PR4
     - A ``[[corner]]`` for each worst point would cost about 25
       core-minutes a corner.
     - low
     - The worst points are own rows with ``at`` on a locked corner that
       shares their process and passives. The ook bench's bits are 4 us.
     - ``doc/cpu.rst``.
   * - PR5
     - A 0.25 mV bracket lets a 2.24 mV step read 2.0 mV, and the box left
       the passives typical.
     - low
     - Steps bisected to 0.1 mV; the box runs ss and ff with both passive
       corners.
     - ``make code-steps``; ``make box``.

Review of the changed architecture
----------------------------------

The changed architecture of ``doc/threshold.rst`` was read by a reader who
had no part in it and who got only the specification, the plan, the locked
limits and the change with its analysis. It worked the worst points of the
range on paper. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR1
     - The shorter gate raises the crowbar current of the main amplifier
       and the replica by about 1.4, so active power at tt could reach
       about 480 uW against the 420 uW limit.
     - high
     - None needed: the power bench reads 331.5 uW at tt, 1.2 V on the
       extracted core, against 279.9 uW before the change.
     - Row active.
   * - OR2
     - The gate area falls to 0.7, so the untrimmed sigma rises by about
       1.2, from a 4 mV target to about 4.9 mV.
     - medium
     - None in the circuit: the row is 6 mV with 20 samples.
     - Row thr_sigma (20 samples of the ramp bench).
   * - OR3
     - A code step of 0.57 mV at ``g`` spans only about +-16 mV at the
       pin, so a 3-sigma ss die runs out of codes.
     - high
     - The measured sigma is smaller than the estimate: 3.86 mV at the
       pin (row thr_sigma), about 3.7 codes. The ss die trims to code 13
       or 14 and the ff die to 18, so each keeps about 3.5 sigma of codes
       on its far side, short of the plan's four. A 48-unit spread resistor (0.76 mV
       a step, about +-22 mV) was built and dropped, because one fast
       sample then read 31.25 mV. The span of about +-16 mV against the
       specification's +-31 mV is listed in ``signoff/pending``.
     - Row thr_sigma; ``make code-steps`` (step and span at tt, ss and
       ff); pending row trim_span.
   * - OR4
     - The copy makes ``D`` rise 18% for 10% of supply at tt, 1.32 V,
       -20 C, against 10% for plain resistors, so the cold high-supply
       points read high.
     - medium
     - Not fixed. The points of least margin in the box are exactly
       these (1.32 V, -20 C at ff and fs, 29.25 and 28.75 mV), still
       inside the bar. A narrower copy share would lower them by about
       0.4 mV by the operating-point estimate.
     - ``make box``; own row worst_high.
   * - OR5
     - The fit c = 1.77 is stale at L 0.35 um.
     - low
     - The analysis uses c only to size the generator. The figures that
       count are the box's and the signoff run's, on the drawn core.
     - ``make box``.
   * - OR6
     - The ss die does not trim within one code of the tt die: the ss
       offset is 4.4 mV at the pin.
     - low
     - The analysis now argues the hysteresis margin at ss. The ss die
       trims two to three codes of 0.58 mV below tt, and no box point is
       latched.
     - ``make box`` (latched column), rows rest_unique, worst_high_rest,
       worst_low_rest.
   * - OR7
     - The rhigh shunt could open a standby path around the copy.
     - high if true
     - None needed: the shunt hangs from the ladder's bottom, which the
       supply cut at the top leaves without a source in standby. The
       standby bench reads 2.96 nW at tt and 81.0 nW at fast (85 C).
     - Rows standby and standby_fast; planted fault
       ladder_cut_always_on.
   * - OR8
     - The 0.3/2 um copy does not track the replica's n-device, and its
       mismatch moves ``D`` from die to die.
     - medium
     - The copy carries two thirds of the bottom current at tt and less
       where it matters, so its share of ``D``'s spread is small. The
       worst point's mismatch record holds it.
     - ``make mismatch-worst`` (30 samples), own rows with 5 samples.

The reviewer found no fault in the generator's start-up (the copy's current
rises with ``vm`` and the shunt always conducts, so there is one operating
point), the replica loop's stability (a single-stage loop with a passive
load), the rest state's uniqueness (about 3.4 mV of static margin at ``g``
at ss, 1.08 V, -20 C), the low side of the window, the quiet row and the
CPU cost of the new devices.

Review of slicer D and the kick cancellation
--------------------------------------------

Slicer D became a Schmitt trigger, and half-size copies of the BS-aid's
devices in the integrator cell now take back the BS-aid's gate charge
(``doc/threshold.rst``, ``doc/failures.rst``). A reader who had no part in
the change got only the specification, the plan and the change, worked the
range on paper and ran nothing. The earlier review of the generator had
passed the charge kick on ``vh`` and ``vl`` as harmless; the mid-rail
``dout`` at the threshold showed that it was not. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - To return to rest after a burst, ``x`` must now climb past the
       release trip, about 0.7 vdd at ss, -20 C, 1.08 V, instead of the
       former single trip, so a standing discharge at ``b`` = ``vh`` has
       half the room it had.
     - high
     - None needed: with no carrier and ``g`` at ``vh`` the buffer does not
       pulse, and ``x`` returns to vdd. Every trim run starts the trimmed
       die in the detected state and reads whether it stays there.
     - Rows rest_unique (5 samples at every locked corner),
       worst_high_rest and worst_low_rest; the latched column of
       ``make box``.
   * - SR2
     - Benches of the core and buffer alone set the BS-aid's gate and
       see neither the loop nor the cancellation.
     - high
     - Every macro bench runs ``bucs_top``, integrator included. The core
       configuration's core_settle row is a bias-settling row only.
     - All rows of ``signoff/bucs.toml``.
   * - SR3
     - Release is slower, since ``x`` must rise to the higher release
       trip.
     - medium
     - None needed: the 5 us budget holds it.
     - Row release at the three locked corners.
   * - SR4
     - The Schmitt adds to B's hysteresis, so a carrier that falls from a
       burst to a level below the threshold can hold the detection.
     - medium
     - This is the intended behaviour of a detector with hysteresis. The
       release amplitude is recorded at each locked corner.
     - ``make hysteresis`` (``doc/records.rst``); row recover (a 12.5 mV
       carrier after 1 us of silence).
   * - SR5
     - With ``x`` low at standby exit, ``dout`` rises and the BS-aid sets
       ``b`` at ``vh`` with no carrier until ``x`` recovers.
     - medium
     - Unchanged from the plain inverter, which does the same. The settle
       bench starts from that state.
     - Row settle (worst of its start states); rows standby and
       standby_fast.
   * - SR6
     - The copies sit in the integrator cell, a schematic with estimated
       wire, while the BS-aid is extracted, so the cancellation on the
       chip may leave a residual, larger at the slow corner where the
       n-device's share of the kick is larger.
     - medium
     - Not fixed. The cancellation belongs beside the BS-aid once the
       integrator is drawn.
     - ``make hysteresis`` at the slow corner; ``make near-threshold``.
   * - SR7
     - The model's Schmitt trips move inward by the tanh width, so
       parameters copied from DC trips miss.
     - low
     - The model bench measures both trips of the transistors with a
       1 V/us ramp of ``x`` and passes them to the model, which is then
       compared at the threshold, where only the detect trip matters.
     - Row model_agreement.
   * - SR8
     - The seven new devices cost CPU.
     - low
     - The ook and timing benches ran at a 500 ps step limit, which saved
       more than the new devices cost. That limit lost the carrier under
       gear's steps, and both benches now take trapezoidal steps of a
       twelfth of the carrier period (``doc/failures.rst``).
     - ``doc/cpu.rst``.
   * - SR9
     - The plan's text still gives a single slicer trip and its 0.25 vdd
       rule.
     - low
     - Both trips keep more than 0.25 vdd from ``x``'s level in each
       state, and ``doc/threshold.rst`` lists the change.
     - This document.

The reviewer found no fault in the timing of ``douta`` against ``doutb``
(one inverter delay, a fraction of a nanosecond, against the ladder's
recovery over tenths of a microsecond), the extra load on ``b``, ``vh`` and
``vl`` (about 9, 8 and 5 fF against 1.5 pF of decoupling), standby leakage
of the new devices, active power at rest, the detect path and trip margins,
and the trim search.

Review of the 915 MHz band
--------------------------

The band pin and ``doc/band915.rst`` were read by a reader who had no part
in them and who got only the specification, that document, the band lines
of ``ip/bucs_vgen.spice`` and the 915 MHz limits. Its findings, with the
action taken:

.. list-table::
   :header-rows: 1
   :widths: 8 37 10 45

   * - No.
     - Finding
     - Severity
     - Action and cover
   * - BR1
     - The slow corner misses thr_trimmed at 915 MHz, and band high reads
       36.75 mV against 32.25 mV with band low. The die latches in both.
     - high
     - Rows thr_trimmed, rest_unique, detect, release, recover and receive
       of ``signoff/bucs915.toml`` stay in ``signoff/pending`` at the slow
       corner. The split of the 4.5 mV between the switch, the step and the
       dynamic part was not run.
   * - BR2
     - The held-rest-distance runs overstate the rise, and doubling the
       width cut it by 2.5 mV, so a fix may be in reach.
     - high
     - Attempts 2 and 3 of ``doc/attempts/thr_trimmed_915_slow.rst`` were
       run with the real generator and the trim bench at the slow corner:
       31.75 mV at best, on the schematic core with no wiring load. A
       redrawn core with a wider amplifier was not run.
   * - BR3
     - The band switch's resistance at the corners is not shown.
     - medium
     - Not run. Open with BR1.
   * - BR4
     - The trim range at 915 MHz is about +-9 mV, and fast trims to code
       21, with 5 samples only.
     - medium
     - Row trim_span stays in ``signoff/pending``. A larger mismatch set
       at 915 MHz was not run.
   * - BR5
     - The effect on the 433.92 MHz band is shown only on the schematic
       at tt.
     - medium
     - The drawn core with the band devices passed ``signoff run
       signoff/bucs_core.toml`` (DRC, LVS, extraction, core_settle). The
       clean-clone CI run of 9b25ff2 ran the whole 433.92 MHz
       configuration on it: every row met except worst_high, whose second
       sample reads 31.25 mV, and the 915 MHz case of logic_cosim, both in
       ``signoff/pending``. The nominal die at that point reads 29.25 mV as
       before the pin; the band devices changed the mismatch draws.
   * - BR6
     - Rows left to the 433.92 MHz configuration depend on the carrier or
       the band.
     - low
     - The locked 915 MHz limits leave them to the 433.92 MHz band. No
       extra row was added. The replica loop, which the band switch loads,
       was run with ``band`` high at tt: 109.9 deg against 110.6 deg with
       it low (``signoff sim signoff/bucs.toml loop --corner tt -D
       setting=signoff/band915.spice``).
   * - BR7
     - The plan's figures for ``e`` and the code step do not agree.
     - low
     - The 0.58 mV step is at ``g`` and the 6-to-18 difference spans codes
       of the extracted core. Not reworked.
   * - BR8
     - Only tt figures are given for the other rows.
     - medium
     - The signoff run of ``signoff/bucs915.toml`` gives every corner: tt
       and fast meet every row, the slow corner fails as in BR1.
   * - BR9
     - The band pin during trim and in standby is not specified.
     - medium
     - The datasheet's trimming section says that ``band`` is set before
       the trim and that a part for both bands needs a code for each. The
       settle row at 915 MHz passed at every corner (5.94 us at slow).
   * - BR10
     - Model agreement at 915 MHz is shown at tt only.
     - low
     - Row model_agreement of ``signoff/bucs915.toml`` met at the three
       corners (figures in the datasheet).


Review of the two-core CI and the single threshold
--------------------------------------------------

A reader who had no part in them read the specification, the locked limits,
the plan, the design as it stood at fc40c7e and the next two changes (CI on
two cores, one threshold in both bands), on paper. Findings PR6 to PR8
concern the benches and CI and are covered below. PR9 to PR11 concern the
detection chain that follows the ladder in both bands, which is not built
yet; they stand in ``signoff/pending`` (plan_review_chain).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR6
     - A search stopped early can print a passing figure: the worst_high
       sample at ff, 1.32 V, -20 C ends on a bracket of 31.0 to 31.5 mV,
       whose lower end meets the row's 31 mV.
     - high
     - The trim bench prints the middle of the last bracket as the
       threshold. A search whose bracket has moved wholly above the rows'
       31 mV stops there, prints that bracket's middle (33 mV for 31 to
       35 mV) and says in its log that it stopped; it prints no bracket
       ends then. A final bracket of 31.0 to 31.5 mV reads 31.25 mV.
     - The trim bench on the fast corner at -20 C, sample 2 (row
       worst_high, open at 31.25 mV in the CI run) and the 915 MHz slow
       corner, whose dies stop above 31 mV; unit tests ceiling-1.x in
       ``tests/test_measure.tcl`` and search-1.6 to 1.8 in
       ``tests/test_trim.tcl``.
   * - PR7
     - A co-simulation expectation taken from the search's own transient
       cannot catch a search held by hysteresis (DR4).
     - medium
     - Each case's expected code comes from runs of the model with the
       code held, each started from standby with the 25 mV tone as the
       search applies it (``benches/cosim.tcl``, ``cosim::held``).
     - Row logic_cosim, every case (the seven cases return their expected
       codes); unit tests expected-1.x to 3.x in ``tests/test_cosim.tcl``.
   * - PR8
     - The CPU bars do not fit two cores.
     - high
     - Trials stop as soon as their answer is plain, a search stops above
       the 31 mV limit, the ramp starts nearer the thresholds, and the
       ramp, quiet, timing and OOK benches take trapezoidal steps tied to
       the carrier period (``doc/cpu.rst``). The early stops are checked
       against full-length trials at tt and slow in both bands (``make
       early-stops``, ``doc/early_stops.rst``). The budget is not met:
       ``cpu_budget`` stays in ``signoff/pending``.
     - ``doc/cpu.rst`` (clean-clone runs on eight and on two cores).

Review of the landed macro for one threshold in both bands
----------------------------------------------------------

The netlists, the 915 MHz analysis and its attempts were read, and the main
amplifier was run alone, self-biased at its trip (LR1 to LR6). The whole
macro was run from standby and through a supply ramp (LR7). The findings,
with what has been run on each so far:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The threshold follows the main amplifier's roll-off: its static
       gain over its gain at the carrier rises from the ss trim to the slow
       corner, 1.34 times at 433.92 MHz and 1.41 times at 915 MHz.
     - high
     - Not fixed yet. The held-distance runs split the threshold into
       ``c D + e`` again: ``c`` moves by at most 3.7% from each trim
       condition, and the rise sits in ``e`` (``doc/threshold.rst``, the
       chain at the carrier). The chain that holds ``e`` is not chosen.
     - ``make chain-gain`` and ``make held-distance`` (both settings);
       ``threshold_chain`` in ``signoff/pending``.
   * - LR2
     - The 433.92 MHz band holds by cancellation: the copy and rhigh shunt
       of the bottom current shrink ``D`` where the dynamic part grows,
       and the mismatch tails pay for it.
     - high
     - Not fixed. Rows worst_high, worst_point_mismatch and box_margin
       stay in ``signoff/pending``.
     - The CI runs' worst_high samples and ``make mismatch-worst``.
   * - LR3
     - The 915 MHz attempts changed the main amplifier's sizes only.
     - medium
     - Not fixed. Attempts on the stage itself (its load, bias or
       topology) are not recorded yet.
     - ``doc/attempts/thr_trimmed_915_slow.rst``; bucs915 rows in
       ``signoff/pending``.
   * - LR4
     - The BS-aid's charge cancellation sits in the integrator cell, on
       the core's nets ``b``, ``vh`` and ``vl`` (SR6).
     - low
     - Not moved. It moves with the core's redraw for the new chain.
     - ``threshold_chain`` in ``signoff/pending``.
   * - LR5
     - Model agreement fell to 2.34 mV at tt and fast (limit 3).
     - low
     - Not changed. The model follows the new chain once it is built.
     - Row model_agreement.
   * - LR6
     - The pin ratio at 915 MHz is read with a fixed 100 ps step, 1.8 to
       2.1% low.
     - low
     - Not changed: a step tied to the carrier moves every threshold in
       mV at the pin, and so waits for the new chain's records.
     - ``input_gain_step`` in ``signoff/pending``.
   * - LR7
     - Settling was read at code 16; low codes settle slowest. The
       integrator starts discharged: ``en`` high within 0.2 us of ``vdd`` up
       pulses ``dout``; within 20 ns, ``cd`` too.
     - low
     - Datasheet: 10 us; ``en`` low 1 us after ``vdd``.
     - No bench.
