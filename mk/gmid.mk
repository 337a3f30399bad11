# gm/ID sweeps, preamp sizing table and curves

.PHONY: gmid gmid-check

gmid:
	python3 -m urbolt.gmid --build build/gmid --doc doc/gmid

# the committed table must be what the sweeps give now
gmid-check:
	python3 -m urbolt.gmid --build build/gmid --doc build/gmid-doc
	diff -u doc/gmid/sizing.md build/gmid-doc/sizing.md
