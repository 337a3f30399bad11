# analog core assembled from the drawn blocks, and its picture

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: core-layout core-png

layout: core-layout

core-layout: cdac-layout layout-dac-driver layout-sampler layout-bias comparator-layout
	$(PYTHON_EXE) layout/sar_analog.py build/layout/sar_analog.gds

core-png: core-layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/sar_analog.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/sar_analog.png
