# bias mirror layout, drawn with every `make layout`

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-bias

layout: layout-bias

layout-bias:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sar_bias.py build/layout/sar_bias.gds
