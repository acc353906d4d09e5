Attempts on the worst point under mismatch
==========================================

``make mismatch-worst`` trims 30 fixed-seed mismatch samples at fs with
typical passives and bisects each at 1.32 V and -20 C, the box point of
least margin that the trim bench reaches. Its bar is every sample inside 20
to 31 mV and none latched. The samples are the same 30 seeds in every
attempt, though a circuit change redraws the mismatch of every device that
follows the change in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Circuit
     - Samples (mV)
     - Outcome
   * - 1
     - Commit 7d5fc3c: step 0.58 mV at ``g``, B 6 units, plain inverter
       as slicer D (circuit 2 of ``doc/attempts/box_margin.rst``)
     - 25.75 to 31.75, 28 of 30 inside
     - Samples 8 (code 26, 31.25 mV) and 30 (code 29, 31.75 mV) above
       31 mV, none latched
   * - 2
     - As 1, with slicer D a Schmitt trigger and the BS-aid's kick
       cancelled (circuit 4)
     - 26.75 to 31.25, 27 of 30 inside
     - Samples 8 (code 28), 19 (code 27) and 30 (code 30) read 31.25 mV
       (bracket 31.0 to 31.5 mV), none latched
   * - 3
     - As 2, with a 15 um rhigh foot on the bottom resistor (circuit 5)
     - 24.25 to 30.75 on the 11 samples that finished
     - Stopped, because the box of the circuit rose at 1.32 V (six thin
       points) and the dies trimmed five codes higher
   * - 4
     - As 3, with the lower reference half lengthened from 10.02 to
       13.7 um, so that dies trim within one code of circuit 4 (circuit 6)
     - 23.75 to 31.25 on 29 samples (the 30th was stopped unfinished)
     - Sample 24 (code 31) reads 31.25 mV, none latched. Its box has two
       thin points at ff, worst-case passives, 1.32 V, so it was not
       adopted

Every miss trimmed far up the code range. A die that trims high carries the
largest rest distance, and the copy in the bottom current gives the rest
distance a supply slope of about 18% for 10% of supply, against 10% for
plain resistors (``doc/threshold.rst``), so these dies gain most at 1.32 V.
The third attempt gave the rest distance a positive temperature
coefficient with an rhigh foot on the bottom resistor (circuit 5 of
``doc/attempts/box_margin.rst``). Eleven of its 30 samples finished before
the run was stopped, at 24.25 to 30.75 mV, none above 31 mV, but the box
of the same circuit rose at 1.32 V because every die trimmed five codes
higher, so it was dropped before the full run. The fourth re-centred the
reference halves of that circuit: one of its samples, at the top code,
read 31.25 mV, and its box rose at the hot, high-supply points of ff. The
miss stays listed with the standing circuit's three samples at 31.25 mV.

The band pin added a resistor, a switch and two drivers to the ladder, and
with them the mismatch draws of every sample changed. In the signoff runs
of 768689a, 9b25ff2 and 51eea36 the row worst_high (ff, best-case passives, 1.32 V,
-20 C, 5 samples) reads 27.25 to 31.25 mV, and its second sample, trimmed
to code 26, reads 31.25 mV with none latched. The nominal die there reads
29.25 mV at code 19 both before the pin (``make box``) and after it
(``signoff sim signoff/bucs.toml trim --corner fast --at temp=-20
--samples 0``), so the pin did not move the threshold; the new draws put a
die that trims high into the CI samples. It is the same tail as above, a
die far up the code range at high supply and cold, and it stands in
``signoff/pending`` as ``bucs:spec:worst_high``.
