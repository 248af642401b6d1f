# ============================================================================
# model.mk  Make rules for the Cedrin model runner
# ============================================================================
# Included from the top Makefile after rtl/rtl.mk, whose RTL_SOURCES the
# runner is built from. Paths are relative to the project root.

MODEL_DIR     := build/model
MODEL         := $(MODEL_DIR)/cedrin_model
MODEL_SOURCES := model/cedrin_plant.sv model/cedrin_model.sv model/cpu_time.cpp

.PHONY: model

model: $(MODEL)

$(MODEL): $(RTL_SOURCES) $(MODEL_SOURCES) model/build.sh rtl/rtl.mk
	model/build.sh $(MODEL_DIR)
