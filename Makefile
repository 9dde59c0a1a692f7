SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/downmix.toml
CORE_CONFIG := signoff/core.toml
QUADRATURE_CONFIG := signoff/quadrature.toml
QUADRATURE_BENCHES := qgain qreverse qforce qlatch qs11
CORNER ?= tt_1v80_27
BENCHES := gain lo trim s11 idd latch det selftest
JOBS ?= $(shell nproc)

# CROSSINGS OUTSIDE CI
DEV_CONFIG := dev/dev.toml
CROSSINGS ?= ss_1v62_m40_rclow ss_1v62_85_rclow ff_1v98_m40_rchigh
CROSSING_BENCHES ?= gain lo s11 trim idd latch det
CROSSING_RUNS := build/crossings

.PHONY: all deps tables sizes typ corners quadrature quadrature-matching crossings matching selftest sequencer test check \
  datasheet clean

all: typ

# SET-UP
# What the benches and tests import goes into a virtual environment under build/, because Debian 12
# and later refuse pip in the system Python.
deps: $(VENV)/.deps

$(VENV)/.deps:
	command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)
	$(SYSTEM_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "$(SYSTEM_PYTHON) is older than Python 3.11"; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib
	touch $@

# GM/ID TABLES
tables: build/tables/.stamp

build/tables/.stamp: scripts/tables.py signoff/downmix.limits.toml | $(VENV)/.deps
	$(PYTHON) scripts/tables.py
	touch $@

sizes: tables
	$(PYTHON) scripts/size.py

# SEQUENCER IMAGE
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# DRAWN CORE
# The device generators run in Magic; placement, wiring and the picture need the klayout module.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: build/layout/core.spice doc/plots/core_layout.png

build/layout/core.gds: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py

# Capacitance-only extraction with parallel fingers merged into m=N, the netlist that the benches simulate. The
# kit scales its mismatch draw by mult, which M alone leaves at one finger's, so each merged device gets both.
build/layout/core.spice: build/layout/core.gds layout/extract.tcl design/core.spice
	rm -rf build/layout/extract $@
	mkdir -p build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl >build/layout/extract/magic.log 2>&1 || \
	  { tail -20 build/layout/extract/magic.log; exit 1; }
	grep -q '^\.subckt core ' $@ || { echo "no extracted core in $@"; tail -20 build/layout/extract/magic.log; exit 1; }
	sed -i -E 's/ M=([0-9]+)$$/ M=\1 mult=\1/' $@

doc/plots/core_layout.png: build/layout/core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@

# BENCHES
# The start-up bench runs at ss_1v62_85 alone, the one corner of its row.
typ: sequencer deps layout
	$(MAKE) corners CORNER=tt_1v80_27
	signoff sim $(CONFIG) startup --corner ss_1v62_85
	$(MAKE) quadrature CORNER=tt_1v80_27

corners: sequencer deps layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS)

# QUADRATURE FRONT END
# Its own configuration, on the schematic cells; the single-phase front end's benches do not run here.
quadrature: deps
	signoff sim $(QUADRATURE_CONFIG) $(QUADRATURE_BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS)

# MATCHING OUTSIDE CI
# Fixed-seed mismatch samples of a gain bench, each at its own trimmed code, tabulated in doc/NAME_CORNER.md: ten of
# the single-phase gain bench on the extracted core at tt and at the LO's worst corner, and twenty of the
# quadrature gain bench at tt and at ss_1v62_85, where its phase error spreads most.
MATCHING_SAMPLES ?= 10
MATCHING_CORNERS ?= tt_1v80_27 ff_1v62_85
QUADRATURE_SAMPLES ?= 20
QUADRATURE_MATCHING_CORNERS ?= tt_1v80_27 ss_1v62_85
matching: deps layout
matching: RUN_CONFIG := $(CONFIG)
matching: RUN_BENCH := gain
matching: RUN_SAMPLES := $(MATCHING_SAMPLES)
matching: RUN_CORNERS := $(MATCHING_CORNERS)
matching: RUN_NAME := matching
matching: RUN_FIGURES := cg_db lo_mv if_offset_mv code
matching: RUN_NETLIST := extracted core (build/layout/core.spice)
matching: RUN_COMMAND := make matching MATCHING_SAMPLES=$(MATCHING_SAMPLES)
quadrature-matching: deps
quadrature-matching: RUN_CONFIG := $(QUADRATURE_CONFIG)
quadrature-matching: RUN_BENCH := qgain
quadrature-matching: RUN_SAMPLES := $(QUADRATURE_SAMPLES)
quadrature-matching: RUN_CORNERS := $(QUADRATURE_MATCHING_CORNERS)
quadrature-matching: RUN_NAME := quadrature_matching
quadrature-matching: RUN_FIGURES := gain_i_db gain_q_db phase_error_deg imbalance_db image_rejection_db q_lag_deg lo_i_mv \
  lo_q_mv code
