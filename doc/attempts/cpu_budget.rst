Attempts on the CPU budget
==========================

The sign-off runs of the three configurations, with every planted fault,
should take at most 120 core-minutes of simulator CPU in a clean-clone CI
run (aim 100), no run more than 10 minutes, so that CI fits a machine of two
cores with room to spare. Every row, corner, mismatch sample, seed and fault
stays as it is, and each figure must read the same: codes, counts and
latched dies exactly, thresholds within the bisection's 0.5 mV. Each attempt
below was run as a whole ``signoff run`` of the configurations.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - No.
     - Change
     - Core-minutes (three configurations)
     - Outcome
   * - 0
     - 9b25ff2: detect trials at reltol 1e-4, a 50 ps step, stopped at cd
       high or at x above 0.9 vdd at 0.5 us
     - 291.0, without the five failed 915 MHz runs, which printed no time
     - Reference
   * - 1
     - 51eea36: detect trials at reltol 1e-3; the 915 MHz corner bracket
       from 23 mV
     - 282.2 (clean clone, eight cores)
     - Same codes and brackets at tt in both bands; one tt mismatch sample
       one code lower than in 0. Kept
   * - 1a
     - A trial step tied to the carrier (100 ps at 433.92 MHz)
     - trim bench at tt: 94 s against 171 s
     - The trimmed code at tt moved from 18 to 17. Not adopted
   * - 2
     - 01c02e2: trials stop on dout latched high before 0.8 us, on x still
       above 0.98 vdd at 0.3 us, and on x above 0.65 vdd with dout below
       0.01 vdd at 0.7 us (``doc/early_stops.rst``); a search whose bracket
       has moved wholly above the 31 mV limit stops; the ramp starts at
       15 mV at reltol 1e-3; the quiet bench's step limit is 200 ps
     - 230.8 (clean clone, eight cores; 121.6, 107.5 and 1.7); 205.7
       (clean clone of cc239be, the same benches, two cores: 114.8, 89.1
       and 1.7, 108.4 minutes of wall time)
     - Every figure of fc40c7e read again: codes, brackets and latched
       dies the same, ramp readings 0.02 to 0.15 mV higher, the 915 MHz
       slow dies stopped at 33 mV. Kept
   * - 2a
     - Timing bench at reltol 3e-3 instead of 1e-3 (915 MHz, tt)
     - 119 s against 254 s for the run
     - detect moved from 0.161 to 0.229 us. Not adopted
   * - 2b
     - Settle deck at reltol 1e-3 instead of 1e-4 (433.92 MHz, tt)
     - 64 s against 59 s
     - Same figures, no saving. Not adopted

Why attempt 2 stops short
-------------------------

Every run is a transient of the macro with its extracted core, about 110
PSP transistors. ngspice spends 47% of a trial in the PSP model's
evaluation and 13% more in its maths library calls (``perf`` on a trial at
tt); KLU took as long as the default solver, and the trials take about 2.8
Newton iterations a point at reltol 1e-3, 1e-2 or with a looser vntol
alike. A trial at 433.92 MHz is held at one point each 50 ps by its step
limit, so its cost is its simulated length: about 30 CPU-seconds a
microsecond on this machine under load.

The trim bench's threshold searches are about half of the total, and their
cost sits in the trials within about 0.5 mV of a die's threshold. Those are
the ones the early stops cannot shorten: in the 210 full-length trials of
``make early-stops``, every detection had ``dout`` high by 0.58 us, but 34
misses met no stop and ran their whole 1.2 us, with ``dout`` creeping up or
resting at mid-rail, a state from which a slightly larger tone does go on to
detect.
A search cannot do with fewer of them: the walk needs the code that
detects and the one above it, and a bracket needs a miss and a detection
0.5 mV apart. In the clean-clone run of attempt 2 the 433.92 MHz trim
bench ran 186 trials for 78.3 us, of which 30 misses ran their whole
length, 36.0 us. The
other benches run fixed spans that the rows name (5 us quiet, 8.1 us of
burst, silence and weak tone, 10.5 us of OOK bits, three 11 us settling
runs), and the steps under the carrier follow the truncation error, which
a looser tolerance coarsens at the cost of the figures (attempt 2a).

The rest of the budget would need fewer transistor-level runs: fewer
samples or rows, a shorter trial (which moves every threshold), a longer
step (which moved a code), or a cheaper stand-in for parts of the macro in
the benches that do not judge them. None of these is taken here, since each
changes what a row measures.
