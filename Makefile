# ---------------------------------------------------------------------------
# Makefile  --  builds and checks the Cisvel macro
# ---------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

CELLS    := cisvel_bias cisvel_alc cisvel_core cisvel_bank cisvel_det cisvel_sq cisvel_por
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists unit signoff test start clean

all: netlists

netlists: $(NETLISTS) spice/cisvel_tdrive.spice spice/cisvel_logic.spice

spice/cisvel_tdrive.spice: scripts/gen_tdrive.tcl
	tclsh $< $@

spice/cisvel_logic.spice: scripts/gen_logic_hookup.tcl
	tclsh $< $@

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# ---- checks ---------------------------------------------------------------

unit: all logic-test
	tclsh tests/run.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# the typical start-up from EN, on transistors
start: all
	signoff sim signoff/cisvel.toml start --corner tt

clean:
	rm -rf build

include $(wildcard mk/*.mk)
