# capacitor array layout and its picture

PYTHON_EXE ?= /opt/eda/bin/python3
CDAC_GDS = build/layout/sar_cdac.gds

.PHONY: cdac-layout cdac-png

layout: cdac-layout

cdac-layout:
	mkdir -p $(dir $(CDAC_GDS))
	$(PYTHON_EXE) layout/sar_cdac.py $(CDAC_GDS)

cdac-png: cdac-layout
	klayout -zz -r layout/picture.py -rd gds=$(CDAC_GDS) \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/sar_cdac.png
