BUCS datasheet
==============

BUCS is a carrier-sense amplifier macro for the 433.92 MHz on-off-keyed
wake-up receiver of a wearable patch chip, on IHP SG13G2 with sg13_lv devices
only. The band pin selects a 915 MHz setting on the same macro. It follows the receiver's front-end amplifier. A carrier whose amplitude
at ``rfin`` exceeds the detect threshold (25 mV after trim) sets ``dout``, the
demodulated data bit, and, a little later, ``cd``, the carrier-detect flag. A
carrier below the threshold leaves both outputs low.

The threshold comes from a bistability amplifier. A CMOS inverter, the main
amplifier, is AC-coupled to ``rfin`` through Cfb and biased through a
high-pass resistor from node ``b``. A BS-aid inverter drives ``b`` between two
rails, ``vl`` at rest and ``vh`` = ``vl`` + 3.5 mV once ``dout`` rises, so a
detected carrier is held with hysteresis and nothing is amplified until the
carrier's swing at ``g`` crosses the main amplifier's trip. The rails come
from a replica of the main amplifier with a switched rppd ladder. A 5-bit
code shifts both rails together, so that the trim takes out the offset
between the replica and the main amplifier without changing the hysteresis.
A buffer with zigzag cut-off drives an RC integrator with a fast discharge.
Slicer D, a Schmitt trigger, gives ``dout``, and an RC filter with an
inverter slicer gives ``cd``. Half-size copies of the BS-aid's devices,
switched against it, take back its gate charge, so ``b`` steps cleanly when
``dout`` changes. In standby every block is cut off.

.. image:: layout.png
   :alt: Layout of the drawn core

The core (main amplifier, BS-aid, generator with its ladder and switches,
Cfb and the high-pass resistor) is one drawn cell of 429.1 by 116.9 um
(50,145 um2, ``make layout``), made from the kit's PCells by ``layout/bucs_core.py``. The replica and the main
amplifier are matched neighbours in both MOS rows. The buffer and the
integrator are schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``rfin``
     - input
     - RF input, AC-coupled inside, from a source of about 500 ohm
   * - ``en``
     - input
     - 1 active, 0 standby
   * - ``code4`` .. ``code0``
     - input
     - trim code, 16 is the mid code, a higher code gives a higher threshold
   * - ``band``
     - input
     - 0 for 433.92 MHz, 1 for 915 MHz; static, set before the trim
   * - ``dout``
     - output
     - data bit, high while a carrier above the threshold is present
   * - ``cd``
     - output
     - carrier-detect flag, slower than ``dout``
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal

Both outputs are low at rest and in standby. Hold ``en`` low until ``vdd`` has
been within its range for at least a few of the integrator's 0.3 us time
constants (for example 1 us), because the integrator starts discharged and
``dout`` and ``cd`` can otherwise pulse high once. Each output is meant to
drive one sg13g2_stdcell flip-flop.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply ``vdd``
     - 1.08 V to 1.32 V
   * - Temperature
     - -20 C to 85 C
   * - Carrier
     - 433.92 MHz with ``band`` low, 915 MHz with ``band`` high, on-off
       keyed, 500 kbit/s in the benches
   * - Source at ``rfin``
     - 500 ohm
   * - Trim condition
     - 27 C and 1.2 V, code held afterwards

Electrical characteristics
--------------------------

The figures below come from the signoff run of commit 39292d3 on a clean
clone (``.ci/run`` with an empty HOME, which runs ``signoff run`` on
``signoff/bucs.toml``, ``signoff/bucs915.toml`` and
``signoff/bucs_core.toml``), but for the rows of the model's threshold
against the transistors, which come from the clean-clone run of 0d37589
on six cores after the model bench's searches changed. That run read
every other figure the same, except that the 915 MHz OOK bench at fast did
not finish within its 10 minutes. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case
passives). Mismatch samples use fixed seeds. Amplitudes are at the ``rfin``
pin. The source column says what was simulated: *extracted* is the drawn
core from its extraction (Magic's capacitances, reduced by
``scripts/lump.tcl``) with the buffer and integrator as schematics, which
``signoff`` reports as "met on the schematic". *Schematic* is the whole
circuit from its SPICE subcircuits, and *model* is the Verilog-A model.

