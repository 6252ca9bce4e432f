# ---------------------------------------------------------------------------
# plots.mk  --  datasheet curves from the benches
# ---------------------------------------------------------------------------

PLOT_DIR     := build/plots
PLOT_CORNERS := tt ss_cold ss_hot ff_hot
PLOT_INPUTS  := $(NETLISTS) build/extracted/cisvel_bank_reduced.spice \
                spice/cisvel_analog.spice benches/board.spice benches/ac_fixture.spice
PLOT_PNGS    := doc/plots/cisvel_frequency.png doc/plots/cisvel_rn.png \
                doc/plots/cisvel_start_tt.png

# Trim tables and start wave of the curves. The defaults are the bench runs
# below, and plots-signoff points the trim tables into the sign-off's run
# folders. The start wave needs the run on past RDY, which CI does not make.
TRIM_TABLE   ?= $(PLOT_DIR)/trim_%.csv
START_WAVE   ?= $(PLOT_DIR)/start_tt.wave
TRIM_TABLES   = $(foreach corner,$(PLOT_CORNERS),$(subst %,$(corner),$(TRIM_TABLE)))
TRIM_PAIRS    = $(foreach corner,$(PLOT_CORNERS),$(corner)=$(subst %,$(corner),$(TRIM_TABLE)))

# sign-off run folders. MODEL_RUN_<corner> takes one corner's model folder
# from another run, for example MODEL_RUN_ss_cold=build/rerun/spec/model/ss_cold.
SIGNOFF_SPEC  ?= build/signoff/cisvel/spec
model_run      = $(or $(MODEL_RUN_$(1)),$(SIGNOFF_SPEC)/model/$(1))
MODEL_RECORDS_RUN := $(foreach corner,$(PLOT_CORNERS),$(call model_run,$(corner))/model_record.txt)
MODEL_PAIRS   := $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call model_run,$(corner))/model_record.txt)
SETTLE_CORNERS := tt ss_hot
MODEL_PNGS    := doc/plots/cisvel_model_start.png doc/plots/cisvel_model_supply.png \
                 doc/plots/cisvel_model_settle.png

# settle bench runs of long/cisvel_long.toml, one folder per corner
SETTLE_LONG   ?= build/long/settle_%/spec/settle/%/settle_table
SETTLE_TABLES  = $(foreach corner,$(SETTLE_CORNERS),$(subst %,$(corner),$(SETTLE_LONG)))
SETTLE_PAIRS   = $(foreach corner,$(SETTLE_CORNERS),$(corner)=$(call model_run,$(corner)),$(subst %,$(corner),$(SETTLE_LONG)))

# startlong bench runs of long/cisvel_long.toml, one folder per corner. The
# run raises EN 100 ns into its record; its window table is timed from EN.
STARTLONG_CORNERS := tt ss_hot
STARTLONG_RECORD  ?= build/long/startlong_%/spec/startlong/%/startlong_record
STARTLONG_TABLE   ?= build/long/startlong_%/spec/startlong/%/startlong_table
STARTLONG_EN_US   := 0.1
startlong_record   = $(subst %,$(1),$(STARTLONG_RECORD))
startlong_table    = $(subst %,$(1),$(STARTLONG_TABLE))
STARTLONG_PNGS    := $(foreach corner,$(STARTLONG_CORNERS),doc/plots/cisvel_start_compare_$(corner).png) \
                     doc/plots/cisvel_regulation.png

.PHONY: plots plots-model plots-signoff plots-startlong plots-settling

plots: $(PLOT_PNGS)

# one bench at a time, because each run is a whole ngspice
.NOTPARALLEL: plots $(PLOT_PNGS)

# ---- bench runs -----------------------------------------------------------

$(PLOT_DIR)/trim_%.csv: scripts/trim_bench.tcl scripts/settled_gm.tcl benches/trimproc_ac.spice \
                        $(PLOT_INPUTS) | all
	@mkdir -p $(PLOT_DIR)
	signoff sim signoff/cisvel.toml trim --corner $* --samples 0 --out $(PLOT_DIR)/trim_$*
	cp $(PLOT_DIR)/trim_$*/spec/trim/$*/trim_table.csv $@