quadrature-matching: RUN_NETLIST := quadrature cells as schematics with wire estimates
quadrature-matching: RUN_COMMAND := make quadrature-matching QUADRATURE_SAMPLES=$(QUADRATURE_SAMPLES)
matching quadrature-matching:
	@commit=$$(git describe --always --dirty --abbrev=12) || exit 1; \
	for corner in $(RUN_CORNERS); do \
	  signoff sim $(RUN_CONFIG) $(RUN_BENCH) --corner $$corner --samples $(RUN_SAMPLES) -j $(JOBS) \
	    --out build/$(RUN_NAME)/$$corner; \
	  [ $$? -le 1 ] || exit 1; \
	  $(PYTHON) scripts/matching_table.py --runs build/$(RUN_NAME)/$$corner/spec/$(RUN_BENCH) --corner $$corner \
	    --figures "$(RUN_FIGURES)" --netlist "$(RUN_NETLIST)" --command "$(RUN_COMMAND)" --commit "$$commit" \
	    --output doc/$(RUN_NAME)_$$corner.md && cat doc/$(RUN_NAME)_$$corner.md || exit 1; \
	done

# TRIM CODES OUTSIDE CI
# The LO's smallest peak and frequency at every trim code at the two hot corners, in doc/trim_codes.md. A code
# that no corner trims to still shows what the bank's loss costs the LO there.
CODE_CORNERS ?= ss_1v62_85 ff_1v62_85
ALL_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
.PHONY: trim-codes
trim-codes: deps layout
	@commit=$$(git describe --always --dirty --abbrev=12) || exit 1; \
	for corner in $(CODE_CORNERS); do \
	  signoff sim $(CONFIG) lo_code --corner $$corner --samples 0 --at code=$(ALL_CODES) -j $(JOBS) \
	    --out build/trim_codes/$$corner; \
	  [ $$? -le 1 ] || exit 1; \
	done; \
	$(PYTHON) scripts/codes_table.py --runs build/trim_codes --command "make trim-codes" --commit "$$commit" \
	  --netlist "extracted core (build/layout/core.spice), the other blocks as schematics" \
	  --output doc/trim_codes.md $(CODE_CORNERS) && cat doc/trim_codes.md

# Each crossing gets its own run folder, so that its table.md judges that crossing alone. signoff sim
# exits 1 on a missed row, which still goes into the table, and 2 when it cannot run at all. The quadrature front
# end's benches run at the same crossings from their own configuration into doc/quadrature_crossings.md.
QUADRATURE_DEV_CONFIG := dev/quadrature_crossings.toml
.PHONY: quadrature-crossings
crossings: sequencer deps layout
crossings: RUN_CONFIG := $(DEV_CONFIG)
crossings: RUN_BENCHES := $(CROSSING_BENCHES)
crossings: RUN_FOLDER := $(CROSSING_RUNS)
crossings: RUN_TABLE := doc/crossings.md
crossings: RUN_NOTES := --core "extracted (build/layout/core.spice), with the other blocks as schematics" \
  --command 'make crossings CROSSINGS="$(CROSSINGS)" CROSSING_BENCHES="$(CROSSING_BENCHES)"'
