# ---------------------------------------------------------------------------
# long.mk  --  transistor runs too long for CI
# ---------------------------------------------------------------------------

LONG_CONFIG  := long/cisvel_long.toml
LONG_CORNERS := tt ss_hot

.PHONY: settle startsettle startlong trimmid

# clock settling after RDY, about two hours a corner
settle: all
	for corner in $(LONG_CORNERS); do \
	    signoff sim $(LONG_CONFIG) settle --corner $$corner --samples 0 --out build/long/settle_$$corner || exit 1; \
	done

# start bench run on 100 us past RDY for clock_settle, at tt; about 90 minutes
startsettle: all
	signoff sim $(LONG_CONFIG) startsettle --corner tt --samples 0 --out build/long/startsettle_tt

# whole macro from 5 nA of motional current, about two hours a corner
startlong: all
	for corner in $(LONG_CORNERS); do \
	    signoff sim $(LONG_CONFIG) startlong --corner $$corner --samples 0 --out build/long/startlong_$$corner || exit 1; \
	done

# trim rule against settled transients at codes 33 and 50, inside the window
# and between the anchors of the large-signal load, at tt; about 15 minutes
trimmid: all
	signoff sim $(LONG_CONFIG) trimmid --corner tt --samples 0 --out build/long/trimmid_tt
