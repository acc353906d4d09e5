Attempts on thr_trimmed at the slow corner
==========================================

The row thr_trimmed asks for 20 to 31 mV at every corner and under mismatch.
The trim bench of the signoff run met it on 14 of 15 runs and read 31.31 mV at
the slow corner, mismatch sample 2. Each attempt below was made on a copy of
the design with a probe bench that holds code 13 at the ss process and
bisects the threshold twice, at the trim condition (27 C, 1.2 V) and at the
slow corner (-20 C, 1.08 V), with nominal devices, on the schematic. The figure of merit is the
rise between the two, which was 5.07 mV for the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 45 15 15 15

   * - No.
     - Change
     - At 27 C, 1.2 V (mV)
     - At the slow corner (mV)
     - Rise (mV)
   * - 0
     - Design as it stands
     - 24.91
     - 29.98
     - 5.07
   * - 1
     - First buffer stage trips 70 mV higher (p-device 4 um, n-device
       0.5 um), so ``o`` needs to slew less far
     - 22.62
     - 28.19
     - 5.57
   * - 2
     - Bisection trials of 2 us instead of 1.2 us, to rule out detection
       latency at the slow corner
     - 24.91
     - 29.98
     - 5.07
   * - 3
     - Sharper buffer (first stage 6 um over 1.5 um, second stage with a
       2 um n-device), which makes ``y`` swing to ground at threshold so
       the BS-aid fires
     - 25.08
     - 30.45
     - 5.37
   * - 3a
     - Both buffer stages at twice their width
     - 26.44
     - 31.30
     - 4.86

None of the attempts moved the rise by more than 0.5 mV, so the design
stays as it is and the row stays in ``signoff/pending`` with its measured
figure. A DC run at the ss process (code 13) shows that the static distance
from ``vl`` to the buffer's switching point falls by 1.4 mV from 1.2 V to
1.08 V, so the rise is in the main amplifier's dynamic overdrive at low
supply. The remaining candidates change the architecture and need the design
review again: a Va0 that falls with the main amplifier's drive (fed from a
scaled replica current instead of the supply), or a main amplifier with more
current at the slow corner.

Outcome
-------

The attempts above pointed to the architecture. A ramp at ``o``, ``ob`` and
``x`` then placed the rise in the buffer and integrator rather than the main
amplifier, and the generator was changed so that the rest distance falls
where the replica's current falls (``doc/threshold.rst``). On that circuit
(commit 1fb20b2) the trim bench read 25.94 to 27.06 mV at the slow corner
and 25.94 to 28.19 mV at the fast corner over the five mismatch samples of
the row, and 25.19 to 27.81 mV over 30 samples at the slow corner
(``make mismatch-slow``), so the row is met and no longer pending.
