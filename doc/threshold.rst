Threshold analysis
==================

The detect threshold of BUCS is the carrier amplitude at ``rfin`` at which
the core starts to pulse ``ob`` hard enough for the integrator to pull ``x``
past slicer D. It has a static part and a dynamic part:

* The static part is the rest distance ``D = vm - vl`` from the replica's trip
  to the rest bias, plus the buffer's trip referred to ``g``, divided by the
  coupling from ``rfin`` to ``g`` (0.82). The code moves ``vl`` and with it
  ``D``, and the trim search sets ``D`` for each die at 27 C and 1.2 V.
* The dynamic part is the extra amplitude that the main amplifier, the
  buffer and the integrator need to turn a swing that only just crosses the
  buffer's trip into ``ob`` pulses that discharge ``x`` within a carrier
  cycle.

Trim removes the process offset of both parts at 27 C and 1.2 V, so what the
row thr_trimmed sees is how each part moves from the trim condition to the
corner. Every figure on this page comes from the schematic with nominal
devices, at a held code, unless it says otherwise. The held-code bisections,
ramps and operating points were made while designing, with the procedures of
``scripts/bench.tcl`` run on copies of the circuit under change, and are not
make targets. The runs on the final circuit that are make targets are named
where they are used.

What moves in the first build
-----------------------------

The first build fed the ladder from ``vdd`` through fixed resistors, so ``D``
followed the supply by 10% over 1.08 to 1.32 V and did not move with
temperature. The trimmed threshold moved as follows (trim bench of the first
build, the runs of ``make drift`` and of the slow-corner attempts, recorded in
``doc/records.rst`` and ``doc/attempts/thr_trimmed.rst``):

.. list-table::
   :header-rows: 1

   * - Process
     - Condition against 27 C and 1.2 V
     - Change (mV)
   * - tt
     - 1.08 V
     - +0.22
   * - tt
     - 1.32 V
     - +1.02
   * - tt
     - -20 C
     - +0.31
   * - tt
     - 85 C
     - +1.04
   * - ss
     - 1.08 V
     - +3.76
   * - ss
     - -20 C
     - +0.43
   * - ss
     - 1.08 V and -20 C (slow corner)
     - +5.07
   * - ff
     - 1.32 V and 85 C (fast corner)
     - about +2.5

Removing the supply term of ``D`` (about 1.9 mV at the pin for 10% of
supply) from these changes leaves the dynamic part: about +2.1 mV at tt and
1.08 V, -0.9 mV at tt and 1.32 V, +5.7 mV at ss and 1.08 V and +7.0 mV at
the slow corner. It grows where the devices have little overdrive, and it
tracks the inverse of the crowbar current of an inverter at its trip. That
current (replica inverter at its own trip, operating point) is:

.. list-table::
   :header-rows: 1

   * - Condition
     - tt (uA)
     - ss (uA)
     - ff (uA)
   * - 27 C, 1.2 V
     - 45.9
     - 31.7
     - 63.9
   * - 27 C, 1.08 V
     - 29.1
     - 18.5
     -
   * - 27 C, 1.32 V
     - 66.8
     -
     - 88.7
   * - -20 C, 1.2 V
     - 45.2
     - 30.1
     -
   * - 85 C, 1.2 V
     - 47.3
     -
     - 63.8
   * - -20 C, 1.08 V (slow)
     -
     - 16.2
     -
   * - 85 C, 1.32 V (fast)
     -
     -
     - 85.6

A fit of the form ``k/I`` to the dynamic part gives k of about 680 mV uA at
tt and 1000 mV uA at ss, referred to the main amplifier's current (four
times the replica's).

Where the dynamic part sits
---------------------------

A slow amplitude ramp (5 to 40 mV over 4 us, ss process, code 13, first
build) was run at 27 C and 1.2 V and at the slow corner, with ``o``, ``ob``
and ``x`` recorded over windows of 20 carrier cycles. The main amplifier's
swing at ``o`` grows by 17 to 18 mV for each mV at the pin in both runs, so
the main amplifier is as fast at the slow corner as at the trim condition.
The difference is in the stages after it. At 1.2 V, ``ob`` reached 0.58 V
once ``o`` dipped to 0.54 V (0.45 vdd). At the slow corner, ``ob`` reached
0.60 V only once ``o`` dipped to 0.42 V (0.39 vdd), 70 mV further, because
the first buffer stage's p-device has little overdrive there. 70 to 90 mV at
``o`` is the 4 to 5 mV at the pin that the slow corner adds.

