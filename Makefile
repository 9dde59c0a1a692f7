PYTHON ?= python3
CONFIG := signoff/downmix.toml
CORNER ?= tt_1v80_27
BENCHES := gain lo trim s11 idd det selftest startup

.PHONY: all deps tables sizes typ corners selftest sequencer test check clean

all: typ

# SET-UP
# Installs what the benches and tests import, once a machine.
deps: build/.deps

build/.deps:
	mkdir -p build
	command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib
	touch $@

# GM/ID TABLES
tables: build/tables/.stamp

build/tables/.stamp: scripts/tables.py signoff/downmix.limits.toml | build/.deps
	$(PYTHON) scripts/tables.py
	touch $@

sizes: tables
	$(PYTHON) scripts/size.py

# SEQUENCER IMAGE
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# BENCHES
typ: sequencer deps
	$(MAKE) corners CORNER=tt_1v80_27

corners: sequencer deps
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

selftest: sequencer deps
	signoff sim $(CONFIG) selftest --corner $(CORNER)

# TESTS AND SIGN-OFF
test: sequencer tables deps
	$(PYTHON) -m pytest -q tests

check: test
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
