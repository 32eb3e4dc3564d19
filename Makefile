CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block
CROSSINGS := op lna_block lo_block quad_block match stability
PACKAGES := tcl tcllib patch gnuplot-nox
CELLS := lna_core mixer_quad
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all test deps measure signoff blocks crossings layout pictures datasheet datasheet-table lock clean skew trim-drift lo-drive compression-check trim-sweep

# signoff sim fails on any miss, so scripts/main.tcl lets it pass only when every
# row that missed stands in signoff/pending
all: deps layout
	tclsh scripts/main.tcl signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9

test: deps measure signoff

# debian packages, installed only where missing
deps:
	@missing=""; \
	for package in $(PACKAGES); do \
		dpkg-query -W -f '$${Status}' $$package 2>/dev/null | grep -q 'ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "installing$$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi

measure: deps
	tclsh tests/all.tcl

signoff: deps layout
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

layout: $(CELLS:%=build/layout/%.gds)

# magic also leaves build/layout/CELL.mag
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/$*.magic.log 2>&1 || (tail -20 build/$*.magic.log; exit 1)
	test -s $@ || (tail -20 build/$*.magic.log; exit 1)

pictures: $(CELLS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# every bench runs at every crossing and sign-off corner, failures too, and the logs keep them all
crossings: deps layout
	mkdir -p build
	rm -f build/crossings.log build/crossings_signoff.log
	status=0; \
	for bench in $(CROSSINGS); do signoff sim bench/crossings.toml $$bench >> build/crossings.log 2>&1 || status=1; done; \
	for bench in $(CROSSINGS); do signoff sim signoff/frontend.toml $$bench >> build/crossings_signoff.log 2>&1 || status=1; done; \
	cat build/crossings.log build/crossings_signoff.log; \
	tclsh scripts/crossings.tcl -doc doc/crossings.rst -benches "$(CROSSINGS)" \
		build/crossings.log bench/crossings.toml build/crossings_signoff.log signoff/frontend.toml || status=1; \
	exit $$status

# Each sweep is one signoff sim call, which empties its folder on the next call,
# so the records that the plots read are copied to build/datasheet/BENCH first.
DATASHEET_CORES ?= 3
GAIN_CORNERS := tt,ss_hot,ff_cold
GAIN_FREQUENCIES := 5.10e9,5.15e9,5.20e9,5.25e9,5.30e9,5.35e9,5.40e9
NOISE_CORNERS := tt,ss_hot,ff_cold
MATCH_CORNERS := tt,ss_cold,ss_hot,ff_cold
COMPRESSION_CORNERS := tt,ss_cold,ff_cold
SWEEP_INPUTS := $(wildcard circuit/*.spice) bench/fixture.spice bench/common.tcl $(wildcard meas/*.tcl) \
	signoff/frontend.toml signoff/frontend.limits.toml $(CELLS:%=build/layout/%.gds)
SIMULATED := circuit bench meas layout signoff
PLOTS := gain noise s11 compression
DRAWN := $(PLOTS:%=doc/datasheet/%.png) doc/datasheet/two_tone.png

# $(1) bench, $(2) arguments of signoff sim, $(3) files kept from each run folder
define sweep
	rm -rf build/datasheet/$(1) build/datasheet/$(1).new
	signoff sim -j $(DATASHEET_CORES) signoff/frontend.toml $(1) $(2)
	mkdir -p build/datasheet/$(1).new
	for run in build/signoff/frontend.sim.$(1)/spec/$(1)/*/; do \
		folder=build/datasheet/$(1).new/$$(basename $$run); \
		mkdir -p $$folder; \
		for file in $(3); do cp $$run/$$file $$folder/ || exit 1; done; \
	done
	ls build/signoff/frontend.sim.$(1)/netlists > build/datasheet/$(1).new/netlists.txt
	printf '%s\n%s%s\n' "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(git rev-parse --short HEAD)" \
		"$$(git diff --quiet HEAD -- $(SIMULATED) || echo -dirty)" > build/datasheet/$(1).new/run.txt
	cp build/signoff/frontend.sim.$(1)/spec/values.csv build/datasheet/$(1).new/
	mv build/datasheet/$(1).new build/datasheet/$(1)
endef

datasheet: datasheet-table $(DRAWN)

datasheet-table:
	mkdir -p build/datasheet
	flock build/datasheet/document.lock tclsh scripts/datasheet.tcl table build/signoff/frontend/spec/values.csv doc/datasheet.rst

# The gain sweep holds the LO at 0 dBm and runs no mismatch samples, so that the
# lo_margin and image_rejection rows add no runs to it.
build/datasheet/conversion/values.csv: $(SWEEP_INPUTS) bench/conversion.sp bench/conversion.tcl
	$(call sweep,conversion,--corner $(GAIN_CORNERS) --at frf=$(GAIN_FREQUENCIES) --at lo_emf=0.894 --samples 0,post.log)

build/datasheet/noise/values.csv: $(SWEEP_INPUTS) bench/noise.sp bench/noise.tcl
	$(call sweep,noise,--corner $(NOISE_CORNERS) --at frf=5.25e9,post.log)

build/datasheet/match/values.csv: $(SWEEP_INPUTS) bench/match.sp bench/match.tcl
	$(call sweep,match,--corner $(MATCH_CORNERS),match.txt)

build/datasheet/compression/values.csv: $(SWEEP_INPUTS) bench/compression.sp bench/compression.tcl
	$(call sweep,compression,--corner $(COMPRESSION_CORNERS) --at frf=5.25e9,post.log)

# the model runs last, so that a missing model bench stops make after every other plot
build/datasheet/model/values.csv: $(SWEEP_INPUTS) | $(PLOTS:%=doc/datasheet/%.png)
	tclsh scripts/datasheet.tcl bench signoff/frontend.toml model
	$(call sweep,model,--corner tt,two_tone.txt)

doc/datasheet/gain.png: build/datasheet/conversion/values.csv
doc/datasheet/noise.png: build/datasheet/noise/values.csv
doc/datasheet/s11.png: build/datasheet/match/values.csv
doc/datasheet/compression.png: build/datasheet/compression/values.csv
doc/datasheet/two_tone.png: build/datasheet/model/values.csv build/datasheet/compression/values.csv

# the caption of each plot names its run, and plots drawn side by side share the document
doc/datasheet/%.png: scripts/datasheet.tcl scripts/plot/%.gp scripts/plot/style.gp
	mkdir -p build/datasheet/plot doc/datasheet
	tclsh scripts/datasheet.tcl $* build/datasheet build/datasheet/plot
	gnuplot -e "folder = 'build/datasheet/plot'; output = '$@'" scripts/plot/$*.gp
	flock build/datasheet/document.lock tclsh scripts/datasheet.tcl caption doc/datasheet.rst $* build/datasheet

# i/q phase error against the LO chain's edges over mismatch samples, outside CI
# An empty SEED runs the row's own fixed samples. lo_emf = 0.894 keeps the runs of
# the 3 dB weak lo_margin row out. TRIM=1 runs the trim bench's search in each
# sample instead and reports the untrimmed and trimmed image rejection.
CONFIG ?= signoff/frontend.toml
SEED ?=
SAMPLES ?= 8
SKEW_CORES ?= 6
TRIM ?=
SKEW_BENCH = $(if $(TRIM),trim,conversion)
SKEW_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.$(SKEW_BENCH)

# signoff sim fails when a sample misses the image rejection row, so its status is
# left to the report, which fails on a sample without its figures; pipefail, so
# that a failed report fails make through tee
skew: deps layout
	-signoff sim $(CONFIG) $(SKEW_BENCH) --corner tt --at frf=5.25e9 $(if $(TRIM),,--at lo_emf=0.894) \
		--samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) -j $(SKEW_CORES)
	set -o pipefail; tclsh scripts/skew.tcl $(if $(TRIM),-trim $(SKEW_RUN) trim,$(SKEW_RUN)) | tee build/skew.txt

# the code that the search finds at 27 C in each of the row's samples, kept at -20
# and 85 C, outside CI
trim-drift: deps layout
	-signoff sim $(CONFIG) trim_drift --corner tt --at frf=5.25e9 --samples $(SAMPLES) \
		$(if $(SEED),--seed $(SEED)) -j $(SKEW_CORES)
	set -o pipefail; tclsh scripts/skew.tcl -trim build/signoff/$(basename $(notdir $(CONFIG))).sim.trim_drift trim_drift \
		| tee build/trim_drift.txt

# each LO phase at -6 and +3 dBm, then at 45 % duty, at every corner, outside CI
# signoff sim fails when a row misses at these drives, so its status is left to the
# report, which fails on a run without a post.log.
LO_DRIVE_CORES ?= 6
LO_DRIVE_SIM = signoff sim $(CONFIG) conversion --corner tt,ss_cold,ss_hot,ff_cold --at frf=5.25e9

lo-drive: deps layout
	-$(LO_DRIVE_SIM) --at lo_emf=0.448,1.263 --samples 0 -j $(LO_DRIVE_CORES) --out build/lo_drive/level
	-$(LO_DRIVE_SIM) --at lo_duty=0.45 --at lo_emf=0.894 --samples 0 -j $(LO_DRIVE_CORES) --out build/lo_drive/duty
	set -o pipefail; tclsh scripts/lo_drive.tcl build/lo_drive/level build/lo_drive/duty | tee build/lo_drive.txt

# fixed-power compression runs against the stepped record at one corner, outside CI
# The lowest power is the small-signal reference, and the others must bracket the
# 1 dB point at CHECK_CORNER.
CHECK_CORNER ?= ss_cold
CHECK_POWERS ?= -40,-22,-21,-20,-19,-18,-17
CHECK_RUNS = build/signoff/$(basename $(notdir $(CONFIG))).sim

compression-check: deps layout
	signoff sim $(CONFIG) compression --corner $(CHECK_CORNER) -j 3
	signoff sim $(CONFIG) compression_point --corner $(CHECK_CORNER) --at pin_dbm=$(CHECK_POWERS) -j 3
	tclsh scripts/compression_check.tcl $(CHECK_RUNS).compression/spec/compression \
		$(CHECK_RUNS).compression_point/spec/compression_point

# the i/q phase trim at every code, each corner and both lo drives, outside CI
# TRIM_REACH names a folder of trim_reach records at the same eight cases, which
# are then not run again. The sims' status is left to the report, which fails on a
# missing run or figure, and on a case that misses the trim's targets.
TRIM_SWEEP_CORES ?= 4
TRIM_REACH ?=
TRIM_SWEEP_CASES = --corner tt,ss_cold,ss_hot,ff_cold --at lo_emf=0.894,0.633 -j $(TRIM_SWEEP_CORES)

trim-sweep: deps layout
	-signoff sim $(CONFIG) trim_sweep $(TRIM_SWEEP_CASES) --out build/trim_sweep/sweep
	$(if $(TRIM_REACH),,-signoff sim $(CONFIG) trim_reach $(TRIM_SWEEP_CASES) --out build/trim_sweep/reach)
	-signoff sim $(CONFIG) compression --corner ss_cold --at trim_code=0,32,63 -j $(TRIM_SWEEP_CORES) \
		--out build/trim_sweep/compression
	set -o pipefail; tclsh scripts/trim_sweep.tcl build/trim_sweep/sweep $(or $(TRIM_REACH),build/trim_sweep/reach) \
		build/trim_sweep/compression | tee build/trim_sweep.txt

# the gate skew against code of the last make trim-sweep, for the datasheet
doc/datasheet/trim.png: build/trim_sweep.txt scripts/plot/trim.gp scripts/plot/style.gp
	mkdir -p build/datasheet/plot doc/datasheet
	awk '/^gate skew at every code/ {found = 1; next} found && NF' $< > build/datasheet/plot/trim.txt
	test -s build/datasheet/plot/trim.txt
	gnuplot -e "data = 'build/datasheet/plot/trim.txt'; output = '$@'" scripts/plot/trim.gp

lock:
	signoff lock

clean:
	rm -rf build

