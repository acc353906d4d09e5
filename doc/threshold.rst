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

The chain at the carrier
------------------------

The threshold must follow the ladder's rest distance in both bands, so the
terms that move between the trim condition and the rest of the range were
measured again on the design as it stands.

**Small-signal gain.** ``make chain-gain`` (``benches/chain_gain.tcl``,
``signoff sim signoff/box/bucs_box.toml chain_gain`` at commit c3b7c7a,
extracted core, nominal devices, typical passives) holds ``g``'s bias
through a 1 GH inductor where ``ob``, the first node that swings rail to
rail, sits at half the supply with the integrator as its load, and reads
``|o/g|`` and ``|ob/g|`` at 100 kHz and at both carriers, with the carrier
coming in at the pin through Cfb. The supply current is the macro's at that
bias point. The ratios are the static gain over the gain at the carrier.

.. list-table::
   :header-rows: 1

   * - Point
     - Supply (uA)
     - ``|o/g|`` static
     - ratio at ``o``, 433.92 MHz
     - ratio at ``o``, 915 MHz
     - ``|ob/g|`` static
     - ratio at ``ob``, 433.92 MHz
     - ratio at ``ob``, 915 MHz
   * - tt, 1.08 V, -20 C
     - 165
     - 32.6
     - 2.39
     - 4.08
     - 586
     - 6.02
     - 20.25
   * - tt, 1.08 V, 85 C
     - 215
     - 28.5
     - 2.41
     - 4.00
     - 447
     - 4.30
     - 13.06
   * - tt, 1.32 V, -20 C
     - 442
     - 32.5
     - 1.91
     - 2.90
     - 592
     - 2.69
     - 6.73
   * - tt, 1.32 V, 85 C
     - 461
     - 28.4
     - 1.97
     - 3.09
     - 455
     - 2.54
     - 6.14
   * - ss, 1.08 V, -20 C
     - 94
     - 34.5
     - 2.94
     - 5.57
     - 689
     - 16.13
     - 63.30
   * - ss, 1.08 V, 85 C
     - 140
     - 30.1
     - 2.81
     - 5.02
     - 502
     - 7.69
     - 27.44
   * - ss, 1.32 V, -20 C
     - 307
     - 34.6
     - 2.14
     - 3.37
     - 673
     - 3.87
     - 11.22
   * - ss, 1.32 V, 85 C
     - 337
     - 30.6
     - 2.24
     - 3.58
     - 524
     - 3.45
     - 9.55
   * - ff, 1.08 V, -20 C
     - 266
     - 30.8
     - 2.07
     - 3.25
     - 536
     - 3.49
     - 9.81
   * - ff, 1.08 V, 85 C
     - 313
     - 26.6
     - 2.09
     - 3.32
     - 404
     - 2.92
     - 7.59
   * - ff, 1.32 V, -20 C
     - 615
     - 30.3
     - 1.70
     - 2.55
     - 525
     - 2.06
     - 4.52
   * - ff, 1.32 V, 85 C
     - 614
     - 26.0
     - 1.72
     - 2.68
     - 392
     - 1.99
     - 4.28
   * - sf, 1.08 V, -20 C
     - 164
     - 32.9
     - 2.42
     - 4.12
     - 605
     - 6.01
     - 20.14
   * - sf, 1.08 V, 85 C
     - 215
     - 28.7
     - 2.44
     - 4.04
     - 460
     - 4.29
     - 12.97
   * - sf, 1.32 V, -20 C
     - 442
     - 32.8
     - 1.93
     - 2.94
     - 605
     - 2.70
     - 6.71
   * - sf, 1.32 V, 85 C
     - 463
     - 28.7
     - 1.99
     - 3.12
     - 467
     - 2.55
     - 6.15
   * - fs, 1.08 V, -20 C
     - 167
     - 32.4
     - 2.35
     - 4.01
     - 580
     - 6.12
     - 20.71
   * - fs, 1.08 V, 85 C
     - 214
     - 28.2
     - 2.38
     - 3.94
     - 441
     - 4.34
     - 13.31
   * - fs, 1.32 V, -20 C
     - 443
     - 32.3
     - 1.89
     - 2.86
     - 585
     - 2.69
     - 6.73
   * - fs, 1.32 V, 85 C
     - 459
     - 27.9
     - 1.94
     - 3.04
     - 447
     - 2.53
     - 6.16

