# ganocap: simulation, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise dc step power psrr stab startup recover bias buffer buffer_loop mirror mirror_z1 model
SCHEMATIC_BENCHES := range noise
CORNER ?= tt

.PHONY: all sim test check signoff dc200 $(addprefix sim-,$(BENCHES))

all: check

# every bench at one corner, then the figures of each; the schematic benches read inside devices
sim: $(addprefix sim-,$(BENCHES)) $(addprefix schematic-,$(SCHEMATIC_BENCHES))
	@echo
	@echo "| bench | run | figures |"
	@echo "|---|---|---|"
	@for run in $(BENCHES) $(addprefix schematic.,$(SCHEMATIC_BENCHES)); do \
	  sed -n 's/^\([a-z_0-9]*\) \($(CORNER)[^:]*\): \(.*\)/| \1 | \2 | \3 |/p' build/sim/$$run.$(CORNER).txt \
	    | sed "s/^| \([a-z_0-9]*\) |/| $$run |/"; \
	done

sim-%: gds model
	@mkdir -p build/sim
	$(SIGNOFF) sim signoff/ganocap.toml $* --corner $(CORNER) --out build/sim/$* > build/sim/$*.$(CORNER).txt 2>&1 \
	  || { cat build/sim/$*.$(CORNER).txt; exit 1; }

schematic-%: gds model
	@mkdir -p build/sim
	$(SIGNOFF) sim signoff/ganocap_schematic.toml $* --corner $(CORNER) --out build/sim/schematic.$* \
	  > build/sim/schematic.$*.$(CORNER).txt 2>&1 || { cat build/sim/schematic.$*.$(CORNER).txt; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# the sign-off of every configuration; its last line is the verdict
signoff: gds model
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

# the DC error over 200 mismatch samples at both reference ends, at the dc_error row's worst corner
DC_CORNER ?= tt
dc200: gds
	@mkdir -p build
	$(SIGNOFF) sim signoff/ganocap.toml dc --corner $(DC_CORNER) --samples 200 --out build/dc200 > build/dc200.txt; \
	  status=$$?; cat build/dc200.txt; exit $$status

# measurement test cases are generated, never edited
cases:
	$(PYTHON) tests/cases/make_cases.py

.PHONY: model

# the Verilog-A model, compiled for ngspice
OPENVAF ?= openvaf
model: build/model/ganocap.osdi

build/model/ganocap.osdi: model/ganocap.va
	@mkdir -p build/model
	$(OPENVAF) model/ganocap.va -o $@.part
	mv $@.part $@

.PHONY: gds layout-png

# every drawn block, then the top that places them, and their pictures
LEAVES := $(filter-out layout/devices.py layout/render.py layout/ganocap.py,$(wildcard layout/*.py))
LAYOUTS := $(LEAVES) layout/ganocap.py
gds:
	@for script in $(LAYOUTS); do echo "$(PYTHON) $$script"; $(PYTHON) $$script || exit 1; done

layout-png: gds
	$(PYTHON) layout/render.py $(notdir $(basename $(LAYOUTS)))

.PHONY: crossings

# Crossings that CI does not run, one run folder per crossing and bench
# signoff sim exits non-zero on a missed row as well as on a failed run, so both land in
# build/crossings/failed and the target fails after every run has been made.
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_BENCHES := bias buffer buffer_loop mirror mirror_z1 recover ac dc psrr stab startup
CROSSING_REFS := --at vref=1.2,1.5
CROSSINGS := ff_3v0_85c ss_3v6_m40c ss_lowrc_m40c ss_lowrc_85c ff_highrc_85c ff_highrc_m40c

crossing.ff_3v0_85c := --corner ff_hot --at vdd=3.0
crossing.ss_3v6_m40c := --corner ss_cold --at vdd=3.6
crossing.ss_lowrc_m40c := --corner ss_lowrc
crossing.ss_lowrc_85c := --corner ss_lowrc --at temp=85
crossing.ff_highrc_85c := --corner ff_highrc
crossing.ff_highrc_m40c := --corner ff_highrc --at temp=-40

# The bias bench does not read vref, so it runs once.
define crossing_run
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(2) $(crossing.$(1)) $(if $(filter bias,$(2)),,$(CROSSING_REFS)) \
	  --samples 0 -j 3 --out build/crossings/$(1)/$(2) > build/crossings/$(1)/$(2).txt 2>&1 \
	  || echo "$(1) $(2)" >> build/crossings/failed

endef

crossings: gds
	rm -rf build/crossings
	mkdir -p $(addprefix build/crossings/,$(CROSSINGS))
	git rev-parse HEAD > build/crossings/commit
	$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(call crossing_run,$(crossing),$(bench))))
	@grep -h '^row ' $(foreach crossing,$(CROSSINGS),build/crossings/$(crossing)/*.txt) | grep -v ', met' || true
	@if [ -s build/crossings/failed ]; then echo "crossings: runs that missed a row or could not run:"; cat build/crossings/failed; exit 1; fi

.PHONY: plots

# datasheet plots from the run folders of a sign-off run; the label names that run. The noise
# plot reads the schematic's run, where the devices keep their names.
PLOT_RUN ?= build/signoff/ganocap
PLOT_NOISE_RUN ?= $(dir $(PLOT_RUN))ganocap_schematic
PLOT_LABEL ?= signoff run signoff/ganocap.toml of commit $(shell git rev-parse --short HEAD)
PLOT_NOISE_LABEL ?= signoff run signoff/ganocap_schematic.toml of commit $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	$(PYTHON) doc/plots.py $(PLOT_RUN) "$(PLOT_LABEL)" $(PLOT_NOISE_RUN) "$(PLOT_NOISE_LABEL)"
