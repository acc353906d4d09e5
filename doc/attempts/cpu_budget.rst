Attempts on the CPU budget
==========================

The sign-off runs of the three configurations, with every planted fault,
should take at most 120 core-minutes of simulator CPU in a clean-clone CI
run (aim 100), no run more than 10 minutes, so that CI fits a machine of two
cores with room to spare. Every row, corner, mismatch sample, seed and fault
stays as it is, and each figure must read the same: codes, counts and
latched dies exactly, thresholds within the bisection's 0.5 mV. The
attempts numbered alone were run as a whole ``signoff run`` of the
configurations, those with a letter on the benches and corners they name.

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
   * - 2c
     - The ramp with gear's steps at 100 ps instead of 50 ps (433.92 MHz,
       tt, 20 samples)
     - 854 s against 1461 s
     - Every sample read 0.41 to 0.64 mV higher, beyond the 0.5 mV
       resolution. Not adopted
   * - 2d
     - Trapezoidal steps set by the truncation error up to 500 ps in the
       timing, OOK and quiet benches (tt, slow and fast, both bands)
     - Timing at 915 MHz, tt: 105 s against 233 s
     - The OOK bench read 1 1 1 at 433.92 MHz, fast, and at 915 MHz, tt
       and fast: the output flip-flop did not fall at a clock edge. Not
       adopted
   * - 3
     - 39292d3: the ramp with trapezoidal steps of a 23rd of the carrier
       period (100 ps); the quiet, timing and OOK benches with trapezoidal
       steps of at most a twelfth of it (192 ps and 91 ps), in place of
       gear's steps up to 200 and 500 ps, which lost the carrier
       (``doc/failures.rst``)
     - 183.9 (clean clone of 39292d3, two cores: 88.0, 94.6 and 1.2; 96.8
       minutes of wall time, the other six cores busy); 166.6 (clean clone
       of 59b4f03, the same benches: 81.2, 84.3 and 1.2; 87.6 minutes)
     - Every verdict, code, bracket, latched die and count as in attempt 2;
       ramp readings -0.04 to +0.14 mV, detect and release within 12 ns
       and 1.5 ns. The ramp halved (12.3 against 24.4 core-minutes); the
       quiet, timing and OOK benches cost more at 915 MHz, since they now
       carry the carrier. Kept
   * - 3a
     - The quiet, timing and OOK benches at 915 MHz with trapezoidal steps
       of an eighth or a sixth of the carrier period (137 or 182 ps) in
       place of a twelfth (91 ps)
     - Timing at 915 MHz, tt, with its trim: 331 and 300 s against 360 s
       (``signoff sim``, one run each, alone)
     - Edges within 1.1 ns and no recovery toggle, but the buffer output's
       average under the 12.5 mV carrier at tt read 4.4% and 11.8% below
       gear's 50 ps steps (1.2% above at a twelfth): fewer points took more
       Newton iterations each, and the lost drive would make the quiet and
       recovery rows easier to pass. Not adopted
   * - 4
     - 0d37589: the model bench's own bisection in 15 to 75 mV (eight
       halvings, the same 0.23 mV grid) in place of 15 to 45 mV, which had
       to move up at the 915 MHz slow corner; the transistors' threshold
       bisected in a 6 mV bracket around the model's in four halvings
       (read within 0.19 mV) in place of a 3 mV bracket in three halvings
       and, when that missed, a 30 mV bracket to 0.94 mV
     - Model bench at 915 MHz, slow: 524 s against 573 s (clean clone,
       six cores, against the two-core run of b1848c6); at 433.92 MHz 271,
       400 and 323 s at tt, slow and fast against 182, 203 and 202 s
     - The model's thresholds read the same; model_agreement reads 2.06,
       0.94 and 2.44 mV at 433.92 MHz (2.34, 0.94 and 2.34 before) and
       1.69, 2.06 and 0.19 mV at 915 MHz (1.41, 2.34 and 0.19 before). The slowest
       model run is shorter, the others longer, since the narrow bracket's
       extra halving costs a trial near the threshold. Kept

Why the attempts stop short
---------------------------

The same decks do not cost the same from run to run on this machine: the
433.92 MHz trim bench ran the same decks in attempts 2 and 3 and took 49.8
core-minutes in the first and 39.5 and 36.8 in two runs of the second. A saving of a few core-minutes cannot be told from
that spread in one run, and none of the remaining levers is larger.

The single runs stand nearer their 10-minute time-out than the table of
``doc/cpu.rst`` shows, on a machine of the same kind whose runs take
longer. In the two-core clean-clone CI run of b1848c6 the same decks took
about 1.8 times as long as in 59b4f03's (the model bench at the 915 MHz
slow corner 573 s against 312 s): the 915 MHz timing bench at tt did not
finish in 10 minutes, and the quiet bench at 915 MHz, fast, whose run also
trims the nominal die, took 556 s. An eight-core ``signoff run
signoff/bucs915.toml`` of the same commit on that machine ran the 915 MHz
timing bench for 502 to 560 s, 14 to 98 s of it waiting for the nominal
die's trim in another run, and the quiet bench for 426 to 466 s. Those
benches simulate 5.1 to 10.45 us at 91 ps, about three Newton iterations a
point on the macro's 76 PSP transistors and the 76 of the kit cells
around it (the enable buffer, two flip-flops and the clock buffer); neither a looser abstol nor saving only the printed vectors
changed their cost, and longer steps lose the carrier's drive (attempt
3a). Only the model bench had trials to spare (attempt 4).

Every run is a transient of the macro with its extracted core: 80 PSP
transistors in a threshold trial (the macro's 76 and the enable buffer's
4), counted from the netlists. ngspice spends 47% of a trial in the PSP model's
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
runs), and their steps must carry the carrier (attempt 3), so only the
ramp, whose figure allowed trapezoidal steps of a 23rd of the period, got
cheaper. A looser tolerance coarsens the steps at the cost of the figures
(attempt 2a). Trapezoidal steps moved the ramp's readings by up to
0.14 mV; a move of that size in the threshold trials would move codes,
since the walk's 25 mV tone lies anywhere within a code step of each die's
threshold.

The rest of the budget would need fewer transistor-level runs: fewer
samples or rows, a shorter trial (which moves every threshold), a longer
step (which moved a code), or a cheaper stand-in for parts of the macro in
the benches that do not judge them. None of these is taken here, since each
changes what a row measures.