The main amplifier's ratio at ``o`` spans 1.70 to 2.94 at 433.92 MHz and
2.55 to 5.57 at 915 MHz, and the whole chain's at ``ob`` 1.99 to 16.1 and
4.28 to 63.3: the buffer rolls off hardest where its current is least. On
the schematic core (no wiring load, the same bench with ``--schematic``),
``|ob/o|`` at 433.92 MHz falls from 14.3 at ff, 1.32 V, -20 C to 3.6 at ss,
1.08 V, -20 C.

**Held rest distance.** ``make held-distance`` (``benches/held_d.tcl``, run
as ``signoff sim signoff/box/bucs_box.toml held_d --schematic`` with the
bench of c3b7c7a, in both settings) replaces the generator by the
replica alone, with ``vl`` held ``D`` below ``vm`` and ``vh`` held 3.5 mV
above ``vl`` by controlled sources, and bisects the threshold at the pin at
``D`` = 8 and 16 mV to 0.0625 mV. ``c`` is the slope in mV at the pin for
each mV of ``D`` at ``g``, ``e`` the line's offset at ``D`` = 0. Schematic
core, nominal devices, typical passives, code 16:

.. list-table::
   :header-rows: 1

   * - Point
     - ``c``, 433.92 MHz
     - ``e`` (mV), 433.92 MHz
     - ``c``, 915 MHz
     - ``e`` (mV), 915 MHz
   * - tt, 1.2 V, 27 C
     - 1.578
     - -0.41
     - 1.687
     - 6.03
   * - tt, 1.08 V, -20 C
     - 1.628
     - 1.97
     - 1.707
     - 13.09
   * - ss, 1.2 V, 27 C
     - 1.623
     - 2.28
     - 1.727
     - 13.78
   * - ss, 1.08 V, -20 C
     - 1.628
     - 7.66
     - 1.693
     - 27.16
   * - ss, 1.32 V, -20 C
     - 1.590
     - 0.66
     - 1.684
     - 7.84
   * - ff, 1.2 V, 27 C
     - 1.519
     - -1.66
     - 1.627
     - 1.84
   * - ff, 1.32 V, -20 C
     - 1.496
     - -2.03
     - 1.582
     - 0.28
   * - ff, 1.32 V, 85 C
     - 1.463
     - -1.84
     - 1.587
     - 0.41

Against each process's own trim condition, ``c`` moves by +3.2% to -3.7% at
433.92 MHz and by +1.2% to -2.8% at 915 MHz at these points, inside the aim
of +4% and -8%. The slope is not the small-signal ratio: ``c`` lies between
1.46 and 1.73 in these runs, while the ratio at ``o`` spans 1.70 to 5.57
over the box. What moves is ``e``: from
each trim condition to 1.08 V and -20 C it rises 2.4 mV at tt and 5.4 mV at
ss at 433.92 MHz, and 7.1 mV and 13.4 mV at 915 MHz. That rise is the
dynamic part of the earlier sections, and at 915 MHz it alone is more than
the 6 mV that the window leaves above 25 mV. A chain that holds the
threshold in both bands must therefore hold ``e``: the carrier that the
chain needs beyond the rest distance, at the least current of the range.

**A shunt load at ``o``.** The same probe, run with ``--schematic`` on a
copy of the circuit while exploring (not a make target), with a
self-biased inverter of a quarter of the main amplifier's widths on ``o``
(8 um over 2 um, L 0.35 um) reads ``|o/g|`` of 3.38 to 3.48 and a ratio at
``o`` of 1.04 to 1.09 at 433.92 MHz and 1.09 to 1.20 at 915 MHz over the 20
points, for 16% to 19% more supply current at the probe's bias point. The chain's ratio at ``ob`` is
then the buffer's, 1.21 to 5.85 and 1.77 to 13.3. With the buffer as it is,
the held-distance bench could not run on that candidate: ``o``'s rest level
lies below the buffer's trip, which sits about 50 mV above the main
amplifier's, so ``ob`` rests high and ``dout`` starts high. A shunt-loaded
first stage also divides the buffer's own need for overdrive by its gain of
about 3.4 instead of 11 to 18 at the carrier, so on its own it would raise
``e`` rather than hold it. The chain that is not built yet needs a second
stage whose trip follows the shunt's level and whose gain at the carrier
holds where the current is least, before a stage that swings rail to rail.

**Probes of the chain.** Held-distance runs on copies of the circuit with
one change each (the same bench with ``--schematic``, not make targets)
give the rise of ``e`` in mV at the pin from each trim condition to 1.08 V
and -20 C at the same process:

