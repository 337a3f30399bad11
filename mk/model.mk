# real-number model: the transistor sine's record, and mismatch samples, outside CI

CORNER ?= tt
MODEL_OUT = build/model

.PHONY: model-sine model-mismatch

# The model runs without noise, as the transistors are silent in a transient, on the
# 128 frames and 63 cycles of `make sine`, whose codes are in build/sine.
model-sine: python-packages layout
	signoff sim signoff/urbolt.toml model --corner $(CORNER) --at frames=128 --at cycles=63 --at noise=0 \
	    -j 1 --out $(MODEL_OUT)/sine_$(CORNER)
	python3 -m urbolt.model compare --cycles 63 $(MODEL_OUT)/sine_$(CORNER) build/sine/codes_$(CORNER)_128.txt

model-mismatch: python-packages layout
	signoff sim signoff/urbolt.toml model --corner tt --samples 5 -j 1 --out $(MODEL_OUT)/mismatch
	python3 -m urbolt.model samples $(MODEL_OUT)/mismatch
