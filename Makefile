# BUCS
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Band of the recorded runs: 433 or 915 (make box BAND=915). Each band's
# runs go to folders of their own.
BAND ?= 433
SETTING := signoff/band$(BAND).spice
RECORDS := build/records$(BAND)
# Longest first, so that a machine with few cores finishes soonest
BENCHES := ook trim timing quiet settle ramp power standby loop

.PHONY: all typical test unit signoff layout layout-png drift exit-tone near-threshold early-stops mismatch-slow model-records plots clean

all: typical

# Run every bench once at the typical corner, one run per core, and print
# one table of their figures
typical: layout
	rm -rf build/typical
	@$(MAKE) --no-print-directory -j$(shell nproc) $(BENCHES:%=build/typical/tt_%/run.log)
	@tclsh scripts/crossings.tcl build/typical tt "$(BENCHES)"

# Keep the status of each run, so that the table lists a failed run
build/typical/tt_%/run.log:
	@echo "== $* started"
	@mkdir -p build/typical
	@$(SIGNOFF) sim signoff/bucs.toml $* --corner tt --samples 0 \
		--out build/typical/tt_$* > build/typical/tt_$*.log 2>&1; \
		status=$$?; \
		mkdir -p build/typical/tt_$*; \
		mv build/typical/tt_$*.log $@; \
		echo $$status > build/typical/tt_$*/status; \
		echo "== $* ended with status $$status"

# Drawn core, from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# Couplings kept in the simulated extraction: the nets that move at the
# carrier or at a decision
DYNAMIC_NETS := rfin g b o doutb en enb xamp_ph xamp_nf

layout: build/extracted/bucs_core_lumped.spice

build/gds/bucs_core.gds: layout/bucs_core.py
	klayout -zz -r layout/bucs_core.py

build/extracted/bucs_core_lumped.spice: build/gds/bucs_core.gds scripts/lump.tcl
	rm -f $@
	$(SIGNOFF) extract layout/extract.toml bucs_core
	tclsh scripts/lump.tcl build/extracted/bucs_core.spice $@ vss $(DYNAMIC_NETS)

# Picture of the drawn core for the documents
layout-png: layout
	klayout -zz -r layout/png.py

# The check that CI runs
test: unit signoff

# Each step prints its wall time for the CPU record (scripts/cpu_record.tcl)
unit:
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
		echo "ci: step unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || exit 1; \
		echo "ci: step signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

# Trimmed threshold drift at the typical process with the code held (recorded, not gated)
drift: layout
	$(SIGNOFF) sim signoff/bucs.toml trim --corner tt --samples 0 --at vdd=1.08,1.32 --out build/drift_vdd
	$(SIGNOFF) sim signoff/bucs.toml trim --corner tt --samples 0 --at temp=-20,85 --out build/drift_temp

# Standby exit with the 25 mV reference tone already on (recorded, not gated)
exit-tone: layout
	$(SIGNOFF) sim signoff/bucs.toml exit_tone --corner tt --out build/exit_tone

# Carrier 1 mV above the die's threshold at the locked corners and at the
# box points of least margin (recorded, not gated)
NEAR_BOX_CORNERS ?= fs_typ_high_cold,ff_wcs_high_cold,ss_bcs_low_hot
near-threshold: layout
	$(SIGNOFF) sim signoff/bucs.toml near -D setting=$(SETTING) --corner tt,slow,fast --samples 0 --out $(RECORDS)/near
	$(SIGNOFF) sim signoff/box/bucs_box.toml near -D setting=$(SETTING) --corner $(NEAR_BOX_CORNERS) --samples 0 --out $(RECORDS)/near_box

# Early stops of the detect trials against full-length trials: the trim
# bench at tt and slow in both bands, nominal die and two mismatch samples,
# every trial run to its end (recorded in doc/early_stops.rst, not gated)
EARLY_RUNS := 433_nominal 433_samples 915_nominal 915_samples
early_config = $(if $(filter 915_%,$1),signoff/bucs915.toml,signoff/bucs.toml)
early_samples = $(if $(filter %_nominal,$1),0,2)

