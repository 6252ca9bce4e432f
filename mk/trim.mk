# ---------------------------------------------------------------------------
# trim.mk  --  trim table from the settled-gm rule at typical
# ---------------------------------------------------------------------------

TRIM_DIR   := build/trim
TRIM_CELLS := "cisvel_bias", "cisvel_alc", "cisvel_core", "cisvel_bank", "cisvel_det", "cisvel_sq", "cisvel_por"

.PHONY: trim-table

# The bench runs through signoff so that the bank is whatever
# signoff/cisvel.toml simulates: the schematic, or the extraction once the
# bank has its layout key.
trim-table:
	@mkdir -p $(TRIM_DIR)
	printf 'include = "signoff/cisvel.toml"\n\n[[bench]]\nname    = "trimtable"\ncommand = "tclsh scripts/gen_trim_table.tcl"\ncell    = [%s]\n' \
	    '$(TRIM_CELLS)' >$(TRIM_DIR)/trimtable.toml
	signoff sim $(TRIM_DIR)/trimtable.toml trimtable --corner tt | tee $(TRIM_DIR)/trimtable.out
	tclsh scripts/gen_trim_table.tcl finish $(TRIM_DIR)/trimtable.out trim/cisvel_trim_table.csv
