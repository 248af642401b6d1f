# ============================================================================
# Makefile  Build, lock run and tests
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/cedrin.toml

.PHONY: all lock test unit plots clean

all: cosim

include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Whole transistor loop at typical
# ----------------------------------------------------------------------------

lock: cosim
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m cedrin.plots lock build/signoff/cedrin.sim.loop/spec/loop/tt/loop_cycles.csv doc/lock_transient_tt.png

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest tests -q

test: unit tb cosim-smoke
	signoff run $(CONFIG)

clean:
	rm -rf build
