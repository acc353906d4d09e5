# BUCS

BUCS is a trimmed carrier-sense amplifier macro on IHP SG13G2 for a 433.92 MHz
on-off-keyed wake-up receiver. It takes the front-end amplifier's output at
`rfin` and gives two logic outputs: `dout`, the demodulated data bit, and `cd`,
the carrier-detect flag. A carrier below the detect threshold (25 mV amplitude
at `rfin` after trim) produces no output activity. The threshold comes from a
bistability amplifier: a CMOS inverter held at one of two bias points by a
BS-aid feedback inverter that runs between the rails `vh` and `vl` of a replica
generator. The core rests at `vl`, below the main amplifier's trip, and the
BS-aid steps it 3.5 mV up to `vh` once `dout` rises, so a detected carrier is
held with hysteresis. A 5-bit code shifts `vh` and `vl` together
to trim out the offset between the replica and the main amplifier. The macro
runs from one 1.2 V supply (1.08 to 1.32 V) with sg13_lv devices only.

```
          Cfb                                           buffer (zigzag cut)
 rfin ---||---+--- g ---[main amp >o]--- o ---[inv]--- ob
              |                                        |
              R                  integrator: fast discharge from ob, rppd release
              |                                        |
              b <--- BS-aid [o<], rails vh, vl <--- doutb <--- slicer D ---> dout ---> RC ---> slicer C ---> cd
 vl = vm + t(code) - D0, vh = vl + B      generator: replica of the main amp, rppd ladder, bottom current
                                          through a copy of the replica with an rhigh shunt, code[4:0]
 en: standby control of every block (zigzag cut-off)
```

With the band pin low (433.92 MHz) the trimmed threshold of a nominal die
holds over the whole operating range (every process, 1.08 to 1.32 V, -20 to
85 C), not only at the locked corners; under mismatch at the worst point, 3
of 30 samples still read 31.25 mV. With the band pin high (915 MHz) it holds
at the typical and fast corners but not at 1.08 V and -20 C, nor at the ss
process at 1.08 V (`doc/band915.rst`). The main
amplifier runs at L 0.35 um, which keeps the dynamic part of the threshold
small, and the rest distance `vm - vl` follows the ladder's rppd resistors,
except at the ss process at low supply and cold, where a copy of the
replica's n-device hands the bottom current to an rhigh shunt and the rest
distance falls with the main amplifier's drive. `doc/threshold.rst` has the
analysis and `doc/records.rst` the box of 28 points that records it.

![Layout of the drawn core](doc/layout.png)

The core (main amplifier, BS-aid, generator with its ladder, switches and
decoupling, Cfb and R) is one drawn cell, 429.1 by 116.9 um (50,145 um2), made by
`layout/bucs_core.py` from the kit's PCells (`make layout`; the picture comes
from `make layout-png`). From left to right it holds the decoupling MIMs of
`vh` and `vl` and then Cfb, over a bus with one Metal2 track a net. Next come
the MOS rows, with p-devices above the bus and n-devices below it. In each row
the main amplifier's devices are split in two halves around the replica's,
with the same finger and orientation and a dummy at each end. Then come the
ladder's 197 rppd strips in two matched rows with dummies at their ends,
beside the reference strips and the copy's rhigh shunt, the ten 30 um
code switches, and the band pin's rppd strip with its 60 um switch. The buffer and the integrator stay schematics.

Around the macro sit a Verilog-A model (`model/bucs.va`) whose parameters
are extracted from block simulations at each corner, and the trim search
`bucs_trim` (`rtl/bucs_trim.sv`), which finds each die's code on the tester
and goes through the kit's stock OpenROAD flow. The datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), is the user guide: pins,
operating conditions, every figure at each corner, how to trim, and the main
curves.

## Results