433.92 MHz, ``band`` low
~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff/bucs.toml``, which ends SIGNOFF OPEN: every row is met but
worst_high, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Detect threshold after trim, 5 mismatch samples each (mV)
     - 20 to 31
     - 24.38 to 27.61
     - 28.75 to 29.75
     - 26.25 to 30.75
     - extracted
   * - Threshold sigma before trim, mid code, 20 samples (mV)
     - at most 6
     - 4.15
     - 
     - 
     - extracted
   * - Data output toggles in 5 us of a 12.5 mV carrier
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Detect time, 40 mV carrier start to ``cd`` high (us)
     - at most 1
     - 0.156
     - 0.190
     - 0.133
     - extracted
   * - Release time, carrier stop to ``cd`` low (us)
     - at most 5
     - 0.472
     - 0.631
     - 0.385
     - extracted
   * - Settling from standby at code 16, worst of three start states (us)
     - at most 10
     - 3.45
     - 4.66
     - 2.73
     - extracted
   * - Active power with no carrier (uW)
     - at most 420 at tt
     - 331.4
     - 
     - 
     - extracted
   * - Standby power (nW)
     - at most 30 at tt, 300 at fast (stretch)
     - 3.05
     - 
     - 86.0
     - extracted
   * - Bit errors, OOK 1 0 1 at 40 mV and 500 kbit/s from standby into a flip-flop
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Phase margin of the replica loop, ``band`` low (deg)
     - at least 60
     - 110.6
     - 125.8
     - 106.4
     - schematic
   * - Trimmed dies latched with no carrier, 5 samples
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Data output toggles in 5 us of 12.5 mV, 1 us after a 40 mV burst
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Model threshold against the transistors at code 16 (mV)
     - at most 3
     - 2.06
     - 0.94
     - 2.44
     - model and extracted
   * - Trim search bench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - 
     - 
     - logic (Icarus)
   * - Trim search around the model, codes away from the expected
     - 0
     - 0
     - 
     - 
     - logic and model
   * - Routed trim search: setup and hold slack (ns), router violations
     - at least 0, at least 0, 0
     - 9.717, 0.097, 0
     - 
     - 
     - routed logic
   * - Settling of the drawn core alone at code 16 (us)
     - at most 10
     - 3.36
     - 7.10
     - 2.51
     - extracted

The thresholds and power figures are for one die at each corner, except
where samples are named. The largest trimmed threshold of the CI samples at
the locked corners is 30.75 mV at the fast corner (second sample, code 26),
and its final bisection bracket ends at 31.0 mV. Two more rows run the
trim bench at the fast corner's process and passives at the worst points of
the range: 27.25 to 31.25 mV at 1.32 V and -20 C, where the same second
sample reads 31.25 mV (open), and 22.25 to 24.25 mV at 1.08 V and 85 C, with
no die latched. The band pin's devices changed every sample's mismatch
draws, which is why these samples differ from those of earlier runs; the
nominal die at 1.32 V and -20 C reads 29.25 mV as before the pin
(``doc/attempts/worst_point_mismatch.rst``). The trim search around the
model returned the expected code in all seven cases, six at 433.92 MHz and
one with the 915 MHz setting's parameters and tone. The logic rows are corner-free: the flow script times
the routed search at the kit's slow and fast Liberty corners with a 5%
derate and reports the worse one. The stretch row for standby power at the
fast corner gates nothing.

915 MHz, ``band`` high
~~~~~~~~~~~~~~~~~~~~~~

