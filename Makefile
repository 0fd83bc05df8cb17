# Lavix build and tests

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build tables rtl stimulus test pytest signoff pending clean

# main job: sixteen bursts of the whole column at the typical corner
all: build
	signoff sim signoff/lavix.toml burst --corner typical

build: tables rtl

TABLES := build/tables/nmos_tt_27C.csv build/tables/nmos_ss_0C.csv build/tables/nmos_ff_85C.csv

tables: $(TABLES)

build/tables/nmos_tt_27C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner tt --temp 27

build/tables/nmos_ss_0C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner ss --temp 0

build/tables/nmos_ff_85C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner ff --temp 85

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# regenerate the committed vectors and stimuli
stimulus:
	$(PYTHON) -m lavix.stimulus

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
