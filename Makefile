# ============================================================================
# Makefile  Build, lock run and tests
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/cedrin.toml

.PHONY: all lock test unit tuning flow wire2 mismatch100 crossings clean

all: cosim model

include rtl/rtl.mk
include model/model.mk

# ----------------------------------------------------------------------------
# Whole transistor loop at typical
# ----------------------------------------------------------------------------

lock: cosim
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m cedrin.plots lock build/signoff/cedrin.sim.loop/spec/loop/tt/loop_cycles.csv \
	  doc/lock_transient_tt.png --set-point-ps 0

# ----------------------------------------------------------------------------
# DCO tuning curve at typical, from the DCO bench's band lines
# ----------------------------------------------------------------------------

tuning:
	signoff sim $(CONFIG) dco --corner tt
	awk 'BEGIN {print "coarse,f_fine0_ghz,f_fine127_ghz"} /^band [0-9]+:/ {sub(":", "", $$2); print $$2 "," $$3 "," $$4}' \
	  build/signoff/cedrin.sim.dco/spec/dco/tt/run.log > build/dco_bands_tt.csv
	$(PYTHON) -m cedrin.plots tuning build/dco_bands_tt.csv doc/dco_tuning_tt.png

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, outside CI, with the layout PNG
# ----------------------------------------------------------------------------

flow:
	$(PYTHON) -m cedrin.flow_bench
	$${PYTHON_EXE:-python3} flow/layout_png.py \
	  build/flow_bench/flow/results/asap7/cedrin_ctrl/base/6_final.gds doc/logic_layout.png

# ----------------------------------------------------------------------------
# Runs outside CI, recorded under doc/sweeps
# ----------------------------------------------------------------------------
# Loop and model at the doubled-wire corners, and the mismatch benches there
wire2: cosim model
	$(PYTHON) -m cedrin.sweep wire2

# A hundred seeds of each mismatch bench, in slices run side by side
mismatch100:
	$(PYTHON) -m cedrin.sweep mismatch100

# Slow and cold, and fast, hot and low supply: loop, DCO and TDC
crossings: cosim model
	$(PYTHON) -m cedrin.sweep crossings

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest tests -q

# The checks ahead of signoff run two at a time, each target's output kept
# together
test:
	$(MAKE) -j2 --output-sync=target unit tb cosim-smoke
	signoff run $(CONFIG)

clean:
	rm -rf build
