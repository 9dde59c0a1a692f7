PYTHON ?= python3
CONFIG := signoff/downmix.toml
CORNER ?= tt_1v80_27
BENCHES := gain lo trim s11 idd det selftest startup

.PHONY: all tables sizes typ corners selftest sequencer test check clean

all: typ

# GM/ID TABLES
tables: build/tables/.stamp

build/tables/.stamp: scripts/tables.py signoff/downmix.limits.toml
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
typ: sequencer
	$(MAKE) corners CORNER=tt_1v80_27

corners: sequencer
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

selftest: sequencer
	signoff sim $(CONFIG) selftest --corner $(CORNER)

# TESTS AND SIGN-OFF
test: sequencer tables
	$(PYTHON) -m pytest -q tests

check: test
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
