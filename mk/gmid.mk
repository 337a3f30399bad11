# gm/ID sweeps, preamp sizing table and curves

.PHONY: gmid

gmid:
	python3 -m urbolt.gmid --build build/gmid --doc doc/gmid
