# Lavix build and tests

PYTHON ?= python3
comma := ,
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build tables rtl seq stimulus test pytest signoff pending clean

# main job: sixteen bursts of the whole column at the typical corner
BURST_MINUTES ?= 10

all: build
	@echo "make: signoff sim signoff/lavix.toml burst --corner typical"
	@echo "make: sixteen bursts of the whole column through power-down with the sequencer, about $(BURST_MINUTES) minutes on one core"
	@start=$$(date +%s); \
	{ signoff sim signoff/lavix.toml burst --corner typical; echo $$? > build/burst.status; } 2>&1 | tee build/burst.log; \
	status=$$(cat build/burst.status); rm -f build/burst.status; \
	echo "make: burst bench finished in $$(( ($$(date +%s) - start + 30) / 60 )) minutes with status $$status"; \
	grep -E '^(burst |row )' build/burst.log || echo "make: the burst bench printed no figures"; \
	exit $$status

build: tables rtl gds

TABLES := build/tables/nmos_tt_27C.csv build/tables/nmos_ss_0C.csv build/tables/nmos_ss_85C.csv \
	build/tables/nmos_ff_85C.csv

tables: $(TABLES)

build/tables/nmos_tt_27C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner tt --temp 27

build/tables/nmos_ss_0C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner ss --temp 0

build/tables/nmos_ss_85C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner ss --temp 85

build/tables/nmos_ff_85C.csv: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py --corner ff --temp 85

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# sequencer's self-checking bench and reset test
# Compile on every run, because a patched copy of the project must never run a stale build.
SEQ_BENCH := benches/seq/sequencer_model.sv benches/seq/sequencer_check.sv \
	benches/seq/sequencer_reset_test.sv benches/seq/sequencer_bench.sv

seq:
	mkdir -p build/seq
	iverilog -g2012 -Wall -s sequencer_bench -o build/seq/sequencer_bench.vvp rtl/sequencer.sv $(SEQ_BENCH)
	vvp -n build/seq/sequencer_bench.vvp

# drawn blocks and their pictures
.PHONY: gds layout-png
DRAWN := synapse_array readout_core input_mirror weight_swap
gds: $(DRAWN:%=build/gds/%.gds)

build/gds/synapse_array.gds: layout/synapse_array.py layout/draw.py layout/pcells.py
	$(PYTHON) layout/synapse_array.py

build/gds/readout_core.gds: layout/readout.py layout/draw.py layout/pcells.py
	$(PYTHON) layout/readout.py

build/gds/input_mirror.gds: layout/input_mirror.py layout/draw.py layout/pcells.py
	$(PYTHON) layout/input_mirror.py

build/gds/weight_swap.gds: layout/weight_swap.py layout/draw.py layout/pcells.py
	$(PYTHON) layout/weight_swap.py

layout-png: gds
	for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png -r layout/png.py || exit 1; \
	done

# regenerate the committed vectors and stimuli
stimulus:
	$(PYTHON) -m lavix.stimulus

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run one after another on one core, beside
# the column's. A simulation takes a quarter more CPU time when every core is
# busy, so one core is left free.
MAIN_CONFIG := signoff/lavix.toml
CORES ?= $(shell nproc)
MAIN_JOBS ?= $(shell n=$$(($(CORES) - 2)); [ $$n -ge 1 ] && echo $$n || echo 1)
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: build
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	echo "signoff run on $(BLOCK_CONFIGS), one core, in the background into build/logs"; \
	( for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j 1 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done ) & blocks=$$!; \
	echo "signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG)"; \
	status=0; signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG) || status=1; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# each bench once at the crossings of the specification's ranges, outside make test
CROSSINGS := crossings/lavix_crossings.toml
CROSSINGS_BENCHES := wakeup powerdown dot dotdc settle startup stab syn_op syn_grid mirror_step readout_wake bias_op
CROSSINGS_CORNERS := ss_cold_low_wcs,ff_hot_low_bcs,ss_cold_low_bcs,ff_hot_low_wcs,ss_hot_low_wcs,ss_hot_low_bcs,ff_hot_high_wcs

CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: rtl gds
	@mkdir -p build
	@{ signoff sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j $(CROSSINGS_JOBS) --out build/crossings; \
	  echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.printout
	@status=$$(cat build/crossings.status); rm -f build/crossings.status; \
	mv build/crossings.printout build/crossings/printout.log || exit 1; \
	if [ "$$status" -gt 1 ]; then echo "crossings: signoff sim stopped with status $$status"; exit 1; fi
	$(PYTHON) tools/crossings_table.py --config $(CROSSINGS) --run build/crossings \
	  --printout build/crossings/printout.log --figures crossings/figures.txt \
	  --benches "$(CROSSINGS_BENCHES)" --corners $(CROSSINGS_CORNERS) --doc doc/crossings.rst

# benches of sweeps/lavix_sweeps.toml, outside make test
# Each bench runs in a folder of its own and leaves its printout in build/BENCH.log.
SWEEPS := sweeps/lavix_sweeps.toml

define sweep
	@mkdir -p build/sweeps
	@signoff sim $(SWEEPS) $(1) $(2) --out build/sweeps/$(1) > build/$(1).log 2>&1; \
	status=$$?; cat build/$(1).log; exit $$status
endef

# per-synapse offsets over fixed-seed mismatch samples
OFFSETS_JOBS ?= 8

.PHONY: offsets
offsets: rtl gds
	$(call sweep,offsets,-j $(OFFSETS_JOBS))

# the model with offsets and gains drawn from a short mismatch run
MODEL_JOBS ?= 3

.PHONY: model-mismatch
model-mismatch: rtl gds
	$(call sweep,model_mismatch,--corner typical$(comma)slow_cold$(comma)fast_hot -j $(MODEL_JOBS))

# wake-up after a long power-down over mismatch at slow_hot
WAKEUP_MISMATCH_JOBS ?= 8

.PHONY: wakeup-mismatch
wakeup-mismatch: rtl gds
	$(call sweep,wakeup_mismatch,-j $(WAKEUP_MISMATCH_JOBS))

# sequencer through the stock OpenROAD flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# datasheet plots in doc/ from runs kept in build/plots, outside make test
PLOTS_JOBS ?= 2
PLOTS_SAMPLES ?= 30

.PHONY: plots plots-draw
plots: rtl gds layout-png
	$(PYTHON) tools/plots.py run --jobs $(PLOTS_JOBS) --samples $(PLOTS_SAMPLES)
	$(PYTHON) tools/plots.py draw

# redraw from the runs already kept
plots-draw:
	$(PYTHON) tools/plots.py draw

clean:
	rm -rf build