.. list-table::
   :header-rows: 1

   * - Change
     - tt, 433.92 MHz
     - ss, 433.92 MHz
     - tt, 915 MHz
     - ss, 915 MHz
   * - None (the design as it stands)
     - +2.38
     - +5.38
     - +7.06
     - +13.38
   * - Buffer twice as wide (header 8 um, 4 um over 2 um)
     - +2.19
     - +5.00
     - +6.69
     - +12.62
   * - Discharge device and its footer four times as wide
     - +2.50
     - +5.50
     - +7.69
     - +14.06
   * - Both of the above
     - +2.19
     - +5.19
     - +6.81
     - +13.31
   * - Quarter-size shunt at ``o``, buffer a quarter of the main
       amplifier at its ratio and length (8 um over 2 um, L 0.35 um)
     - +3.00
     - +5.19
     - +6.69
     - +12.31
   * - The same shunt, buffer an eighth (4 um over 1 um, L 0.35 um)
     - +4.06
     - +7.31
     - +9.31
     - +16.81
   * - Shunt of a twelfth of the main amplifier's widths (2.7 um over
       0.7 um, L 0.35 um), buffer as drawn; static gain at ``o`` 8.4 at tt
     - +3.44
     - +8.06
     - +7.56
     - +16.88
   * - Ideal 250 uA and 62.5 uA sources in place of the main
       amplifier's and the replica's headers
     - +13.37
     - +11.81
     - +19.19
     - not run

A faster buffer or a stronger discharge leaves the rise as it is, within
0.8 mV, so ``ob``'s drive and the integrator are not what grows at low
supply and cold. A shunt-loaded first stage with a buffer at the main
amplifier's ratio holds the same rise, and a smaller buffer raises it. Ideal
bias currents in place of the headers change the stage's static gain, so
``c`` itself moves by 26% and the rise grows. None of these holds ``e``.
The rise stays within about 1 mV of the design's in every probe that keeps
the main amplifier's devices and a buffer of at least a quarter of them,
with or without the shunt. That suggests that the term to change lies in
the first stage's devices and their current at low supply and cold, not in
what follows them; no probe has shown it yet. The probes ran at code 16
with ``D`` held, on the schematic core without the wiring load.

**Where the rise comes from.** Near-threshold trials of the held-distance
runs at ss, 1.08 V, -20 C and 915 MHz, run again with their waveforms
(``D`` = 8 mV, a trial that detects), show the node that slews. In the
design ``o`` rests at 0.99 V and the carrier pulls it down to 0.30 V. With
the shunt and the quarter-size buffer ``o`` swings only from 0.45 to
0.62 V about 0.54 V, but ``ob`` rests at 0.06 V and its pulses must rise to
0.65 V. In both, one node rests far from the switching point of the device
that it drives and must cross that distance within half a carrier period,
on the current of its stage at low supply and cold. That distance is not
the whole of it: the twelfth-size shunt brings ``o``'s rest level to 67 mV
above the trip at ``D`` = 8 mV, under a sixth of the design's, and the rise
grows. The rise is the carrier's, not the bias point's: the same
held-distance runs with a 50 MHz carrier (a setting file with that carrier
on a copy, not a make target) read ``c`` of 1.19 to 1.25, near the input
divider's static value, and ``e`` rising only 0.44 mV at tt and 1.25 mV at
ss from the trim condition to 1.08 V and -20 C, against 2.4 and 5.4 mV at
433.92 MHz and 7.1 and 13.4 mV at 915 MHz. The input divider does not
cause it either: ``g`` over the pin rises at 1.08 V and -20 C (0.83 to 0.85
at tt and 0.85 to 0.89 at ss at 433.92 MHz), which lowers the threshold.
What in the chain's response at the carrier sets the rise is not found
yet.

**Rest currents.** ``make rest-currents`` (``benches/rest_currents.tcl``,
schematic core, tt, 1.2 V, 27 C, code 16, no carrier) puts each block on a supply of its
own. The main amplifier draws 219.1 uA, the generator (replica and ladder)
57.5 uA, the buffer 0.10 uA and the integrator under 1 nA: 276.7 uA in all,
332 uW. The main amplifier is 79% of the active power, so a stage that
works near its own trip, as a shunt or a second stage does, is paid for by
narrowing it.

Not yet given here: the trip sigma of an added stage referred to ``g`` with
the untrimmed sigma and code span that follow, and ``c``, ``D`` and ``e``
together at the box's worst points for a chosen chain
(``threshold_chain`` in ``signoff/pending``).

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
