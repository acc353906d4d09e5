Attempts on the operating box
=============================

``make box`` runs the trim bench with nominal devices on the drawn core at
the four corners of 1.08 to 1.32 V and -20 to 85 C, for tt, sf and fs with
typical passives and ss and ff with both passive corners. Its bar is every
point inside 20 to 31 mV with 1.5 mV to spare (21.5 to 29.5 mV) and none
latched. Each attempt below is a complete circuit, drawn, checked by DRC and
LVS and extracted, and run through the whole box unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - No.
     - Circuit
     - Box (mV)
     - Outcome
   * - 0
     - 8c494c5: main amplifier at L 0.5 um, copy 1/4 um in series with
       the bottom resistor, rhigh in the reference halves, B 3 mV, step
       1.07 mV at ``g``
     - 19.75 to 32.25 (``make crossings``, five points only)
     - Two misses, one point latched
   * - 1
     - Main amplifier and replica at L 0.35 um, reference all rppd, B
       4 units (4 mV), copy and step as in 0
     - 20.75 to 31.75 on 20 points (the other eight runs were lost to a
       second run clearing the folder)
     - One miss (fs, 1.32 V, -20 C), five thin. The cold points read
       3.5 to 7.5 mV above the hot ones: the copy's triode resistance
       gives ``D`` a negative temperature coefficient
   * - 1a
     - As 1, with 60 kohm of the bottom resistor in rhigh for a positive
       temperature coefficient
     - slow 29.75, fast 30.75, ss 1.08 V 85 C 25.75, ff 1.32 V -20 C
       29.25 (five points)
     - Hot points rose by 2.5 to 3 mV, cold ones fell by 1 mV at most.
       Dropped
   * - 2
     - As 1, with the copy at 0.3/2 um and a 134 kohm rhigh shunt from
       its drain to ``vss``, spread resistor 76 units (step 0.58 mV), B
       6 units (3.5 mV)
     - 22.75 to 29.25
     - Every point inside the bar, none latched. The span is about
       +-16 mV at the pin (review finding OR3). This is the circuit that
       stands (commit 7d5fc3c)
   * - 3
     - As 2, with the spread resistor at 48 units (step 0.76 mV, span
       about +-22 mV), B 5 units (3.8 mV) and the reference halves
       re-centred
     - 23.75 to 30.25
     - None latched, three thin points at 1.32 V, -20 C. In the signoff
       run of bd85c1f one of the five mismatch samples at the fast corner
       read 31.25 mV (row thr_trimmed, limit 31 mV), because a die can
       trim up to 1.4 mV above 25 mV with the coarser step. Dropped; the
       same five seeds on circuit 2 read 25.25 to 29.25 mV
   * - 4
     - As 2, with slicer D a Schmitt trigger and the BS-aid's gate charge
       cancelled by half-size copies of its devices in the integrator
       (``doc/failures.rst``, "dout held at mid-rail")
     - 23.25 to 29.75
     - None latched, one thin point (ff, worst-case passives, 1.32 V,
       -20 C, 29.75 mV). Every process's nominal die now trims up to two
       codes higher, and at tt it lands 1 mV higher within the step
       (26.19 against 25.19 mV at the trim condition). The
       generator's operating points predict no better than 29.69 mV at
       that point from a narrower copy, a longer copy or another shunt
       length, because each of them raises ss, 1.08 V, -20 C as much as
       it lowers the cold high-supply points. In the signoff run of
       f0dff48 the CI samples read 24.68 to 29.75 mV at the locked corners
       and up to 30.75 mV in worst_high, against 29.25 and 29.75 mV
       before. At the ff process with best-case passives and code 19, the
       Schmitt trigger lowers the threshold by 1.06 mV at 27 C and 1.2 V
       and by 0.84 mV at 1.32 V and -20 C, because the former slicer's
       mid-rail region cost more overdrive at the trim condition, so it
       adds about 0.2 mV to that point against the trim condition. The
       cancellation moves neither, because a die decides before ``doutb``
       switches (nominal devices, thresholds bisected to 0.1 mV at the
       pin). The rest of the rise is where the trim lands within its
       step. This is the circuit that stands
   * - 5
     - As 4, with a 15 um rhigh strip (1 um wide) in series at the foot of
       the bottom resistor, drawn (DRC clean, LVS match, 47,741 um2) and
       extracted
     - 24.75 to 30.25
     - None latched, six thin points, every one at 1.32 V. The rhigh
       strip did what it was for: the cold and hot points at 1.32 V now
       read the same (29.25 and 29.25 mV at tt, 30.25 and 30.25 mV at ff).
       But the foot raised the bottom resistance, so every die trimmed
       five to six codes higher (tt at code 23 instead of 18), where the
       rest distance and its supply term are larger, and all points at
       1.32 V rose by 0.5 to 1.5 mV. The generator's operating points at a
       fixed code had not shown that shift. Eleven of 30 samples of
       ``make mismatch-worst`` finished before the run was stopped, at
       24.25 to 30.75 mV. Dropped
   * - 6
     - As 5, with the lower reference half 13.7 um instead of 10.02 um
       long, so that the rest distance at code 18 is that of circuit 4
       again (14.83 mV at tt by the generator's operating point); drawn
       (DRC clean, LVS match) and extracted
     - 23.75 to 29.75
     - None latched, two thin points (ff with worst-case passives at
       1.32 V, 29.75 mV at -20 C and at 85 C). The dies trim within one
       code of circuit 4. Against circuit 4 the ss points at 1.08 V and
       -20 C fell by 1 mV and ff with best-case passives at 1.32 V, -20 C
       by 0.5 mV, but the hot points at 1.32 V rose by 1 mV, so ff with
       worst-case passives is thin at both ends of the temperature range.
       ``make mismatch-worst`` read 23.75 to 31.25 mV on 29 samples, one
       above 31 mV (code 31, the top of the range), against three on
       circuit 4. Not adopted

Circuit 2 met the box's bar. Circuit 4 misses it by 0.25 mV at one point,
and stands because circuit 2 held ``dout`` at mid-rail for a carrier at the
threshold, which the flip-flop behind it can't resolve. The miss stands in
``signoff/pending`` under box_margin. Both circuits pay with the code
span, about +-16 mV at the pin against the specification's "about +-31 mV",
which stands in ``signoff/pending`` under trim_span. The cold points come
closest to the top of the bar: at high supply because the copy adds to the
supply slope of ``D``, and at ss and low supply because the main amplifier
slows there. A rest distance with a small positive temperature coefficient
would lower both. Circuits 5 and 6 gave the rest distance that
coefficient with an rhigh foot on the bottom resistor. The cold and hot
points at 1.32 V came together, but rhigh lifts the hot points more than it
lowers the cold ones, as circuit 1a showed, so ff with worst-case passives
stays at 29.75 mV. What is left to try is a smaller supply slope of the
rest distance at high supply, which the copy in the bottom current sets.
