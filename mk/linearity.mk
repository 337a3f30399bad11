# the model on a slow ramp, nominal and five mismatch samples, outside CI

LINEARITY_OUT ?= build/linearity
# WORKERS=2 holds the block runs of each ramp to two ngspice runs at once (four by default)
LINEARITY_AT = $(if $(WORKERS),--at workers=$(WORKERS))

.PHONY: linearity

linearity: python-packages layout
	signoff sim linearity/urbolt.toml linearity --corner tt $(LINEARITY_AT) -j 1 --out $(LINEARITY_OUT)/nominal
	signoff sim linearity/urbolt.toml linearity --corner tt --samples 5 $(LINEARITY_AT) -j 1 \
	    --out $(LINEARITY_OUT)/mismatch
	python3 -m urbolt.linearity summary $(LINEARITY_OUT)/nominal $(LINEARITY_OUT)/mismatch \
	    --table $(LINEARITY_OUT)/linearity.csv --plot doc/datasheet_linearity.png
