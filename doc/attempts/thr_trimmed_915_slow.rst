Attempts on the 915 MHz threshold at the slow corner
====================================================

Row thr_trimmed of ``signoff/bucs915.toml`` asks for 20 to 31 mV at the slow
corner (ss, worst-case passives, 1.08 V, -20 C) after the die is trimmed at
ss, 27 C and 1.2 V with a 25 mV, 915 MHz tone. Each attempt below is one run
of the trim bench at the slow corner with nominal devices (``signoff sim
signoff/bucs915.toml trim --corner slow --samples 0``), on the working tree
of commit a4e4040 with the band pin added. The typical corner is given
beside it, because the trim moves the rest distance with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 20 20 20

   * - No.
     - Circuit
     - Core
     - tt: code, mV
     - slow: code, mV
   * - 0
     - The 433.92 MHz ladder, no band pin
     - Extracted
     - 6, 25.81
     - 2, 32.25, latched
   * - 1
     - Band pin high: xrband beside the lower inner reference half
       (the adopted circuit)
     - Extracted
     - 16, 25.75
     - 12, 36.75, latched
   * - 2
     - As 1, on the schematic core, which leaves out every wiring
       capacitance of the drawn core (14 fF on ``o`` among them)
     - Schematic
     - 24, 25.94
     - 17, 32.25
   * - 3
     - As 2, with the main amplifier twice as wide (64 um over 16 um,
       header and footer doubled)
     - Schematic
     - 24, 26.18
     - 18, 31.75

No attempt meets the row. Attempts 2 and 3 bound what a redrawn core could
reach: even with no wiring load on ``o`` and ``g`` and twice the drive, the
slow corner reads 0.75 mV over the limit. The reason is the main amplifier's
speed at ss, 1.08 V and -20 C, where both devices of the inverter run near
their threshold at the trip. ``doc/band915.rst`` gives the held-rest-distance
runs behind this. Attempt 1 is adopted, because it keeps the trim near the
mid code at the typical and fast corners, and the row stays pending with its
best figure on the drawn core, 36.75 mV.

Where it stands
---------------

In the clean-clone signoff run of 51eea36 the slow corner of
``signoff/bucs915.toml`` reads 33.25 mV with the die latched for the second
mismatch sample, and the other four find no threshold up to 35 mV (three
4 mV brackets from 23 mV). The best figure stays the 31.75 mV of the
schematic core with the main amplifier twice as wide. ``make box
BAND=915`` shows that the miss is not the slow corner's alone: at 1.08 V
and -20 C the tt, sf and fs dies read 31.75 to 32.75 mV too
(``doc/records.rst``). A fix needs more drive in the main amplifier at low
supply in the 915 MHz setting, which none of the four attempts reached.