early-stops: layout
	rm -rf build/early
	@$(MAKE) --no-print-directory -j4 $(EARLY_RUNS:%=build/early/%/run.log)
	tclsh scripts/early_record.tcl $(foreach run,$(EARLY_RUNS),$(run)=build/early/$(run)) > doc/early_stops.rst

# signoff sim exits non-zero when a row misses, as the 915 MHz slow corner
# does, so the record itself checks that every run finished its search
build/early/%/run.log:
	@mkdir -p build/early
	-BUCS_TRIALS=full $(SIGNOFF) sim $(call early_config,$*) trim --corner tt,slow \
		--samples $(call early_samples,$*) -j 1 --out build/early/$* > build/early/$*.log 2>&1
	mv build/early/$*.log $@

# Thirty mismatch samples of the trimmed threshold at the slow corner (recorded, not gated)
mismatch-slow: layout
	$(SIGNOFF) sim signoff/bucs.toml trim --corner slow --samples 30 --out build/mismatch_slow

# Model threshold at every code and release after a 300 mV burst, one run a
# corner (recorded, not gated)
MODEL_CORNERS := tt slow fast

model-records: layout
	rm -rf build/model_records
	@$(MAKE) --no-print-directory -j3 $(MODEL_CORNERS:%=build/model_records/%/run.log)

build/model_records/%/run.log:
	@mkdir -p build/model_records
	$(SIGNOFF) sim signoff/bucs.toml model_records --corner $* --samples 0 \
		--out build/model_records/$* > build/model_records/$*.log 2>&1
	mv build/model_records/$*.log $@

# Datasheet plots, from the model records (make model-records), the last
# sign-off run (make signoff) and a timing run of their own at tt
plots: layout
	@command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh scripts/plots.tcl codes build/plots/threshold_code.dat build/model_records
	tclsh scripts/plots.tcl trimmed build/plots/trimmed_threshold.dat \
		build/signoff/bucs/spec/values.csv signoff/bucs.limits.toml
	rm -rf build/plots/timing
	$(SIGNOFF) sim signoff/bucs.toml timing --corner tt --samples 0 --out build/plots/timing
	tclsh scripts/plots.tcl timing build/plots/detect_release.dat build/plots/timing
	gnuplot doc/plots/threshold_code.gp
	gnuplot doc/plots/trimmed_threshold.gp
	gnuplot doc/plots/detect_release.gp

clean:
	rm -rf build


# Crossing corners, run outside CI with signoff sim only
CROSSING_CONFIG := signoff/crossings/bucs_crossings.toml
CROSSING_CORNERS := fast_low_supply slow_best_passives fast_worst_passives fast_cold slow_hot
CROSSING_BENCHES := loop settle standby power timing quiet trim
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)_$(bench)/run.log))
crossing_bench = $(lastword $(subst _, ,$1))
crossing_corner = $(patsubst %_$(call crossing_bench,$1),%,$1)

.PHONY: crossings crossing-runs

# Start from an empty folder, since the circuits change between runs
crossings: layout
	rm -rf build/crossings
	@$(MAKE) --no-print-directory -j$(shell nproc) crossing-runs
	@tclsh scripts/crossings.tcl build/crossings "$(CROSSING_CORNERS)" "$(CROSSING_BENCHES)"

crossing-runs: $(CROSSING_RUNS)

# Keep the status of each run, so that the table lists a failed run
build/crossings/%/run.log:
	@echo "== $(call crossing_bench,$*) at $(call crossing_corner,$*) started"
	@mkdir -p build/crossings
	@$(SIGNOFF) sim $(CROSSING_CONFIG) $(call crossing_bench,$*) --corner $(call crossing_corner,$*) --samples 0 \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; \
		status=$$?; \
		mkdir -p build/crossings/$*; \
		mv build/crossings/$*.log $@; \
		echo $$status > build/crossings/$*/status; \
		echo "== $(call crossing_bench,$*) at $(call crossing_corner,$*) ended with status $$status"


