PYTHON ?= python3
CONFIG := signoff/gazmit.toml
CORNER ?= tt
BENCHES := varactor tuning bias stability carrier burst sleep logic lockup model
CROSSINGS := ff_low_hot_bcs ff_low_hot_wcs ff_low_cold_bcs ff_low_cold_wcs ss_hot_bcs ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := tuning tuning_curve bias stability logic lockup burst
MODEL_RUN := build/records/model_tt/spec/model/tt
RECORDS := spectrum-period ook-20kbps ook-1mbps ook-10mbps
TUNING_CORNERS := tt ss_hot ss_cold ff_hot
RESTART_CORNERS := tt ss_hot ss_cold ff_hot
RESTART_SLEEPS := 3 10 30 100
RESTART_RUNS := $(foreach corner,$(RESTART_CORNERS),$(foreach sleep,$(RESTART_SLEEPS),$(corner)-$(sleep)))

.PHONY: all tables layout extracted layout-png test unit check burst lock clean crossings spectra $(RECORDS) \
	$(BENCHES) tuning-curve $(TUNING_CORNERS:%=tuning-curve-%) restart $(RESTART_RUNS:%=restart-%)

all: tables test

# SIZING TABLES
tables: build/tables/nmos_L0.5_tt.csv

build/tables/nmos_L0.5_tt.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

# CORE LAYOUT
layout:
	$(PYTHON) tools/layout_core.py

# Magic extracts every finger as a transistor of its own. The simulated netlist merges them
# back into the schematic's devices, with every extracted capacitor kept.
extracted: layout
	signoff extract signoff/core.toml core -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

layout-png: layout
	$(PYTHON) tools/plot_layout.py build/gds/core.gds doc/core_layout.png

# BENCHES AT ONE CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# CROSSINGS
# Outside CI. Each crossing runs in a folder of its own, one bench after another, so
# `make -j 7 crossings` takes one core a crossing. A failed run is recorded, not fatal.
crossings: $(CROSSINGS:%=build/crossings/%.log)
	$(PYTHON) tools/crossings_table.py build/crossings > doc/crossings.rst

build/crossings/%.log: | extracted
	mkdir -p build/crossings
	-signoff sim crossings/gazmit.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
		--out build/crossings/gazmit_$* > $@ 2>&1
	-signoff sim crossings/core.toml core --corner $* -j 1 --out build/crossings/core_$* >> $@ 2>&1

# RECORDS FROM THE MODEL
# Outside CI. The model bench runs once at tt, and every record takes its block figures from that
# run. Each record target prints its figures, and `make spectra` writes them all into doc/.

$(MODEL_RUN)/model_blocks.json: | extracted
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

$(TUNING_CORNERS:%=tuning-curve-%): tuning-curve-%: | extracted
	signoff sim $(CONFIG) tuning_curve --corner $* --samples 0 -j 1 --out build/records/tuning_curve_$*

# RESTART
# Outside CI. Each corner and sleep is its own run of one ngspice thread, so `make -j 4 restart`
# takes four cores. A failed run is recorded in the table, and the table then ends the target
# with an error.
restart: $(RESTART_RUNS:%=restart-%)
	$(PYTHON) tools/restart_table.py build/records/restart --rst doc/restart.rst --png doc/restart.png

$(RESTART_RUNS:%=restart-%): restart-%: | extracted
	-signoff sim records/restart.toml restart --corner $(word 1,$(subst -, ,$*)) --samples 0 -j 1 \
		--at sleep=$(word 2,$(subst -, ,$*)) --out build/records/restart/$*

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# Every configuration is run, and the target fails when any of them fails.
check:
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test: extracted unit check

clean:
	rm -rf build
