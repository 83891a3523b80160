PYTHON ?= python3
CONFIG := signoff/gazmit.toml
CORNER ?= tt
BENCHES := varactor tuning bias carrier burst sleep logic

.PHONY: all tables layout layout-png test unit check burst lock clean $(BENCHES)

all: tables test

# SIZING TABLES
tables: build/tables/nmos_L0.5_tt.csv

build/tables/nmos_L0.5_tt.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

# CORE LAYOUT
layout:
	$(PYTHON) tools/layout_core.py

layout-png: layout
	$(PYTHON) tools/plot_layout.py build/gds/core.gds doc/core_layout.png

# BENCHES AT ONE CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

check:
	signoff run $(CONFIG)

test: unit check

clean:
	rm -rf build