The figures below come from the signoff run of commit 39292d3 on a clean
clone (`.ci/run` with an empty HOME; the reports land in
`build/signoff/NAME/report.json`), but for the model_agreement rows, which
come from the clean-clone run of 0d37589 on six cores after the model
bench's searches changed. That run read every other figure the same,
except that the 915 MHz OOK bench at fast did not finish within its 10
minutes. `signoff/bucs.toml` (433.92 MHz, band
low) and `signoff/bucs915.toml` (915 MHz, band high) read SIGNOFF OPEN,
each failed item being on the list in `signoff/pending`, and
`signoff/bucs_core.toml` reads SIGNOFF PASS. Every seed is fixed. The core
is simulated from its extracted layout: Magic's capacitance extraction,
reduced by `scripts/lump.tcl`, which moves the couplings between static
nets to ground, merges MOS fingers and joins the ladder's series strips
into one strip each with the same resistance. The buffer and the
integrator are schematics with the estimated wire loads of
`ip/bucs_wires.spice`, which is why signoff marks the macro's rows "met on
the schematic". The loop bench runs the replica and ladder from their
schematic (`ip/bucs_vgen.spice`). Amplitudes are at the `rfin` pin.

433.92 MHz (`signoff/bucs.toml`):

| Row | Limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -20 C) | fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| thr_trimmed, 5 samples each (mV) | 20 to 31 | 24.38 to 27.61 | 28.75 to 29.75 | 26.25 to 30.75 |
| thr_sigma, 20 samples (mV) | at most 6 | 4.15 | | |
| quiet (dout toggles at 12.5 mV) | 0 | 0 | 0 | 0 |
| detect (us) | at most 1 | 0.156 | 0.190 | 0.133 |
| release (us) | at most 5 | 0.472 | 0.631 | 0.385 |
| settle at code 16 (us) | at most 10 | 3.45 | 4.66 | 2.73 |
| active (uW) | at most 420 at tt | 331.4 | | |
| standby (nW) | at most 30 at tt | 3.05 | | 86.0 (stretch row, at most 300) |
| receive_typical and receive (bit errors) | 0 | 0 | 0 | 0 |
| replica_stability (deg), schematic of the generator | at least 60 | 110.6 | 125.8 | 106.4 |
| rest_unique, 5 samples (latched dies) | 0 | 0 | 0 | 0 |
| recover (dout toggles at 12.5 mV, 1 us after a 40 mV burst) | 0 | 0 | 0 | 0 |
| model_agreement (mV), model against the extracted core | at most 3 | 2.06 | 0.94 | 2.44 |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | |
| logic_cosim (codes away from the expected) | 0 | 0 | | |
| flow_setup, flow_hold (ns), flow_violations | at least 0, at least 0, 0 | 9.717, 0.097, 0 | | |
| worst_high, 5 samples at ff, best-case passives, 1.32 V, -20 C (mV) | 20 to 31 | | | 27.25 to 31.25 (open: one sample at 31.25), none latched |
| worst_low, 5 samples at ff, best-case passives, 1.08 V, 85 C (mV) | 20 to 31 | | | 22.25 to 24.25, none latched |
| core_settle, drawn core alone at code 16 (us) | at most 10 | 3.36 | 7.10 | 2.51 |

915 MHz (`signoff/bucs915.toml`; the code span, the loop, the logic rows and
the untrimmed spread are the 433.92 MHz configuration's):

| Row | Limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -20 C) | fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| thr_trimmed, 5 samples each (mV) | 20 to 31 | 25.01 to 25.83 | 33 in every sample: not detected at 31, search stopped (open) | 24.25 to 26.25 |
| quiet (dout toggles at 12.5 mV) | 0 | 0 | 0 | 0 |
| detect (us) | at most 1 | 0.156 | no cd edge (open) | 0.131 |
| release (us) | at most 5 | 0.473 | no cd edge (open) | 0.386 |
| settle at code 16 (us) | at most 10 | 3.69 | 5.94 | 2.86 |
| active (uW) | at most 420 at tt | 336.6 | | |
| standby (nW) | at most 30 at tt | 3.05 | | |
| receive (bit errors) | 0 | 0 | 2 (open) | 0 |
| rest_unique, 5 samples (latched dies) | 0 | 0 | 5 (open) | 0 |
| recover (dout toggles at 12.5 mV, 1 us after a 40 mV burst) | 0 | 0 | no cd edge (open) | 0 |
| model_agreement (mV), model against the extracted core | at most 3 | 1.69 | 2.06 | 0.19 |
| worst_high, 5 samples at ff, best-case passives, 1.32 V, -20 C (mV) | 20 to 31 | | | 24.75 to 25.25, none latched |
| worst_low, 5 samples at ff, best-case passives, 1.08 V, 85 C (mV) | 20 to 31 | | | 25.25 to 26.75, none latched |