A first buffer stage three times wider was tried in the same ramp. It loaded
``o`` more than it gained, so the whole threshold rose by about 2 mV at both
conditions and the rise at the slow corner stayed at 4.5 to 5 mV. A faster main amplifier would not help
either, since the main amplifier is not the stage that slows.

Remedy
------

Three candidates were weighed against these figures:

* A supply- and temperature-compensated reference for ``D`` removes the
  static supply term but leaves the whole dynamic rise: +7 mV at the slow
  corner.
* ``D`` proportional to a copy of the replica's current falls 49% at the
  slow corner, which cancels the dynamic rise, but rises 45% at tt and
  1.32 V and 34% at the fast corner, where the dynamic part does not grow.
  That puts +3 to +4 mV on the fast corner.
* A faster main amplifier does not reach the stage that slows.

The chosen generator takes the first two in the proportions that the
figures ask for. The rest distance follows the current that leaves the
bottom of the reference string (about 7 kohm times that current). That
current flows through a resistor in series with a copy of the replica's
n-device (``xcopy``, gate at ``vm``, 1u over 4u). Where the replica's current
is high the copy is in triode and the resistor sets the current, so ``D``
follows the supply as before. Where the replica's current falls below the
level of the ss process at 1.2 V, the copy saturates and cuts the current, so
``D`` falls with the overdrive that the buffer lacks. Half of each reference
half is rhigh (-0.23 %/K), which gives ``D`` a negative temperature
coefficient against the detector's slowing when hot, in place of the flat
one of rppd.

Operating points of the new generator at the mid code (``vm - vl`` in mV):

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss
     - ff
   * - 27 C, 1.2 V
     - 13.20
     - 13.53
     - 12.58
   * - 27 C, 1.08 V
     - 10.56
     - 10.17
     -
   * - 27 C, 1.32 V
     - 15.59
     -
     -
   * - 85 C, 1.2 V
     - 11.86
     -
     -
   * - -20 C, 1.2 V
     -
     - 15.18
     -
   * - -20 C, 1.08 V (slow)
     -
     - 11.35
     -
   * - 85 C, 1.32 V (fast)
     -
     -
     - 13.45
   * - 85 C, 1.08 V
     -
     -
     - 9.37

Note that the copy makes ``D`` depend on a transistor's current near its
knee, so its mismatch moves the drift from die to die. At 1u over 4u its
threshold sigma is about 2 mV, about 3% of its current, which is about
0.4 mV at the pin at the slow corner.

Bistability at the threshold
----------------------------

The first build drove the BS-aid from ``y``, the second buffer stage. Near
the threshold ``o`` dips below the buffer's trip for only part of a carrier
cycle, ``y`` never fell below about 0.7 V, and the BS-aid's p-device, whose
source sits at ``vh``, never conducted. The BS-aid also loaded the ladder
through its 20 kohm divider, so ``vh - vl`` fell from 29 mV to 20 mV while a
28 mV carrier was detected.

The BS-aid is now a plain inverter between ``vh`` and ``vl`` driven from
``doutb``, the complement of ``dout``. It steps ``b`` from ``vl`` to ``vh``
exactly when the detector decides, however short the buffer's pulses are. The
step B = ``vh - vl`` (4 mV at ``g`` in this analysis, 3 mV in the drawn core
for the reason in ``doc/failures.rst``, about 0.27 of ``D`` at the mid code)
lowers the threshold once ``dout`` rises by about 6.7 mV at the pin, taken
from the measured 1.68 mV a code (1 mV at ``g``), so the carrier is held with
margin and ``dout`` does not chatter. B is kept small so that the hold
threshold (detect threshold less about 6.7 mV) stays above the 12.5 mV quiet
level for a die trimmed low and moved to a locked corner, so that a carrier
left at 12.5 mV after a burst still releases. Both rails lie below the main
amplifier's trip, so with no carrier ``ob`` stays low, ``dout`` falls, and the
rest state is the only stable one. The inverter draws no current from the
ladder, so ``vh - vl`` keeps its value while a carrier is detected, apart
from a dip while ``b`` steps (``doc/records.rst``). The second
buffer stage, which only fed the BS-aid, is gone.

The trimmed threshold
---------------------

Bisection at a held code (code 13 at ss, 17 at ff), at 27 C and 1.2 V and
at the corner, on the generator while it was tuned (B then 7 mV, reference
halves equal):

.. list-table::
   :header-rows: 1

   * - Corner
     - At 27 C, 1.2 V (mV)
     - At the corner (mV)
     - Change (mV)
   * - slow
     - 20.84
     - 21.86
     - +1.02
   * - fast
     - 21.19
     - 21.92
     - +0.73

