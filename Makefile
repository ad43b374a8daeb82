# ==============================================================================
# Makefile   Build, test and sign-off targets for the Porci macro
# ==============================================================================

PYTHON     ?= build/venv/bin/python
VENV       := build/venv/installed
IVERILOG   ?= iverilog
COSIM_DIR  := build/cosim
COSIM_VVP  := $(COSIM_DIR)/porci_conv_cosim.vvp
RTL        := rtl/porci_conv_cosim.sv rtl/porci_conv.sv rtl/porci_clock_gate.sv
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN      := porci_header porci_ota porci_bias porci_osc
LAYOUT     := $(DRAWN:%=build/layout/%.gds)

.PHONY: venv cosim layout layout-plots rules convert logic flow crossings load-sweep noise transfer mismatch power-split plots test pytest signoff clean

# An empty HOME must work, so the tools get a folder of their own and pip
# keeps no cache.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
export PIP_NO_CACHE_DIR              := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
venv: $(VENV)

$(VENV): requirements.txt
	mkdir -p $(HOME)
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Icarus image for ngspice d_cosim (simulation="ivlng")
# ------------------------------------------------------------------------------
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(RTL)
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s porci_conv_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Drawn blocks from the kit's PCells
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

# The venv is order-only, so a copied tree with an older stamp, as a planted
# fault builds, draws without installing the packages again.
# The kit's PCell library writes each module it preprocesses to one fixed
# name in the temporary folder and removes it after loading, so drawings run
# side by side, as planted faults do, gave each other a missing file. Each
# drawing gets a temporary folder of its own.
build/layout/%.gds: layout/%.py layout/draw.py | $(VENV)
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON) layout/$*.py $@

# The committed pictures of the drawn blocks
layout-plots: layout
	for cell in $(DRAWN); do \
	    mkdir -p build/tmp/$$cell; \
	    TMPDIR=$(CURDIR)/build/tmp/$$cell $(PYTHON) layout/$$cell.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet plots from the last whole run and 'make transfer'
plots: layout-plots
	$(PYTHON) bench/plots.py
	$(PYTHON) bench/characteristics.py

rules: layout $(VENV)
	$(PYTHON) layout/rules.py $(LAYOUT)

# ------------------------------------------------------------------------------
# Whole circuit converting 5, 20 and 50 uA at typical
# ------------------------------------------------------------------------------
convert: cosim layout $(VENV)
	signoff sim signoff/porci.toml convert --corner tt --at iload=5e-6,20e-6,50e-6

# ------------------------------------------------------------------------------
# Logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
logic: $(VENV)
	signoff sim signoff/porci.toml logic --corner tt

# ------------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
crossings: cosim layout $(VENV)
	$(PYTHON) bench/crossings.py

# ------------------------------------------------------------------------------
# Bench load trim and start-up over process, supply and temperature
# ------------------------------------------------------------------------------
# About 5 minutes on two cores (JOBS sets them), so it stays out of 'make test'.
load-sweep: $(VENV)
	$(PYTHON) bench/load_sweep.py

# ------------------------------------------------------------------------------
# Code repeatability from .noise at three loads and corners
# ------------------------------------------------------------------------------
noise: layout $(VENV)
	$(PYTHON) bench/noise.py

# ------------------------------------------------------------------------------
# Logic flow of porci_conv with its timing and power, outside signoff
# ------------------------------------------------------------------------------
# The same script as the flow bench, about a minute on two cores.
flow: $(VENV)
	PYTHON=$(PYTHON) flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Model transfer at each corner's fit, outside CI
# ------------------------------------------------------------------------------
# The model bench runs at tt, slow and fast first, about 9 minutes on two
# cores (JOBS sets them), and writes doc/transfer.rst.
transfer: cosim layout $(VENV)
	$(PYTHON) bench/transfer.py

# ------------------------------------------------------------------------------
# Analog power of each block at 5 and 50 uA, outside CI
# ------------------------------------------------------------------------------
# The power bench beside a metered copy of the top, 12 to 30 minutes a load.
power-split: cosim layout $(VENV)
	signoff sim signoff/porci.toml power_split --corner tt --at iload=5e-6,50e-6

# ------------------------------------------------------------------------------
# Plain and chopped copy error in mismatch, outside CI
# ------------------------------------------------------------------------------
# The copy and chop benches in 30 samples at 5, 20 and 50 uA at typical
# (SAMPLES and JOBS set them), into doc/mismatch.rst and doc/plot_mismatch.png.
# 180 runs of 10 to 20 s each.
mismatch: layout $(VENV)
	$(PYTHON) bench/mismatch.py

# ------------------------------------------------------------------------------
# Checks that CI runs
# ------------------------------------------------------------------------------
# pytest exits with 5 when it collects nothing, which counts as a failure here.
pytest: $(VENV)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The configurations run side by side, each into its own log, which are
# printed in turn once all have ended, so that the drawn oscillator's long
# DRC and osc runs overlap porci's.
signoff: cosim layout $(VENV)
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest rules signoff

clean:
	rm -rf build/cosim build/layout build/signoff build/flow
