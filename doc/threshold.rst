Threshold analysis
==================

The detect threshold of BUCS is the carrier amplitude at ``rfin`` at which
the core starts to pulse ``ob`` hard enough for the integrator to pull ``x``
past slicer D. The trim search sets it just above 25 mV at 27 C and 1.2 V,
once for each die, and the row thr_trimmed asks that it stays within 20 to
31 mV at every point of the operating range: every process, 1.08 to 1.32 V
and -20 to 85 C. This page shows what moves it, what the design does about
each term, and what is left.

Two parts
---------

The threshold has a static part and a dynamic part:

* The static part follows the rest distance ``D``, the distance from the
  rest bias ``vl`` to the main amplifier's trip, at ``g``. The code moves
  ``vl`` and with it ``D``.
* The dynamic part ``e`` is the extra amplitude that the main amplifier
  needs to slew ``o`` across the buffer's trip within a carrier cycle, hard
  enough for ``ob`` to discharge ``x``.

Held-code bisections with an ideal rest distance (``vl`` made from the
replica's ``vm`` by a controlled source, schematic with 14 fF more on ``o``
in place of the extraction, 0.3 mV bisection) give, at the typical corner,
13.47 mV at ``D`` = 6 mV and 24.09 mV at ``D`` = 12 mV. So

    threshold = c D + e,  c = 1.77,  e = 2.85 mV

and at 1.08 V and -20 C, c = 1.82 and e = 6.3 mV. The slope c hardly moves
over the range (1.72 to 1.93 in every run), so what moves the threshold is
``e`` and whatever ``D`` does. The trim takes out both at 27 C and 1.2 V,
and what thr_trimmed sees is how each moves from there.

These exploration runs were made while designing, with the procedures of
``scripts/bench.tcl`` run on copies of the circuit under change. They are
not make targets. The figures of the drawn design come from the make
targets named below.

What the dynamic part does
--------------------------

With ``D`` held at 12 mV, the threshold moves as follows from each process's
own 27 C and 1.2 V point (main amplifier at L 0.5 um, the design of
8c494c5):

.. list-table::
   :header-rows: 1

   * - Process
     - At 27 C, 1.2 V (mV)
     - 1.08 V, -20 C
     - 1.08 V, 85 C
     - 1.32 V, -20 C
     - 1.32 V, 85 C
   * - tt
     - 24.09
     - +4.06
     - +3.12
     - -2.50
     - -1.88
   * - ss
     - 29.72
     - +7.50
     - +5.31
     - -4.69
     - -3.44
   * - ff
     - 20.66
     - +2.19
     - +1.88
     - -1.56
     - -0.94
   * - sf
     - 23.47
     - +3.12
     - +2.81
     - -2.19
     - -1.56
   * - fs
     - 24.72
     - +4.69
     - +3.75
     - -2.81
     - -1.56

The dynamic part is mostly a supply term. It grows where the main
amplifier's current falls (low supply, slow n-devices) and moves only about
1 mV over temperature. It also sets the process offset that the trim must
take from ``D``: an ss die needs ``D`` 3 mV smaller than a tt die, and that
is what left the first design no room for hysteresis at the slow corner.

Several changes were tried on the same probe:

