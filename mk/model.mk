# ---------------------------------------------------------------------------
# model.mk  --  start-up model build, record and parameter set
# ---------------------------------------------------------------------------

MODEL_DIR    := build/model
MODEL_PARAMS := tests/cases/model_params.txt
MODEL_CELLS  := "cisvel_bias", "cisvel_alc", "cisvel_core", "cisvel_bank", "cisvel_det", "cisvel_sq", "cisvel_por"

.PHONY: model model-record model-params

all: model

model: $(MODEL_DIR)/cisvel_model.vvp

$(MODEL_DIR)/cisvel_model.vvp: model/cisvel_model.sv rtl/cisvel_loop.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s cisvel_model -o $@ $^

# Start-up record on the committed parameter set
model-record: model
	tclsh scripts/model_record.tcl $(MODEL_PARAMS) $(MODEL_DIR)

# The committed parameter set, from a model-bench run at tt. The bench runs
# through signoff so that the bank is whatever signoff/cisvel.toml simulates.
model-params:
	@mkdir -p $(MODEL_DIR)
	printf 'include = "signoff/cisvel.toml"\n\n[[bench]]\nname    = "modelparams"\ncommand = "tclsh scripts/model_bench.tcl"\ncell    = [%s]\nminutes = 10\n' \
	    '$(MODEL_CELLS)' >$(MODEL_DIR)/modelparams.toml
	signoff sim $(MODEL_DIR)/modelparams.toml modelparams --corner tt --samples 0 --out $(MODEL_DIR)/params_tt | tee $(MODEL_DIR)/params_tt.out
	cp $(MODEL_DIR)/params_tt/spec/modelparams/tt/model_params.txt $(MODEL_PARAMS)