# Detect and release amplitudes of dout on a slow ramp at the locked corners,
# run outside CI with signoff sim only (recorded, not gated)
HYST_CONFIG := signoff/records/bucs_records.toml
HYST_CORNERS := tt slow fast

.PHONY: hysteresis hysteresis-runs

hysteresis: layout
	rm -rf $(RECORDS)/hysteresis
	@$(MAKE) --no-print-directory -j3 hysteresis-runs
	@tclsh scripts/crossings.tcl $(RECORDS)/hysteresis "$(HYST_CORNERS)" hyst

hysteresis-runs: $(HYST_CORNERS:%=$(RECORDS)/hysteresis/%_hyst/run.log)

# Keep the status of each run, so that the table lists a failed run
$(RECORDS)/hysteresis/%_hyst/run.log:
	@echo "== hyst at $* started"
	@mkdir -p $(RECORDS)/hysteresis
	@$(SIGNOFF) sim $(HYST_CONFIG) hyst -D setting=$(SETTING) --corner $* --samples 0 \
		--out $(RECORDS)/hysteresis/$*_hyst > $(RECORDS)/hysteresis/$*_hyst.log 2>&1; \
		status=$$?; \
		mkdir -p $(RECORDS)/hysteresis/$*_hyst; \
		mv $(RECORDS)/hysteresis/$*_hyst.log $@; \
		echo $$status > $(RECORDS)/hysteresis/$*_hyst/status; \
		echo "== hyst at $* ended with status $$status"


# Operating box, worst-point mismatch and code steps, run outside CI with
# signoff sim only (recorded, not gated)
BOX_CONFIG := signoff/box/bucs_box.toml
BOX_BENCH ?= trim
BOX_JOBS ?= $(shell nproc)
BOX_CORNERS := $(foreach setting,tt_typ sf_typ fs_typ ss_wcs ss_bcs ff_wcs ff_bcs,$(foreach supply,low high,$(foreach climate,cold hot,$(setting)_$(supply)_$(climate))))
WORST ?= fs_typ_high_cold
WORST_SAMPLES ?= 30
STEPS_CORNERS ?= tt slow fast

.PHONY: box box-runs mismatch-worst code-steps code-steps-runs chain-gain held-distance rest-currents

# Small-signal gain of the detection chain from g to ob at the 20 points of
# the box with typical passives, extracted core; the run prints both
# carriers (recorded in doc/threshold.rst, not gated)
GAIN_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach supply,low high,$(foreach climate,cold hot,$(process)_typ_$(supply)_$(climate))))
comma := ,
empty :=
space := $(empty) $(empty)

chain-gain: layout
	$(SIGNOFF) sim $(BOX_CONFIG) chain_gain --corner $(subst $(space),$(comma),$(GAIN_CORNERS)) \
		--samples 0 -j $(BOX_JOBS) --out $(RECORDS)/chain_gain

# Rest current of each block at tt, mid code (recorded in doc/threshold.rst,
# not gated)
rest-currents:
	$(SIGNOFF) sim $(BOX_CONFIG) rest_currents --corner tt --samples 0 --out $(RECORDS)/rest_currents

# Threshold at two held rest distances on the schematic core, at the trim
# conditions and the worst points of the box (recorded in doc/threshold.rst,
# not gated)
HELD_CORNERS ?= tt,ss_typ_trim,ff_typ_trim,ss_typ_low_cold,tt_typ_low_cold,ff_typ_high_cold,ff_typ_high_hot,ss_typ_high_cold

held-distance:
	$(SIGNOFF) sim $(BOX_CONFIG) held_d --schematic -D setting=$(SETTING) --corner $(HELD_CORNERS) \
		--samples 0 -j $(BOX_JOBS) --out $(RECORDS)/held_d

# Run one bench at one corner and keep its status, so that the table lists
# a failed run (bench, corner, run folder)
box_run = echo "== $1 at $2 started"; \
	mkdir -p $(dir $3); \
	$(SIGNOFF) sim $(BOX_CONFIG) $1 -D setting=$(SETTING) --corner $2 --samples 0 --out $3 > $3.log 2>&1; \
	status=$$?; \
	mkdir -p $3; \
	mv $3.log $3/run.log; \
	echo $$status > $3/status; \
	echo "== $1 at $2 ended with status $$status"