# The start bench run on past RDY (long configuration), about 90 minutes at tt.
$(PLOT_DIR)/start_tt.wave: benches/start.spice benches/macro_fixture.spice scripts/start_bench.tcl \
                           $(PLOT_INPUTS) | all
	@mkdir -p $(PLOT_DIR)
	signoff sim long/cisvel_long.toml startsettle --corner tt --samples 0 --out $(PLOT_DIR)/start_tt
	cp $(PLOT_DIR)/start_tt/spec/startsettle/tt/start_wave $@

# ---- curves ---------------------------------------------------------------

doc/plots/cisvel_frequency.png: $(TRIM_TABLES) scripts/plot.tcl
	tclsh scripts/plot.tcl frequency $@ $(TRIM_PAIRS)

doc/plots/cisvel_rn.png: $(TRIM_TABLES) scripts/plot.tcl
	tclsh scripts/plot.tcl rn $@ $(TRIM_PAIRS)

doc/plots/cisvel_start_tt.png: $(START_WAVE) scripts/plot.tcl
	tclsh scripts/plot.tcl clock $@ $< 1.2

# The model's start-up curves, from one record per corner with the columns
# time, amplitude, code, frequency and idd, for example
# make plots-model MODEL_RECORDS="tt=build/model/tt.csv ss_cold=build/model/ss_cold.csv"
plots-model:
	@test -n "$(MODEL_RECORDS)" || { echo "plots-model: give MODEL_RECORDS=\"CORNER=FILE ...\""; exit 1; }
	tclsh scripts/plot.tcl model doc/plots/cisvel_model $(MODEL_RECORDS)

# ---- curves of the sign-off run --------------------------------------------

# These read the run folders of a finished sign-off and simulate nothing.
plots-signoff: $(MODEL_PNGS)
	$(MAKE) doc/plots/cisvel_frequency.png doc/plots/cisvel_rn.png \
	    TRIM_TABLE=$(SIGNOFF_SPEC)/trim/%/trim_table.csv

doc/plots/cisvel_model_start.png: $(MODEL_RECORDS_RUN) scripts/plot.tcl
	tclsh scripts/plot.tcl start $@ 400 $(MODEL_PAIRS)

doc/plots/cisvel_model_supply.png: $(MODEL_RECORDS_RUN) scripts/plot.tcl
	tclsh scripts/plot.tcl supply $@ 400 $(MODEL_PAIRS)

doc/plots/cisvel_model_settle.png: $(foreach corner,$(SETTLE_CORNERS),$(call model_run,$(corner))/model_record.txt \
                                       $(call model_run,$(corner))/command.log) scripts/plot.tcl
	tclsh scripts/plot.tcl settle $@ 200 $(foreach corner,$(SETTLE_CORNERS),$(corner)=$(call model_run,$(corner)))

# the settle bench's transistor runs beside the model after RDY
plots-settling: doc/plots/cisvel_settle_compare.png

doc/plots/cisvel_settle_compare.png: $(SETTLE_TABLES) scripts/plot.tcl \
                                     $(foreach corner,$(SETTLE_CORNERS),$(call model_run,$(corner))/model_record.txt)
	tclsh scripts/plot.tcl settling $@ 400 $(SETTLE_PAIRS)

# the transistor starts from 5 nA beside the model, and their regulation
plots-startlong: $(STARTLONG_PNGS)

define startlong_compare
doc/plots/cisvel_start_compare_$(1).png: $(call model_run,$(1))/model_record.txt \
                                         $(call startlong_record,$(1)) $(call startlong_table,$(1)) scripts/plot.tcl
	tclsh scripts/plot.tcl compare $$@ 450 $(1) $(call model_run,$(1))/model_record.txt \
	    $(call startlong_record,$(1)) $(call startlong_table,$(1)) $(STARTLONG_EN_US)
endef
$(foreach corner,$(STARTLONG_CORNERS),$(eval $(call startlong_compare,$(corner))))

doc/plots/cisvel_regulation.png: $(foreach corner,$(STARTLONG_CORNERS),$(call model_run,$(corner))/model_record.txt \
                                     $(call startlong_table,$(corner))) scripts/plot.tcl
	tclsh scripts/plot.tcl regulation $@ 450 \
	    $(foreach corner,$(STARTLONG_CORNERS),$(corner)=$(call model_run,$(corner))/model_record.txt,$(call startlong_table,$(corner)))
