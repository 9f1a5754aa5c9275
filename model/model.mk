BUILD ?= build
MODEL_DIR := $(BUILD)/model
MODEL_JOBS ?= 1
RTL_SOURCES ?= $(wildcard rtl/*.sv)
MODEL_SOURCES := $(filter %_pkg.sv,$(RTL_SOURCES)) $(filter-out %_pkg.sv,$(RTL_SOURCES)) $(wildcard model/*.sv)

.PHONY: model
model: $(MODEL_DIR)/Vmodel_top

# verilator's own make runs inside the object folder, so the binary's name is given from there
$(MODEL_DIR)/Vmodel_top: $(MODEL_SOURCES) model/model.mk
	@test -n "$(RTL_SOURCES)" || { echo "model: no rtl/*.sv to build rx_ctrl from"; exit 1; }
	@mkdir -p $(MODEL_DIR)
	verilator --binary --timing --assert --timescale 1ps/1fs --no-sched-zero-delay -Wno-fatal -Wno-lint -Wno-style \
	  --top-module model_top \
	  --build-jobs $(MODEL_JOBS) -Mdir $(MODEL_DIR)/obj -o ../Vmodel_top $(MODEL_SOURCES) > $(MODEL_DIR)/build.log 2>&1 \
	  || { tail -n 40 $(MODEL_DIR)/build.log; exit 1; }
	@# verilator skips the relink when only timestamps moved, which would leave the binary older than its sources
	@touch $@
