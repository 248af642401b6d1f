# ============================================================================
# rtl.mk  Make rules for the Cedrin logic
# ============================================================================
# Included from the top Makefile. Paths are relative to the project root.

RTL_SOURCES   := rtl/cedrin_pkg.sv rtl/cedrin_reg.sv rtl/cedrin_sync.sv \
                 rtl/cedrin_reset_sync.sv rtl/cedrin_add.sv rtl/cedrin_ones.sv \
                 rtl/cedrin_loop.sv rtl/cedrin_ctrl.sv
RTL_COSIM_DIR := build/cosim
RTL_COSIM     := $(RTL_COSIM_DIR)/cedrin_cosim.so
RTL_SMOKE_DIR := build/cosim_smoke
RTL_SMOKE     := $(RTL_SMOKE_DIR)/cedrin_cosim.so
RTL_TB_DIR    := build/tb
RTL_TB        := $(RTL_TB_DIR)/ctrl_tb.vvp

.PHONY: cosim cosim-smoke tb rtl-lint logic-bench

# ----------------------------------------------------------------------------
# Co-simulation library, default reset values
# ----------------------------------------------------------------------------

cosim: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCES) rtl/cedrin_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh $(RTL_COSIM_DIR)

# The smoke test tracks from coarse 16 and fine 64, so it has its own build
# with those reset values; the product's reset runs the start-up sequence.
cosim-smoke: $(RTL_SMOKE)
	ngspice -b tb/cosim_smoke.sp > $(RTL_SMOKE_DIR)/smoke.log 2>&1
	grep -E '^[a-z_]+ = ' $(RTL_SMOKE_DIR)/smoke.log
	grep -q '^smoke_failures = 0$$' $(RTL_SMOKE_DIR)/smoke.log

$(RTL_SMOKE): $(RTL_SOURCES) rtl/cedrin_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh $(RTL_SMOKE_DIR) RESET_STATE=6 RESET_COARSE=16 RESET_FINE=64

# ----------------------------------------------------------------------------
# Testbench and lint
# ----------------------------------------------------------------------------
# Icarus only warns where it makes an implicit net of an unresolved name,
# so any compile warning fails the build.

tb: $(RTL_TB)
	vvp -n $(RTL_TB)

$(RTL_TB): $(RTL_SOURCES) tb/ctrl_tb.sv
	mkdir -p $(RTL_TB_DIR)
	iverilog -g2012 -Wall -s ctrl_tb -o $@ $(RTL_SOURCES) tb/ctrl_tb.sv \
	  2> $(RTL_TB_DIR)/iverilog.log || { cat $(RTL_TB_DIR)/iverilog.log; rm -f $@; exit 1; }
	@if [ -s $(RTL_TB_DIR)/iverilog.log ]; then \
	  cat $(RTL_TB_DIR)/iverilog.log; rm -f $@; exit 1; fi

rtl-lint:
	verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module cedrin_ctrl $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# Logic bench around the model, and the Icarus reset test
# ----------------------------------------------------------------------------

logic-bench:
	$(PYTHON) -m cedrin.logic_bench
