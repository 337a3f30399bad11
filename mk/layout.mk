# comparator layout and its picture

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_BUILD = build/layout

.PHONY: layout comparator-layout layout-png

layout: comparator-layout

# The script takes well under a second, so it is always run.
comparator-layout:
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/sar_comparator.py $(LAYOUT_BUILD)/sar_comparator.gds

layout-png: comparator-layout
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_BUILD)/sar_comparator.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/sar_comparator.png