.. list-table::
   :header-rows: 1

   * - Change
     - tt at 27 C, 1.2 V (mV)
     - ss at 27 C, 1.2 V (mV)
     - ss, 1.08 V, -20 C, rise (mV)
   * - Design of 8c494c5
     - 24.09
     - 29.72
     - +7.50
   * - Buffer without its header cut
     - 23.78
     - 29.09
     - +7.50
   * - Integrator pull-up three times higher, so ``ob`` needs a third of
       the charge
     - 23.47
     - 28.78
     - +6.88
   * - 14 fF less on ``o`` (the extraction's share)
     - 21.28
     - 25.03
     - +5.63
   * - Main amplifier 1.5 times wider
     - 30.03
     - 35.66
     - +6.87
   * - Main amplifier and replica at L 0.35 um
     - 20.97
     - 25.34
     - +6.88

Neither the buffer nor the integrator is the stage that slows. The main
amplifier is: its own gate and Miller load set how much of the pin reaches
``g`` (a wider amplifier loses more than it gains), and its drive into ``o``
sets the slew. A shorter gate lowers the dynamic part by 3 to 4.4 mV at
27 C and 1.2 V and cuts the ss offset from 5.6 to 4.4 mV, which the trim
returns to ``D``. It barely changes the supply term.

What the rest distance does
---------------------------

``D`` is set by the ladder's currents through rppd units, so it follows the
supply by about 10% for 10% and is flat in temperature, except where a
device is in the current path. The first generator put a copy of the
replica's n-device (``xcopy``) in series with the bottom resistor and made
half of each reference half rhigh. Operating points at the mid code (``D``
against its value at 27 C and 1.2 V, same process):

.. list-table::
   :header-rows: 1

   * - Generator
     - Process
     - 1.08 V, -20 C
     - 1.08 V, 85 C
     - 1.32 V, -20 C
     - 1.32 V, 85 C
   * - 8c494c5 (copy 1/4 um in series, rhigh in the reference)
     - tt
     - -10%
     - -29%
     - +31%
     - +7%
   * - Resistors alone (no copy)
     - tt
     - -10%
     - -9%
     - +10%
     - +13%
   * - Resistors alone (no copy)
     - ss
     - -10%
     - -10%
     - +11%
     - +13%
   * - Chosen: copy 0.3/2 um with a 134 kohm rhigh shunt
     - tt
     - -15%
     - -14%
     - +18%
     - +15%
   * - Chosen
     - ss
     - -22%
     - -15%
     - +21%
     - +18%
   * - Chosen
     - ff
     - -13%
     - -13%
     - +16%
     - +15%

The first generator's supply slope (about 30% for 10%) and the rhigh's
-0.2 %/K cancelled the dynamic part at the three locked corners and added
to it at the crossings. The needed law can be read from the table above:
with ``c`` near 1.8 and ``D`` near 13 mV, holding the threshold asks for
``D`` to fall 15% at tt and 1.08 V, 40% at ss and 1.08 V, -20 C, and 9% at
ff and 1.08 V, and to rise 8%, 25% and 6% at 1.32 V. No single resistor
ratio has a supply slope that depends on the process like that. An
estimate from these operating points and the box of an intermediate design
(the copy in series, all-rppd reference) puts plain resistors inside the box
everywhere but at ss, 1.08 V and -20 C, where an ss die needs ``D`` about
2 mV lower than plain resistors give.

The chosen bottom current passes a narrow copy of the replica's n-device
(0.3 um over 2 um, gate at ``vm``) with a 134 kohm rhigh shunt beside it.
Where the copy has overdrive it carries most of the bottom current, and
``D`` follows the resistors. At ss, low supply and cold the copy runs out of
overdrive and the current moves into the shunt, which is higher when cold,
so ``D`` falls there and little elsewhere. The shunt's temperature
coefficient counts only while the copy is cut, so it does not reach the
other corners.

The architecture
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Change from 8c494c5
     - Reason
   * - Main amplifier and replica
     - L 0.35 um instead of 0.5 um, same widths and fingers
     - Smaller dynamic part and a smaller ss offset, so the trimmed ``D``
       keeps room for the hysteresis at every corner
   * - Reference string
     - All rppd, the rhigh halves replaced by 22.48 um of rppd each, and
       the halves re-centred (30.58 um and 10.02 um outside them)
     - No temperature term in ``D``
   * - Bottom current
     - 30 units and a 4.2 kohm piece, then the copy (0.3 um over 2 um)
       with a 134 kohm rhigh shunt (three strips of 30 um)
     - ``D`` follows the supply like plain resistors, and falls at ss,
       low supply and cold
   * - Code string
     - Spread resistor 76 units instead of 28, so the code string carries
       0.58 of its former current
     - Code step 0.58 mV at ``g`` (about 1.05 mV at the pin), so that the
       largest step, at the low codes where ``c`` is largest, stays well
       under the specification's 2 mV, and the trim leaves a die at most
       about 1 mV above 25 mV
   * - Hysteresis
     - ``vh`` tapped 6 units above ``vl`` (B = 3.5 mV at ``g``, about
       6.3 mV at the pin)
     - A carrier just above the threshold is held without chatter
   * - Slicer D
     - A Schmitt trigger in place of the plain inverter: the same 2 um
       pull-up over two 0.6 um n-devices in series, with a 0.5 um n-device
       from ``dout`` into the middle of the stack. Detect trip as before
       (0.69, 0.58 and 0.79 V at tt, slow and fast), release trip 80 to
       180 mV above it
     - ``dout`` leaves mid-rail at once, so the BS-aid's step arrives in
       full at the threshold (``doc/failures.rst``)
   * - BS-aid kick cancellation (integrator cell)
     - Half-size copies of the BS-aid's devices with source and drain
       shorted: 2 um p-devices on ``b`` and ``vh``, 0.5 um n-devices on
       ``b`` and ``vl``, driven by an inverter of ``doutb``
     - The BS-aid's gate charge no longer moves ``b`` and ``vh`` against
       the step when ``doutb`` switches
   * - Drawn core
     - 197 ladder strips in two rows, the shunt strips beside the reference
       strips
     - Same matching scheme as before

What is left
------------

The trim's quantization puts a die up to one step above 25 mV at the trim
condition, and the window ends at 31 mV, so the aim is a trimmed threshold
that moves at most +1.5 mV and -3 mV from its value there. ``make box``
(``doc/records.rst``) reads 23.25 to 29.75 mV over its 28 points with
nominal devices on the drawn core, and no point latches. One point, ff with
worst-case passives at 1.32 V and -20 C, lies 0.25 mV above the bar of
29.5 mV. The circuit before slicer D became a Schmitt trigger read 22.75 to
29.25 mV, but held ``dout`` at mid-rail for a carrier near the threshold.
Under mismatch the worst point is not yet held: 30 samples at fs, 1.32 V,
-20 C (``make mismatch-worst``) read 26.75 to 31.25 mV, and the three at
31.25 mV had trimmed to codes 27 to 30, where the rest distance, and with
it its supply term, is largest. The cold points come closest to the top:
at high supply because the copy adds to the supply slope of ``D`` (18% for
10% of supply at tt, against 10% for plain resistors), and at ss and low
supply because the main amplifier slows there. The generator's operating
points show that a narrower or longer copy or another shunt trades one of
these against the other, so the next candidate is a rest distance with a
small positive temperature coefficient, which lowers both.

The fine code step costs span. The 31 steps cover about 33 mV at the pin
(about +-16 mV around the mid code), against the specification's "about
+-31 mV". The untrimmed sigma reads 3.86 mV at the pin (row thr_sigma, 20
samples, signoff run of 7d5fc3c), about 3.7 codes, so the ss and ff dies,
which trim two to three codes either side of the tt die, keep about 3.5
sigma of codes on their far side. A step of
0.76 mV at ``g`` (span about 44 mV) was tried: the box's top rose to
30.25 mV and one mismatch sample at the fast corner read 31.25 mV, over the
row's limit (``doc/attempts/box_margin.rst``). The span stays listed in
``signoff/pending``.

Room for hysteresis
-------------------

The rest state is unique while ``vh`` = ``vl`` + B lies below the point where
the buffer switches, 1.1 to 2.2 mV below the main amplifier's trip at ``g``
(DC runs of the main amplifier and the buffer over the range). The trim sets
``D`` so that the threshold is 25 mV at 27 C and 1.2 V, so ``D`` is smallest
where the dynamic part is largest, at the ss process, and it falls further
at low supply and cold. At L 0.5 um the ss die trimmed about seven codes of
1 mV below the tt die, and B of 3 mV left no margin at ss, 1.08 V, 85 C. At
L 0.35 um the ss die trims two to three codes of 0.58 mV below the tt die,
the rest distance at ss, 1.08 V, -20 C is about 9 mV by the generator's
operating points, and B is 3.5 mV. No point of the box latches, and the rows
rest_unique, worst_high_rest and worst_low_rest start every CI sample in the
detected state.
