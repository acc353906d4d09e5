The 915 MHz band
================

BUCS serves a 915 MHz carrier on the same macro, selected by the band pin.
With band high, a resistor beside the ladder's lower inner reference half
shifts the code string so that the 915 MHz trim lands near the mid code.
Everything else is shared: the main amplifier, the BS-aid, the buffer, the
integrator, the slicers, the trim search and the drawn core, which stays one
leaf. The configuration ``signoff/bucs915.toml`` judges the locked rows of
``signoff/bucs915.limits.toml`` on this setting, with every bench reading
its carrier and the band pin's level from ``signoff/band915.spice``.

What 915 MHz changes
--------------------

The threshold is ``c D + e`` (``doc/threshold.rst``): ``D`` is the rest
distance at ``g`` and ``e`` the extra carrier that the main amplifier needs
to slew ``o`` across the buffer's trip within a cycle. The carrier moves the
terms as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Term
     - At 915 MHz
   * - Input divider
     - Cfb's coupling rises a little, ``g`` over ``rfin`` is 0.90 against
       0.83 at 433.92 MHz (trim bench, tt, extracted core)
   * - Dynamic part ``e``
     - The half cycle is 0.55 ns, so the main amplifier, whose drive into
       ``o`` sets the slew, needs about 10 mV more at the pin at tt. The
       trim returns this to ``D``: without the band pin the 915 MHz tone
       trims a tt die to code 6 instead of 18 (``D`` 7.9 mV at ``g``
       instead of 13.7 mV)
   * - Supply and temperature term of ``e``
     - Grows with the carrier. At ss the amplifier's devices run near
       their threshold at 1.08 V and -20 C, and the threshold rises far
       more than at 433.92 MHz
   * - Rest distance ``D``, step, hysteresis B
     - Set by the ladder, so they do not depend on the carrier. The band
       offset lowers the code step from 0.58 to 0.52 mV at ``g``
   * - Integrator, slicers, cd filter
     - Follow the envelope, so they do not depend on the carrier

The held-rest-distance runs below (``vl`` made from the replica's ``vm`` by
a controlled source 8 mV below it, B 3.5 mV, schematic core with 14 fF on
``o`` in place of the extraction, 915 MHz, 0.5 mV bisection) show the supply
and temperature term of ``e`` at ss, between the trim condition and the slow
corner. These exploration runs were made on copies of the circuit while
designing and are not make targets.

.. list-table::
   :header-rows: 1

   * - Main amplifier
     - tt, 1.2 V, 27 C (mV)
     - ss, wcs, 1.2 V, 27 C (mV)
     - ss, wcs, 1.08 V, -20 C (mV)
     - Rise at ss (mV)
   * - As drawn (32 um over 8 um, L 0.35 um)
     - 25.04
     - 35.98
     - 52.93
     - 16.95
   * - L 0.25 um
     - 21.76
     - 31.06
     - 50.20
     - 19.14
   * - 1.5 times wider
     - 22.70
     - 32.07
     - 47.31
     - 15.24
   * - Twice as wide
     - 21.91
     - 30.51
     - 44.96
     - 14.45
   * - Half as wide
     - 34.34
     - not run
     - 71.52
     -
   * - As drawn, without the 14 fF on ``o``
     - 19.57
     - 27.23
     - 40.35
     - 13.13

At 433.92 MHz the same rise is about 7 mV. The window of 20 to 31 mV
leaves about 6 mV above the trimmed 25 mV, so no width, length or load of
the main amplifier in reach holds the slow corner at 915 MHz. The band pin
therefore does the one thing that it can do without cost to the 433.92 MHz
band: it keeps the trim near the mid code, so that the mismatch spread has
codes on both sides at the typical and fast corners. The attempts on the
slow corner are in ``doc/attempts/thr_trimmed_915_slow.rst``.

Band offset
-----------

The ladder's lower inner reference half (``xrefdownh``, 22.48 um of rppd)
gets a 26 um rppd strip (``xrband``, 6.75 kohm) beside it through a 60 um
switch (``xsband``), the size of the segment switches. The switch's gate is
driven from the band pin by two small inverters on the ladder's cut supply,
so the gate falls in standby like the segment gates. With band low the
switch is off and every code's operating point is as before (schematic, tt,
all 32 codes to 0.01 mV). With band high the code string moves 5.7 mV at
``g`` at the mid code (schematic, tt), about ten code steps.

.. list-table::
   :header-rows: 1

   * - Run (trim bench, nominal devices, extracted core)
     - tt: code, mV
     - fast: code, mV
     - slow: code, mV
   * - 915 MHz, band low
     - 6, 25.81
     - 10, 25.75
     - 2, 32.25, latched
   * - 915 MHz, band high
     - 16, 25.75
     - 21, 25.75
     - 12, 36.75, latched
   * - 433.92 MHz, band low
     - 18, 26.19
     -
     -

At tt with band high, the rest of the channel at 915 MHz reads: no bit
error in the OOK bench, no toggle under the 12.5 mV carrier, detect
0.161 us, release 0.472 us, no toggle in the recovery run, settle 3.69 us,
active power 336.6 uW, standby power 3.05 nW and a model error of 1.41 mV
(``signoff sim signoff/bucs915.toml BENCH --corner tt``, extracted core).
The signoff run of the configuration gives every corner.

Over the operating range
------------------------

The locked corners are not the 915 MHz setting's worst points. ``make box
BAND=915`` (``doc/records.rst``) trims a nominal die at each process and
passive corner with the 915 MHz tone and bisects it at the four corners of
1.08 to 1.32 V and -20 to 85 C. At 1.32 V every process reads 23.75 to
25.75 mV, because the supply term of the slew's overdrive works the other
way there. At 1.08 V and -20 C the tt, sf and fs dies read 31.75 to
32.75 mV, and the ss dies latch at 1.08 V at both temperatures. The supply
and temperature term that the held-rest-distance runs above show at ss
is present at every process in this band: the tt die's threshold rises
7.0 mV from the trim condition to 1.08 V and -20 C, where the 433.92 MHz
setting's rises by less than 0.1 mV. A band setting that also raised the
main amplifier's drive at low supply would be needed to hold the whole
range at 915 MHz; the drive that the held-rest-distance runs found in reach
(twice the width) takes back only about 2.5 mV of the 17 mV at ss.

The replica loop does not depend on the carrier, but the band switch loads
the ladder: the loop reads 110.6 deg with ``band`` low and 109.9 deg with it
high at tt (``benches/loop.sp``, schematic of the generator).
