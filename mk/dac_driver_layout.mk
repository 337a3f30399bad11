# bottom-plate driver layout, drawn with every `make layout`

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-dac-driver

layout: layout-dac-driver

layout-dac-driver:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sar_dac_driver.py build/layout/sar_dac_driver.gds