From ``signoff/bucs915.toml``, which ends SIGNOFF OPEN: the typical and
fast corners meet every row, and the slow corner misses. There a die
trimmed at 27 C and 1.2 V needs more than the 31 mV limit at 1.08 V and
-20 C and stays latched once it has detected, so its detect, release and
recovery runs see no ``cd`` edge and its OOK run has two bit errors. The
slow corner's rows stand in ``signoff/pending`` with four recorded
attempts (``doc/attempts/thr_trimmed_915_slow.rst``). The code span, the
replica loop, the logic rows and the untrimmed spread are those of the
433.92 MHz table; the replica loop reads 109.9 deg at tt with ``band``
high (``signoff sim signoff/bucs.toml loop --corner tt -D
setting=signoff/band915.spice``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Detect threshold after trim, 5 mismatch samples each (mV)
     - 20 to 31
     - 25.01 to 25.83
     - 33 in every sample: not detected at 31 mV, search stopped (open)
     - 24.25 to 26.25
     - extracted
   * - Data output toggles in 5 us of a 12.5 mV carrier
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Detect time, 40 mV carrier start to ``cd`` high (us)
     - at most 1
     - 0.156
     - no ``cd`` edge (open)
     - 0.131
     - extracted
   * - Release time, carrier stop to ``cd`` low (us)
     - at most 5
     - 0.473
     - no ``cd`` edge (open)
     - 0.386
     - extracted
   * - Settling from standby at code 16, worst of three start states (us)
     - at most 10
     - 3.69
     - 5.94
     - 2.86
     - extracted
   * - Active power with no carrier (uW)
     - at most 420 at tt
     - 336.6
     - 
     - 
     - extracted
   * - Standby power (nW)
     - at most 30 at tt
     - 3.05
     - 
     - 
     - extracted
   * - Bit errors, OOK 1 0 1 at 40 mV and 500 kbit/s from standby into a flip-flop
     - 0
     - 0
     - 2 (open)
     - 0
     - extracted
   * - Trimmed dies latched with no carrier, 5 samples
     - 0
     - 0
     - 5 (open)
     - 0
     - extracted
   * - Data output toggles in 5 us of 12.5 mV, 1 us after a 40 mV burst
     - 0
     - 0
     - no ``cd`` edge (open)
     - 0
     - extracted
   * - Model threshold against the transistors at code 16 (mV)
     - at most 3
     - 1.69
     - 2.06
     - 0.19
     - model and extracted

Two own rows run the trim bench at the fast corner's process and passives:
24.75 to 25.25 mV at 1.32 V and -20 C and 25.25 to 26.75 mV at 1.08 V and 85 C, with no die latched. They
do not sit at the worst points of the 915 MHz setting's own box, which lie
at 1.08 V (``make box BAND=915`` in ``doc/records.rst``): at -20 C the tt,
sf and fs dies read 31.75 to 32.75 mV, and the ss dies latch at 1.08 V at
both temperatures. The 915 MHz setting therefore holds the 20 to 31 mV
window at 1.32 V at every process and at 1.08 V and 85 C at every process
but ss, but not over the whole operating range; the operating range below
is that of the 433.92 MHz setting.

``signoff/pending`` lists what is still open, each with its figure: the
code span, one box point 0.25 mV above the box's bar, the worst_high sample
at 31.25 mV and the thr_trimmed sample whose bracket ends at 31.0 mV, the
own rows of two box points, three of 30 mismatch samples at 31.25 mV at fs,
1.32 V, -20 C, the slow corner
of the 915 MHz band, the 915 MHz setting's own records, the pin ratio's
step, the CPU time of the three configurations (166.6 core-minutes
against 120 in the two-core CI run, ``doc/cpu.rst``), and the detection
chain whose threshold follows the ladder in both bands, which is not built
yet.

Operating range
---------------

With ``band`` low (433.92 MHz) the trimmed threshold of a nominal die holds
over the whole operating range, not only at the three corners that CI runs;
with ``band`` high (915 MHz) it does not, as the table below the 915 MHz
results says. ``make box`` trims a nominal die at each process
and passive corner and measures it at the four corners of 1.08 to 1.32 V and
-20 to 85 C (28 points, extracted core). It reads 23.25 to 29.75 mV, and no
die stays latched in the detected state (``doc/records.rst``). Every point
but one lies at least 1.5 mV inside 20 to 31 mV; ff with worst-case passives
at 1.32 V and -20 C reads 29.75 mV. The highest points are the cold corners:
high supply at the ff and fs processes and low supply at ss. The lowest are
the hot, low-supply corners. This box was run before the band pin was added;
the pin's devices sit behind an open switch with ``band`` low, and the
nominal die at ff, best-case passives, 1.32 V, -20 C reads the same 29.25 mV
at code 19 with them (``signoff sim signoff/bucs.toml trim --corner fast
--at temp=-20 --samples 0``). Under mismatch, 3 of 30 samples at fs, 1.32 V,
-20 C and one of the five worst_high samples read 31.25 mV (open).

Trimming
--------

Each die is trimmed once, at 27 C and 1.2 V, with a 25 mV reference tone at
``rfin`` at the carrier of its band, with ``band`` already at its final
level. The band pin shifts the ladder by about ten codes, so a code found in
one band is about 6 mV off in the other, and a part that serves both bands
needs a code for each. The trim search ``bucs_trim`` (``rtl/bucs_trim.sv``) runs from the
tester's 10 MHz clock:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``, ``rst_n``
     - input
     - tester clock and active-low reset
   * - ``tester``
     - input
     - 1 runs the search, 0 passes ``fuse_in`` to ``code`` and ``host_en`` to ``en``
   * - ``settle[7:0]``, ``listen[7:0]``
     - input
     - clock cycles of park and bias settling, and of the listen window
   * - ``fuse_in[4:0]``, ``host_en``
     - input
     - the blown fuses and the host's enable, used outside tester mode
   * - ``cd``
     - input
     - the macro's ``cd``, synchronised in two flip-flops
   * - ``code[4:0]``, ``en``
     - output
     - to the macro's code pins and ``en``
   * - ``tone_on``
     - output
     - switches the tester's reference tone
   * - ``fuse_out[4:0]``, ``done``, ``out_of_range``
     - output
     - the code to blow into the fuses, the end of the search, and a die
       that no code can trim

The search scans the code down from 31. For each code it holds ``en`` low
for ``settle`` cycles while the code changes, raises ``en``, waits another
``settle`` cycles for the bias, switches the tone on for ``listen`` cycles,
samples ``cd``, and switches the tone off one cycle before ``en`` falls. The
first code at which the tone is detected ends the scan, and the result is
that code plus one, the lowest code whose threshold is above 25 mV. A scan
in which code 31 already detects, or code 0 still does not, raises
``out_of_range``. Parking the core between trials matters: with the tone left
on, the first detection would latch through the hysteresis and every later
trial would read detected. Choose ``settle`` so that ``en`` is high for at
least 10 us before the tone comes on, and ``listen`` so that the window is at
least 1 us long. The bias settles slowest at the lowest codes, which the scan
reaches on dies with a large offset.

Around the model (``cosim`` bench of the same signoff run, settle 60 and
listen 6 cycles, model at its default parameters, which the model bench
extracted at tt), the search returned codes 23 and 6 for dies whose main
amplifier trips 5 mV low and 5 mV high, each the code expected from runs
of the model with the code held, each started from standby with the 25 mV
tone as the search applies it. Dies 20 and 30 mV low already detect at code 31,
and dies 11 and 25 mV high do not detect at code 0, and all four raised
``out_of_range``.

After trim, ``tester`` is held low, the fuses drive the code and the host
drives ``en``.

A code step moves the threshold by 0.85 to 1.15 mV at the pin (0.58 mV at
``g``, ``make code-steps``), so a trimmed die lies at most about 1.15 mV
above 25 mV at the trim condition. The 31 steps span about 31 mV, which
covers about 3.5 sigma of the untrimmed spread beyond the ss and ff dies.
That is narrower than the specification's "about +-31 mV" and is listed in
``signoff/pending``.

Typical curves
--------------

The curves below are drawn by ``make plots`` (gnuplot) from the runs that
each caption names, on the circuit with slicer D as a Schmitt trigger.

.. image:: threshold_code.png
   :alt: Detect threshold against trim code

Detect threshold against trim code for a die without offset, from the Verilog-A
model with parameters extracted at each corner (``make model-records``). The
model moves 0.8 to 0.9 mV per code at the pin around the mid code at every
corner. Codes far below the die's own code put the rest bias close to the
main amplifier's trip, where the threshold falls steeply. A code that
detected with no carrier would be plotted as 0 mV, and none does. After a
300 mV burst the model releases ``cd`` in 0.45 us at tt and 0.58 us at
slow.

.. image:: trimmed_threshold.png
   :alt: Trimmed threshold over the mismatch samples

Trimmed threshold of the five mismatch samples at each corner, from the
trim bench of the CI run named above (extracted core). Each die is trimmed at
its own process, 27 C and 1.2 V, and bisected at the corner with the code
held.

.. image:: detect_release.png
   :alt: Detect and release of a 40 mV burst

``dout`` and ``cd`` through a 40 mV burst at tt, trimmed code 18, from the
timing bench run by ``make plots`` (extracted core).

.. image:: threshold_carrier.png
   :alt: Trimmed threshold against carrier frequency in each band setting

Trimmed threshold against the carrier frequency in each band setting, from
``make carrier-record`` (``doc/records.rst``; tt, 27 C, 1.2 V, nominal
devices, extracted core). The die is trimmed once in each setting with that
setting's 25 mV reference tone (code 18 with ``band`` low at 433.92 MHz,
code 16 with ``band`` high at 915 MHz) and the threshold is bisected at each
carrier with the code held. The threshold rises with the carrier, because
the main amplifier has less time in each half cycle to slew ``o``. With
``band`` low the threshold stays within 20 to 31 mV from 300 to 600 MHz
(23.44 mV at 300 MHz, 30.19 mV at 600 MHz); with ``band`` high it does from
700 MHz (20.25 mV) to 1 GHz (28.50 mV), and it reads 24.75 mV at 868 MHz.
The record has no point between 600 and 700 MHz; by the slopes of the two
curves (about 2.7 and 2.4 mV per 100 MHz) neither setting would hold the
window in the middle of that gap. The curves are for tt only. Outside its own carrier, a setting
needs a trim with a tone at the carrier of use.

The layout picture at the top of this page comes from ``make layout-png``.