quadrature-crossings: deps
quadrature-crossings: RUN_CONFIG := $(QUADRATURE_DEV_CONFIG)
quadrature-crossings: RUN_BENCHES := $(QUADRATURE_BENCHES)
quadrature-crossings: RUN_FOLDER := build/quadrature_crossings
quadrature-crossings: RUN_TABLE := doc/quadrature_crossings.md
quadrature-crossings: RUN_NOTES := --command 'make quadrature-crossings CROSSINGS="$(CROSSINGS)"'
crossings quadrature-crossings:
	@commit=$$(git describe --always --dirty --abbrev=12) || exit 1; \
	missed=0; \
	for corner in $(CROSSINGS); do \
	  echo "== crossing $$corner"; \
	  signoff sim $(RUN_CONFIG) $(RUN_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out $(RUN_FOLDER)/$$corner; status=$$?; \
	  [ $$status -le 1 ] || exit $$status; \
	  [ $$status -eq 0 ] || missed=1; \
	done; \
	$(PYTHON) scripts/crossings_table.py --config $(RUN_CONFIG) --runs $(RUN_FOLDER) \
	  --benches "$(RUN_BENCHES)" --commit "$$commit" --output $(RUN_TABLE) $(RUN_NOTES) $(CROSSINGS) || exit 1; \
	cat $(RUN_TABLE); \
	exit $$missed

selftest: sequencer deps layout
	signoff sim $(CONFIG) selftest --corner $(CORNER)

# MODEL
# Block runs, the model and its own transistor gain run at one corner; the model's figures are labelled as such.
.PHONY: model model-check
model: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# The model against transient runs of the whole front end at tt, outside CI (doc/model_check.md).
model-check: deps layout
	@commit=$$(git describe --always --dirty --abbrev=12) || exit 1; \
	signoff sim $(DEV_CONFIG) model_check --corner tt_1v80_27 --out build/model_check; \
	[ $$? -le 1 ] || exit 1; \
	$(PYTHON) scripts/model_check_table.py --runs build/model_check/spec/model_check/tt_1v80_27 \
	  --commit "$$commit" --command "make model-check" --output doc/model_check.md && cat doc/model_check.md

# NOISE CHECK OUTSIDE CI
# The double-sideband noise figure from seeded noise sources in transients of the whole front end at tt, on the
# schematic core (doc/noise_check.md), in about 50 CPU-minutes on four ngspice workers. MODEL_NF, the model's
# figure at tt with the run that made it, is printed beside the result.
MODEL_NF ?=
.PHONY: noise-check
noise-check: deps
	@commit=$$(git describe --always --dirty --abbrev=12) || exit 1; \
	signoff sim $(DEV_CONFIG) noise_check --corner tt_1v80_27 --schematic --out build/noise_check; \
	[ $$? -le 1 ] || exit 1; \
	$(PYTHON) scripts/noise_check_table.py --runs build/noise_check/spec/noise_check/tt_1v80_27 \
	  --commit "$$commit" --command "make noise-check" --model "$(MODEL_NF)" --output doc/noise_check.md && \
	  cat doc/noise_check.md

.PHONY: seqbench
seqbench: deps
	signoff sim $(CONFIG) seqbench

# SEQUENCER FLOW
# The stock OpenROAD flow and its bench alone. The flow's own folder is build/seqflow/spec/seqflow/*/flow.
.PHONY: sequencer-flow
sequencer-flow: deps
	signoff sim $(CONFIG) seqflow --out build/seqflow

# TESTS AND SIGN-OFF
test: sequencer tables deps layout
	$(PYTHON) -m pytest -q tests

# The front end's sign-off, the longest part, starts first and runs beside the unit tests and the drawn core's
# own configuration; its log follows theirs. The quadrature front end's sign-off comes last, on free cores: run
# beside the others, it stretched the CPU time of every run, to 184.3 CPU-minutes for the whole CI run of
# commit 6a92700. Every part runs whole even when another fails.
check: sequencer tables deps layout
	@start=$$(date +%s); status=0; mkdir -p build; \
	signoff run $(CONFIG) >build/downmix.signoff.log 2>&1 & front=$$!; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	wait $$front || status=1; \
	cat build/downmix.signoff.log; \
	signoff run $(QUADRATURE_CONFIG) || status=1; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# DATASHEET
# From the last sign-off run in build/signoff (make check) and the model's files there. The layout picture is
# the committed one from make layout, so a datasheet needs no Magic or KLayout. The quadrature front end's two
# plots come from its own sign-off run.
datasheet: deps
	$(PYTHON) scripts/datasheet.py
	$(PYTHON) scripts/quadrature_plots.py

clean:
	rm -rf build
