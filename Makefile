# ganocap: simulation, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise dc step power psrr stab startup recover range bias buffer buffer_loop mirror mirror_z1
CORNER ?= tt

.PHONY: all sim test check signoff dc200 $(addprefix sim-,$(BENCHES))

all: check

# every bench at one corner, then the figures of each
sim: $(addprefix sim-,$(BENCHES))
	@echo
	@echo "| bench | run | figures |"
	@echo "|---|---|---|"
	@for bench in $(BENCHES); do \
	  sed -n 's/^\([a-z_0-9]*\) \($(CORNER)[^:]*\): \(.*\)/| \1 | \2 | \3 |/p' build/sim/$$bench.$(CORNER).txt; \
	done

sim-%: gds
	@mkdir -p build/sim
	$(SIGNOFF) sim signoff/ganocap.toml $* --corner $(CORNER) > build/sim/$*.$(CORNER).txt 2>&1 \
	  || { cat build/sim/$*.$(CORNER).txt; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# the sign-off of every configuration; its last line is the verdict
signoff: gds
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

.PHONY: gds layout-png

# the drawn core and its picture
gds:
	$(PYTHON) layout/gcm_core.py

layout-png: gds
	$(PYTHON) layout/render.py
