# offset calibration on the model at every corner, and its drift with temperature, outside CI

CALIBRATION_OUT ?= build/calibration
# WORKERS=2 holds each corner's block runs to two ngspice runs at once (four by default),
# and SCHEMATIC=1 simulates the schematics in place of the drawn blocks
CALIBRATION_BLOCKS = python3 -m urbolt.calibration blocks $(if $(WORKERS),--workers $(WORKERS)) $(if $(SCHEMATIC),--schematic)

.PHONY: calibration

calibration: python-packages $(if $(SCHEMATIC),,layout)
	$(CALIBRATION_BLOCKS) --corner tt --out $(CALIBRATION_OUT)/tt
	$(CALIBRATION_BLOCKS) --corner slow_cold --out $(CALIBRATION_OUT)/slow_cold
	$(CALIBRATION_BLOCKS) --corner fast_hot --out $(CALIBRATION_OUT)/fast_hot
	$(CALIBRATION_BLOCKS) --corner tt --temp -40 --out $(CALIBRATION_OUT)/tt_temp-40
	$(CALIBRATION_BLOCKS) --corner tt --temp 125 --out $(CALIBRATION_OUT)/tt_temp125
	python3 -m urbolt.calibration record $(CALIBRATION_OUT) > $(CALIBRATION_OUT)/record.txt; \
	    status=$$?; cat $(CALIBRATION_OUT)/record.txt; exit $$status