# The trim bench at the 28 corners of the box, with verdicts and the two
# corners of least margin. Another bench (BOX_BENCH=near) gets the plain
# table of its figures.
box: layout
	rm -rf $(RECORDS)/box
	@$(MAKE) --no-print-directory -j$(BOX_JOBS) box-runs
	@tclsh scripts/crossings.tcl $(if $(filter trim,$(BOX_BENCH)),--box) $(RECORDS)/box "$(BOX_CORNERS)" $(BOX_BENCH)

box-runs: $(BOX_CORNERS:%=$(RECORDS)/box/%_$(BOX_BENCH)/run.log)

$(RECORDS)/box/%_$(BOX_BENCH)/run.log:
	@$(call box_run,$(BOX_BENCH),$*,$(RECORDS)/box/$*_$(BOX_BENCH))

# Mismatch samples of the trim bench at one corner of the box, with every
# missed sample listed. The summary is printed even when a sample failed.
mismatch-worst: layout
	rm -rf $(RECORDS)/mismatch_worst
	@$(SIGNOFF) sim $(BOX_CONFIG) trim -D setting=$(SETTING) --corner $(WORST) --samples $(WORST_SAMPLES) --out $(RECORDS)/mismatch_worst; \
		status=$$?; \
		tclsh scripts/crossings.tcl --samples $(RECORDS)/mismatch_worst trim $(WORST) $(WORST_SAMPLES) && exit $$status

# Threshold at every code within 8 of the trimmed one, at the trim
# condition, with one table of code against threshold
code-steps: layout
	rm -rf $(RECORDS)/code_steps
	@$(MAKE) --no-print-directory -j3 code-steps-runs
	@tclsh scripts/crossings.tcl --codes $(RECORDS)/code_steps "$(STEPS_CORNERS)" steps

code-steps-runs: $(STEPS_CORNERS:%=$(RECORDS)/code_steps/%_steps/run.log)

$(RECORDS)/code_steps/%_steps/run.log:
	@$(call box_run,steps,$*,$(RECORDS)/code_steps/$*_steps)


# Trimmed threshold against the carrier at tt in each band setting, with the
# code held, run outside CI with signoff sim only (recorded, not gated)
CARRIER_CONFIG_433 ?= signoff/bucs.toml
CARRIER_CONFIG_915 ?= signoff/bucs915.toml
CARRIER_RUNS := 433_low 433_high 915_low 915_high
carrier_setting = $(firstword $(subst _, ,$1))
carrier_part = $(lastword $(subst _, ,$1))

.PHONY: carrier-record carrier-runs

carrier-record: layout
	rm -rf build/carrier
	@$(MAKE) --no-print-directory -j2 carrier-runs
	@command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh scripts/carrier_record.tcl build/carrier build/plots/threshold_carrier.dat signoff/bucs.limits.toml
	gnuplot doc/plots/threshold_carrier.gp

carrier-runs: $(CARRIER_RUNS:%=build/carrier/%/run.log)

# Keep each run's status and go on, so that the record step names what a
# failed run left out
build/carrier/%/run.log:
	@echo "== carrier_$(call carrier_part,$*) in the $(call carrier_setting,$*) MHz setting started"
	@mkdir -p build/carrier
	@$(SIGNOFF) sim $(CARRIER_CONFIG_$(call carrier_setting,$*)) carrier_$(call carrier_part,$*) \
		--corner tt --samples 0 --out build/carrier/$* > build/carrier/$*.log 2>&1; \
		status=$$?; \
		mkdir -p build/carrier/$*; \
		mv build/carrier/$*.log $@; \
		echo $$status > build/carrier/$*/status; \
		echo "== carrier_$(call carrier_part,$*) in the $(call carrier_setting,$*) MHz setting ended with status $$status"
