# datasheet: electrical table and curves from the last sign-off run

DATASHEET_RUN ?= build/signoff/urbolt
SINE_CORNER ?= slow_cold
SINE_CODES ?= build/sine/codes_$(SINE_CORNER)_1024.txt
LINEARITY_TABLE ?= build/linearity/linearity.csv
AMPLITUDE_TABLE ?= build/amplitude/amplitude.csv

.PHONY: datasheet

datasheet: python-packages layout-png
	python3 -m urbolt.datasheet --run $(DATASHEET_RUN) table --linearity $(LINEARITY_TABLE) \
	    --amplitude $(AMPLITUDE_TABLE) doc/datasheet.md
	python3 -m urbolt.datasheet amplitude $(AMPLITUDE_TABLE) doc/datasheet.md doc/datasheet_amplitude.png
	python3 -m urbolt.datasheet --run $(DATASHEET_RUN) curves --sine $(SINE_CODES) --sine-corner $(SINE_CORNER) doc
