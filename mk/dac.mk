# capacitor array netlist

.PHONY: cdac cdac-check

cdac:
	python3 cells/gen_cdac.py cells/sar_cdac.sp

cdac-check:
	mkdir -p build
	python3 cells/gen_cdac.py build/sar_cdac.sp
	diff -u cells/sar_cdac.sp build/sar_cdac.sp
