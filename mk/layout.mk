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
