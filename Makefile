PYTHON ?= python3
CONFIG := signoff/gazmit.toml
CORNER ?= tt
BENCHES := varactor tuning bias stability carrier burst sleep logic lockup model
CROSSINGS := ff_low_hot_bcs ff_low_hot_wcs ff_low_cold_bcs ff_low_cold_wcs ss_hot_bcs ss_cold_bcs ff_hot_wcs ff_high_cold_bcs
CROSSING_BENCHES := tuning tuning_curve bias stability logic lockup burst
MODEL_RUN := build/records/model_tt/spec/model/tt
RECORDS := spectrum-period ook-20kbps ook-1mbps ook-10mbps
TUNING_CORNERS := tt ss_hot ss_cold ff_hot
RESTART_CORNERS := tt ss_hot ss_cold ff_hot
RESTART_SLEEPS := 3 10 30 100
RESTART_RUNS := $(foreach corner,$(RESTART_CORNERS),$(foreach sleep,$(RESTART_SLEEPS),$(corner)-$(sleep)))
GDS := build/gds/core.gds
EXTRACTED := build/extracted/core_merged.spice
MISMATCH_JOBS ?= 2
MISMATCH_CORNERS := ss_hot,ff_low_hot_bcs
MISMATCH_RUN := build/records/mismatch_burst

.PHONY: all tables layout extracted layout-png test unit check burst lock clean crossings spectra $(RECORDS) \
	$(BENCHES) tuning-curve $(TUNING_CORNERS:%=tuning-curve-%) mismatch-burst stability-mismatch restart $(RESTART_RUNS:%=restart-%)

# A recipe that fails leaves no GDS or netlist behind that would pass for an up-to-date one.
.DELETE_ON_ERROR:

all: tables test

# SIZING TABLES
tables: build/tables/nmos_L0.5_tt.csv

build/tables/nmos_L0.5_tt.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

# CORE LAYOUT AND EXTRACTION
# Every bench target depends on the merged netlist, so a bench never simulates the extraction of
# an older layout or cell.
layout: $(GDS)

$(GDS): tools/layout_core.py tools/pcells.py
	$(PYTHON) tools/layout_core.py

# Magic extracts every finger as a transistor of its own. The simulated netlist merges them
# back into the schematic's devices, with every extracted capacitor kept. The old netlists are
# removed first, because signoff extract refuses a layout that does not match its schematic and
# would leave them behind.
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) cells/core.spice tools/merge_fingers.py
	rm -f build/extracted/core.spice $@
	signoff extract signoff/core.toml core -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice $@

layout-png: $(GDS)
	$(PYTHON) tools/plot_layout.py build/gds/core.gds doc/core_layout.png

# BENCHES AT ONE CORNER
$(BENCHES): $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# CROSSINGS
# Outside CI. Each crossing runs in a folder of its own, one bench after another, so
# `make -j 8 crossings` takes one core a crossing. A failed run is recorded, not fatal.
crossings: $(CROSSINGS:%=build/crossings/%.log)
	$(PYTHON) tools/crossings_table.py build/crossings > doc/crossings.rst

build/crossings/%.log: $(EXTRACTED)
	mkdir -p build/crossings
	-signoff sim crossings/gazmit.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
		--out build/crossings/gazmit_$* > $@ 2>&1
	-signoff sim crossings/core.toml core --corner $* -j 1 --out build/crossings/core_$* >> $@ 2>&1

# RECORDS FROM THE MODEL
# Outside CI. The model bench runs once at tt, and every record takes its block figures from that
# run. Each record target prints its figures, and `make spectra` writes them all into doc/.

$(MODEL_RUN)/model_blocks.json: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/records/model_tt

$(RECORDS): $(MODEL_RUN)/model_blocks.json
	$(PYTHON) -m gazmit.records $(MODEL_RUN) --record $@

spectra: $(MODEL_RUN)/model_blocks.json
	$(PYTHON) -m gazmit.records $(MODEL_RUN) --out doc --name "the model bench at tt on $(shell git rev-parse --short HEAD)"
	$(PYTHON) tools/plot_spectrum.py $(MODEL_RUN) doc/spectrum_tt.png --title "tt: 40 chips of the whole transmitter"

# TUNING CURVE
# Outside CI. Each corner is its own run of one ngspice thread, so `make -j 4 tuning-curve`
# takes four cores, and the plot is drawn only when every corner gave all of its figures.
tuning-curve: $(TUNING_CORNERS:%=tuning-curve-%)
	$(PYTHON) tools/plot_tuning.py $(TUNING_CORNERS:%=build/records/tuning_curve_%) \
		--csv doc/tuning_curve.csv --png doc/tuning_curve.png

$(TUNING_CORNERS:%=tuning-curve-%): tuning-curve-%: $(EXTRACTED)
	signoff sim $(CONFIG) tuning_curve --corner $* --samples 0 -j 1 --out build/records/tuning_curve_$*

# MISMATCH BURST
# Outside CI. The burst with eight fixed-seed mismatch samples at ss_hot and at ff, 1.08 V, 85 C
# with best-case passives, besides the nominal run at each, one ngspice thread a run. A failed
# sample is a row of the table, and the target then fails after writing it.
mismatch-burst: $(EXTRACTED)
	$(if $(filter 1 2 3 4,$(MISMATCH_JOBS)),,$(error MISMATCH_JOBS must be 1 to 4))
	mkdir -p build/records
	run=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- cells benches crossings records signoff tools gazmit || run="$$run with uncommitted changes"; \
	signoff sim records/mismatch_burst.toml burst --corner $(MISMATCH_CORNERS) --samples 8 -j $(MISMATCH_JOBS) \
		--out $(MISMATCH_RUN) > $(MISMATCH_RUN).log 2>&1; \
	$(PYTHON) tools/mismatch_table.py $(MISMATCH_RUN) --corners $(MISMATCH_CORNERS) --samples 8 \
		--run "$$run" --out doc/mismatch_burst.rst

# STABILITY UNDER MISMATCH
# Outside CI. The driver's dp, its loop and the kick's trip margin with eight fixed-seed mismatch
# samples at the four corners and at ff, 1.08 V, 85 C with best-case passives; the log holds
# every sample's figures.
stability-mismatch: $(EXTRACTED)
	mkdir -p build/records
	signoff sim records/stability_mismatch.toml stability --samples 8 -j 2 \
		--out build/records/stability_mismatch > build/records/stability_mismatch.log 2>&1; \
		status=$$?; cat build/records/stability_mismatch.log; exit $$status

# RESTART
# Outside CI. Each corner and sleep is its own run of one ngspice thread, so `make -j 4 restart`
# takes four cores. A failed run is recorded in the table, and the table then ends the target
# with an error.
restart: $(RESTART_RUNS:%=restart-%)
	$(PYTHON) tools/restart_table.py build/records/restart --rst doc/restart.rst --png doc/restart.png

$(RESTART_RUNS:%=restart-%): restart-%: $(EXTRACTED)
	-signoff sim records/restart.toml restart --corner $(word 1,$(subst -, ,$*)) --samples 0 -j 1 \
		--at sleep=$(word 2,$(subst -, ,$*)) --out build/records/restart/$*

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# Every configuration is run, and the target fails when any of them fails.
check: $(EXTRACTED)
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test: extracted unit check

clean:
	rm -rf build