At 915 MHz the slow corner is out of reach of this main amplifier: a die
trimmed at 27 C and 1.2 V needs more than 31 mV at 1.08 V and -20 C and
stays latched once it has detected (`doc/band915.rst`,
`doc/attempts/thr_trimmed_915_slow.rst`). `make box BAND=915` shows the
same rise at 1.08 V and -20 C at every process, so the 915 MHz setting
holds the window at 1.32 V and at 1.08 V, 85 C (but ss), not over the
whole range. `make carrier-record` gives the trimmed threshold against the
carrier in each setting (`doc/records.rst`, `doc/threshold_carrier.png`):
the 433.92 MHz setting stays within 20 to 31 mV from 300 to 600 MHz, the
915 MHz setting from 700 MHz to 1 GHz, at tt.

The core's own configuration has zero DRC errors in the kit's KLayout deck
(density and antenna rules are not run), an LVS match, and core_settle on its
extraction. Each of the macro's three planted faults (the ladder's cut switch
always on, the BS-aid drive taken from the wrong node, an off-by-one search
result) turns its row from met to missed, and the core's planted layout fault
(the replica's p-device drawn with a 0.3 um gate) fails LVS.

Over the whole operating range at 433.92 MHz, `make box` reads 23.25 to
29.75 mV at 28 points (every process, 1.08 and 1.32 V, -20 and 85 C, both
passive corners for ss and ff, nominal devices) and no die latches. A
carrier 1 mV above a die's threshold gives exactly one `dout` rise in 5 us
at tt, slow, fast and three box points, and a slow ramp up and down through
the threshold gives exactly two `dout` edges at each locked corner, with
6.5 to 7 mV of hysteresis at the pin (`make hysteresis`). Every code step
is at most 1.15 mV (`make code-steps`). Each open item is a row of
`signoff/pending` with its figure: the code span of about +-16 mV against
the specification's "about +-31 mV" (`trim_span`), one box point 0.25 mV
above the box's bar (`box_margin`), the worst_high sample at 31.25 mV
(`bucs:spec:worst_high`) and a thr_trimmed sample whose bracket ends at
31.0 mV (`ci_bracket_margin`), the own rows of the two box points that
share no locked corner (`worst_point_rows`), 3 of 30 mismatch samples at
31.25 mV at fs, 1.32 V, -20 C (`worst_point_mismatch`), the 915 MHz slow corner
(`bucs915:spec:*`), the 915 MHz setting's own records
(`bucs915_records`), the pin ratio's step (`input_gain_step`) and the CPU
time (`cpu_budget`: 166.6 core-minutes for the three configurations in
the two-core CI run, against 120; that run took 87.6 minutes, inside the
100 set for it, `doc/cpu.rst`), and the detection chain whose threshold
follows the ladder in both bands, which is not built yet
(`threshold_chain`, `plan_review_chain`). The design failures are in
`doc/failures.rst`, the recorded runs in `doc/records.rst` and the review
findings in `doc/design_review.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, AC-coupled inside, 433.92 MHz or 915 MHz carrier |
| en | input | 1 active, 0 standby |
| band | input | 0 for 433.92 MHz, 1 for 915 MHz; static, set before the trim |
| code4..code0 | input | trim code, 16 is the mid code, a higher code gives a higher threshold |
| dout | output | data bit, high while a carrier above threshold is present |
| cd | output | carrier-detect flag, slower than dout |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

Both outputs are low at rest and in standby. Hold en low until vdd has been
within its range for at least a few of the integrator's 0.3 us time constants
(for example 1 us), because the integrator starts discharged and dout and cd
can otherwise pulse high once.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout with the kit's PCells, OpenVAF, Icarus Verilog, Yosys and
OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, GNU make, and
`signoff`, the sign-off command
that judges every row of the specification. `signoff` ends its report with a
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | runs every bench once at the typical corner, one run per core, and prints one table of their figures |
| `make test` | the check that CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core into `build/gds/bucs_core.gds`, extracts it with Magic through `signoff extract`, and writes the netlist that the benches simulate (`build/extracted/bucs_core_lumped.spice`) |
| `make layout-png` | redraws `doc/layout.png` from the GDS |

The longer runs are make targets whose results are recorded in
`doc/records.rst`, not gated:

| Command | What it does |
|---|---|
| `make drift` | the trim bench at the typical process with the code held, at 1.08 V and 1.32 V (27 C) and at -20 C and 85 C (1.2 V) |
| `make crossings` | the shortest bench of each block at five crossing corners that CI leaves out, with one table of their figures |
| `make early-stops` | the trim bench at tt and slow in both bands, nominal die and two mismatch samples, with every detect trial run to its end beside the answer its early stops would give (`doc/early_stops.rst`) |
| `make mismatch-slow` | the trim bench on 30 mismatch samples at the slow corner |
| `make box` | the trim bench with nominal devices at 1.08 and 1.32 V and -20 and 85 C, for tt, sf and fs with typical passives and ss and ff with both passive corners (28 runs), with a verdict for each point and the two points of least margin |
| `make mismatch-worst` | the trim bench on 30 mismatch samples at one box point (`WORST`, fs with typical passives at 1.32 V and -20 C by default), with every missed sample listed |
| `make code-steps` | the threshold at every code within 8 of the trimmed one, at 27 C and 1.2 V, bisected to 0.1 mV, at the tt, ss and ff process, with the largest step and the span |
| `make chain-gain` | the small-signal gain from `g` to `o` and `ob` at 100 kHz and both carriers, at the 20 points of the box with typical passives (`doc/threshold.rst`) |
| `make held-distance` | the threshold at two held rest distances on the schematic core, with the slope and offset of the line through them, at the trim conditions and the box's worst points (`doc/threshold.rst`) |
| `make rest-currents` | the rest current of each block at tt, mid code, schematic core |
| `make hysteresis` | detect and release amplitudes of `dout` on a slow up-and-down ramp at tt, slow and fast |
| `make near-threshold` | a carrier 1 mV above the die's threshold for 5 us at tt, slow, fast and three box points: `dout` edges and `vh - vl` |
| `make exit-tone` | standby exit with the 25 mV reference tone already on |
| `make model-records` | the model's threshold at every code and its release after a 300 mV burst, at tt, slow and fast |
| `make carrier-record` | the trimmed threshold at tt against the carrier, 300 MHz to 1 GHz and at 315, 433.92, 868 and 915 MHz, in each band setting, with its plot (`doc/threshold_carrier.png`) |
| `make plots` | the datasheet's curves (`doc/*.png`) from the model records, the last `make signoff` run and a timing run of its own; installs gnuplot-nox if gnuplot is missing |

`make box`, `make hysteresis`, `make near-threshold`, `make mismatch-worst`
and `make code-steps` take `BAND=915` for the 915 MHz setting (the default is
`BAND=433`); their runs then land in `build/records915`. Any single bench
takes the setting of the other band with `signoff sim CONFIG BENCH -D
setting=signoff/band915.spice`.

CI runs `.ci/run`, which installs the Debian packages it needs and then runs
`make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, the top level and the estimated wire loads |
| `layout/` | the core's layout script, its picture script, and the configuration that extracts it |
| `model/` | the Verilog-A model of the macro, for OpenVAF |
| `rtl/` | the trim search in SystemVerilog |
| `flow/` | the trim search's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | the benches: plain ngspice decks on a shared stimulus (`stimulus.spice`), Tcl scripts for the benches that trim, search or extract the model, and the trim search's Icarus and d_cosim benches |
| `scripts/` | the bench plumbing (`bench.tcl`, `logic.tcl`), the measurement procedures (`measure.tcl`, `model.tcl`, `cosim.tcl`, `plots.tcl`), the reduction of the extracted netlist (`lump.tcl`), the CPU record (`cpu_record.tcl`) and the early-stop record (`early_record.tcl`) |
| `signoff/` | the sign-off configurations of the macro in its two band settings (`bucs.toml` at 433.92 MHz, `bucs915.toml` at 915 MHz) and of the drawn core (`bucs_core.toml`), the band settings that the benches read (`band433.spice`, `band915.spice`), the locked limits, the open items and, in subfolders that CI does not run, the crossing corners (`crossings/`), the operating box with the code-step bench (`box/`) and the hysteresis bench (`records/`) |
| `tests/` | tests of the measurement procedures and of the decks on stand-in circuits, their input cases and the planted faults |
| `doc/` | datasheet, threshold analysis, design review, design failures, CPU record, recorded runs and the datasheet's plot scripts |
