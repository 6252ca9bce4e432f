# ---------------------------------------------------------------------------
# layout.mk  --  drawn bank GDS from its Magic script
# ---------------------------------------------------------------------------

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: build/layout/cisvel_bank.gds

# Magic exits 0 after a script error, so the GDS itself is the check
build/layout/cisvel_bank.gds: layout/cisvel_bank.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/layout/cisvel_bank.log 2>&1
	@test -s $@ || { tail -20 build/layout/cisvel_bank.log; exit 1; }

# The benches simulate the bank extracted with capacitance only, with the
# couplings of the control lines moved to ground and the switch fingers
# merged. The whole extraction made every macro transient three to four times
# slower (doc/notes).
all: build/extracted/cisvel_bank_reduced.spice

build/extracted/cisvel_bank_reduced.spice: build/layout/cisvel_bank.gds build/xschem/cisvel_bank.spice \
                                           scripts/reduce_extracted.tcl
	signoff extract signoff/cisvel_bank.toml cisvel_bank >build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	tclsh scripts/reduce_extracted.tcl build/extracted/cisvel_bank.spice $@ VSS '^T\[[0-9]+\]$$'
