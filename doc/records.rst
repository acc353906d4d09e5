Recorded runs
=============

These runs are made outside CI with the make targets named below. Every figure
comes from the schematic (transistors with estimated wire loads), nominal
devices without mismatch, and is the amplitude at the ``rfin`` pin.

Trimmed threshold drift with the code held
------------------------------------------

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

Trimmed threshold at the process corners
----------------------------------------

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

Standby exit under the reference tone
-------------------------------------

``make exit-tone`` trims at the typical corner (code 16, threshold 25.98 mV),
then raises ``en`` while a 25 mV tone is already applied and watches ``dout``
and ``cd`` for 6 us. ``dout`` made no edge and ``cd`` ended at 0 V, so at the
typical corner the generator's settling did not produce a false detection.
The run was made at one corner only, without mismatch, so it does not show that
a search leaving the tone on is safe. The trim search logic must still gate the
tone on only after ``en`` is high and the bias has settled.

Threshold recovery after a burst
--------------------------------

The recover bench trims at the corner's process, applies a 40 mV burst for
2 us from rest, leaves 1 us of silence and then applies 12.5 mV for 5 us, all
at the ``rfin`` pin with the flip-flop loads on the outputs. The run fails
unless ``dout`` rises during the burst and falls within the silence, so an
undetected burst can't read as a quiet output. The row ``recover`` then
counts the ``dout`` toggles under the 12.5 mV carrier. At the tt corner
(code 16) the bench reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 ps maximum step
     - 50 ps maximum step
   * - ``dout`` rise after the burst start (ns)
     - 17.24
     - 17.13
   * - ``dout`` fall after the burst end (ns)
     - 273.80
     - 273.89
   * - ``dout`` toggles under 12.5 mV
     - 0
     - 0
   * - Transient of the recovery deck alone (s)
     - 275
     - 453

The 50 ps column comes from the same deck, run again with the step halved.
The two ``dout`` waveforms differ by at most 76 mV, on the rising edge where
it moves 0.1 ns, and by less than 1 uV under the 12.5 mV carrier. The bench
therefore runs at 100 ps. Its whole run at tt, trim included, took 340 s
(``sim_s``).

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

The corners are kept in ``signoff/crossings/bucs_crossings.toml``, which
includes ``signoff/bucs.toml``. It must stay out of ``signoff/`` itself,
because ``make test`` runs ``signoff run`` on every configuration there. The
target runs loop, settle, standby, power, timing, quiet, trim and recover at
each corner with ``signoff sim`` and nominal devices (``--samples 0``), up to
one run per core. Each run writes its output, its log (``run.log``) and its
exit status under ``build/crossings/CORNER_BENCH``. At the end a table lists
every figure by bench and corner, and a run that failed or printed no
figures is listed as failed, which makes the target fail.

To repeat one run, name its log, for example
``make build/crossings/fast_low_supply_recover/run.log``. That run gave:

.. list-table::
   :header-rows: 1

   * - Figure at fast_low_supply
     - Value
   * - code
     - 17
   * - ``dout`` rise after the burst start (ns)
     - 16.65
   * - ``dout`` fall after the burst end (ns)
     - 237.02
   * - ``dout`` toggles under 12.5 mV
     - 0
   * - ``sim_s``
     - 360
