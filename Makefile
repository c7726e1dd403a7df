# Skorect build, simulation and test targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/skorect.toml
CORNER ?= tt

.PHONY: all deps rtl rtl-bench sim test signoff pending field-on act-edge field-loss field-dip sweep crossings blocks records datasheet clean

all: test

# Python packages that the measurement code and its tests import
deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

-include rtl/rtl.mk
-include layout/layout.mk

# The whole circuit at typical with 10 mA at VREG, on the drawn core
sim: deps rtl layout
	signoff sim $(CONFIG) top --corner $(CORNER) --samples 0 --at iload=0.01

# Logic testbench figures for the rtl bench of the configuration
rtl-bench: $(RTL_BUILD)/skorect_ctrl_tb.vvp $(RTL_BUILD)/skorect_ctrl_reset_tb.vvp
	vvp -n $(RTL_BUILD)/skorect_ctrl_tb.vvp
	vvp -n $(RTL_BUILD)/skorect_ctrl_reset_tb.vvp

# Measurement and logic tests
test: deps rtl
	$(MAKE) --no-print-directory rtl-test
	$(PYTHON) -m pytest -q tests

# Every check of both configurations, with the open items
signoff: deps rtl layout
	signoff run signoff/rect_core.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Runs for the design review, recorded in doc/runs
field-on act-edge field-loss field-dip: deps rtl layout
	bash scripts/review_run.sh $@

# The whole circuit at tt, 10 mA, over 2.3 to 2.8 Vp and -20 to 85 C, recorded in doc/runs
sweep: deps rtl layout
	bash scripts/sweep.sh

# Each block's shortest testbench at the crossing corners, recorded in doc/runs
crossings: deps rtl layout
	bash scripts/crossings.sh

# Long records on the model (yield, PCE against coupling and amplitude, start-up against load),
# and its start-up against the field-on runs, recorded in doc/runs
records: deps rtl layout
	$(PYTHON) scripts/model_records.py

# Datasheet plots from the records in doc/runs
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r scripts/plot_requirements.txt
	$(PYTHON) scripts/datasheet.py plots

# Block testbenches at one corner
blocks: deps rtl layout
	signoff sim scripts/blocks.toml cmp_delay --corner $(CORNER) --samples 0 --schematic
	signoff sim scripts/blocks.toml ldo_dc --corner $(CORNER) --samples 0 --schematic
	signoff sim scripts/blocks.toml ldo_dropout --corner $(CORNER) --samples 0 --schematic

clean:
	rm -rf build