On the final circuit (commit 1fb20b2) the 30 mismatch samples of
``make mismatch-slow`` read 25.19 to 27.81 mV at the slow corner, and the
signoff run's figures are in the README. The threshold moves 1.68 mV a code
at the pin (bisection at codes 16 and 24 at tt: 26.18 and 39.59 mV), so the
code spans about plus and minus 26 mV.

Drift budget
------------

.. list-table::
   :header-rows: 1

   * - Error after trim, at the pin
     - Budget (mV)
     - Measured (mV)
   * - quantisation, one-sided above 25 mV
     - 0 to +1.7
     - 1.68 a code
   * - nominal drift to the slow corner
     - -2 to +2.5
     - +0.5 to +1 (held code)
   * - nominal drift to the fast corner
     - -2 to +2.5
     - +0.7 to +1 (held code)
   * - spread of the drift over mismatch (copy, the die's own code,
       replica against main amplifier), 3 sigma
     - +-2
     - sigma 0.66 over 30 samples at slow, quantisation included
   * - measurement (bisection step)
     - +-0.5
     - 0.5 at the slow and fast corners, 0.375 at tt
   * - Result
     - 20.5 to 30.7
     - 25.19 to 27.81 at slow (30 samples)

Crossings
---------

The shape of the rest distance was chosen for the locked corners, where low
supply comes with cold and high supply with hot. Taken one at a time at tt,
the supply moves the trimmed threshold by about -3.4 and +3.0 mV over 1.08 to
1.32 V, and the temperature by +2.6 and -2.6 mV over -20 to 85 C
(``make drift``). The supply term comes from ``xcopy``: even in triode its
resistance falls as ``vm`` rises with the supply, so the bottom current rises
about 17% for +10% of supply. The temperature term is the rhigh in the
reference string, which the fast corner needs because the supply term
pushes the other way there.

At the two crossings where the terms add, the threshold leaves the range:
31.94 mV at ff, 1.32 V, -20 C and 19.19 mV at ss, 1.08 V, 85 C
(``make crossings``, nominal devices). Less rhigh moves margin from the fast
corner to these crossings. By an estimate from the operating points above,
not a run, a quarter of each half in rhigh instead of a half would bring the
two crossings to about 30.6 and 20.7 mV and the fast corner's nominal drift
to about +2.2 mV. The remedy that serves both is a rest distance with a
smaller supply slope, which needs a bottom current that does not follow
``vm`` in triode, and it is not built yet. Both misses are listed in
``signoff/pending``.

Changes to the plan
-------------------

These changes replace the parts of the plan that they name. Everything else
(ports, corners, stimulus rules, trim search, model, layout) is unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
   * - Vh/Vl generator
     - The ladder is fed from the cut supply through 196.8 kohm (rppd) at the
       top, as before. At the bottom, 154 kohm (rppd) in series with
       ``xcopy`` (sg13_lv n-device, 1u over 4u, gate at ``vm``, source at
       vss) returns the current. The reference halves (9.6 and 11.2 kohm) are
       half rppd and half rhigh. The code string is unchanged (0.2 uA, 1 mV
       a code at ``g``). ``vl`` is the rest bias, about 15 mV below ``vm`` at
       the mid code. ``vh`` is tapped 20 kohm above ``vl`` inside the former
       spread resistor, so ``vh - vl`` = B = 4 mV and both rails lie below
       the main amplifier's trip. Decoupling (1.5 pF on each rail) and the
       replica are unchanged. Supply current about 3 uA plus the replica.
   * - BS-aid
     - A plain inverter (4u p-device with source and well at ``vh``, 1u
       n-device with source at ``vl``, L 0.13u) whose output is ``b`` and
       whose input is ``doutb``. No resistors. The rest-state pull of the plan is the
       n-device itself, on whenever ``dout`` is low. In standby ``dout`` is
       low, so ``b`` is parked at ``vl``, which falls to ground with the
       ladder's cut.
   * - Output buffer
     - One inverter, ``o`` to ``ob`` (header cut 4u, p-device 2u, n-device
       1u, L 0.13u). The second stage and ``y`` are removed.
   * - Integrator and slicers
     - Adds one inverter (0.5u, 0.5u, footer cut 0.5u gated by ``en``) from
       ``dout`` to ``doutb``, which drives the BS-aid.
   * - Threshold budget
     - The budget rows "Va0 over supply" and "Va0 over temperature" and the
       rule of at most 4% supply and temperature sensitivity for Va0 are
       replaced by the drift budget above, on the whole trimmed threshold
       from 27 C and 1.2 V to each locked corner. The rest distance is
       chosen to move against the dynamic part rather than to stay fixed.
