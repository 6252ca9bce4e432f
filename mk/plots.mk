# ---------------------------------------------------------------------------
# plots.mk  --  datasheet curves from the benches
# ---------------------------------------------------------------------------

PLOT_DIR     := build/plots
PLOT_CORNERS := tt ss_cold ss_hot ff_hot
PLOT_INPUTS  := $(NETLISTS) build/extracted/cisvel_bank_reduced.spice \
                spice/cisvel_analog.spice benches/board.spice benches/ac_fixture.spice
PLOT_PNGS    := doc/plots/cisvel_frequency.png doc/plots/cisvel_rn.png \
                doc/plots/cisvel_start_tt.png

.PHONY: plots plots-model

plots: $(PLOT_PNGS)

# one bench at a time, because each run is a whole ngspice
.NOTPARALLEL: plots $(PLOT_PNGS)

# ---- bench runs -----------------------------------------------------------

$(PLOT_DIR)/trim_%.csv: benches/trim.sp scripts/trim_post.tcl $(PLOT_INPUTS) | all
	@mkdir -p $(PLOT_DIR)
	signoff sim signoff/cisvel.toml trim --corner $* --samples 0 --out $(PLOT_DIR)/trim_$*
	cp $(PLOT_DIR)/trim_$*/spec/trim/$*/trim_table.csv $@

# The start bench keeps CLK and RDY only, about nine minutes at tt.
$(PLOT_DIR)/start_tt.wave: benches/start.spice benches/macro_fixture.spice scripts/start_bench.tcl \
                           $(PLOT_INPUTS) | all
	@mkdir -p $(PLOT_DIR)
	signoff sim signoff/cisvel.toml start --corner tt --samples 0 --out $(PLOT_DIR)/start_tt
	cp $(PLOT_DIR)/start_tt/spec/start/tt/start_wave $@

# ---- curves ---------------------------------------------------------------

doc/plots/cisvel_frequency.png: $(PLOT_CORNERS:%=$(PLOT_DIR)/trim_%.csv) scripts/plot.tcl
	tclsh scripts/plot.tcl frequency $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_DIR)/trim_$(corner).csv)

doc/plots/cisvel_rn.png: $(PLOT_CORNERS:%=$(PLOT_DIR)/trim_%.csv) scripts/plot.tcl
	tclsh scripts/plot.tcl rn $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_DIR)/trim_$(corner).csv)

doc/plots/cisvel_start_tt.png: $(PLOT_DIR)/start_tt.wave scripts/plot.tcl
	tclsh scripts/plot.tcl clock $@ $< 1.2

# The model's start-up curves, from one record per corner with the columns
# time, amplitude, code, frequency and idd, for example
# make plots-model MODEL_RECORDS="tt=build/model/tt.csv ss_cold=build/model/ss_cold.csv"
plots-model:
	@test -n "$(MODEL_RECORDS)" || { echo "plots-model: give MODEL_RECORDS=\"CORNER=FILE ...\""; exit 1; }
	tclsh scripts/plot.tcl model doc/plots/cisvel_model $(MODEL_RECORDS)
