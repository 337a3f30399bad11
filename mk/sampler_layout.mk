# sampler layout, drawn with every `make layout`

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-sampler

layout: layout-sampler

layout-sampler:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sar_sampler.py build/layout/sar_sampler.gds
