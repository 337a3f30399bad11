# real-number model: the transistor sine's record, and mismatch samples, outside CI

CORNER ?= tt
MODEL_OUT = build/model

.PHONY: model-sine model-mismatch amplitude

# The model runs without noise, as the transistors are silent in a transient, on the
# 128 frames and 63 cycles of `make sine`, whose codes are in build/sine.
model-sine: python-packages layout
	signoff sim signoff/urbolt.toml model --corner $(CORNER) --at frames=128 --at cycles=63 --at noise=0 \
	    -j 1 --out $(MODEL_OUT)/sine_$(CORNER)
	python3 -m urbolt.model compare --cycles 63 $(MODEL_OUT)/sine_$(CORNER) build/sine/codes_$(CORNER)_128.txt

model-mismatch: python-packages layout
	signoff sim signoff/urbolt.toml model --corner tt --samples 5 -j 1 --out $(MODEL_OUT)/mismatch
	python3 -m urbolt.model samples $(MODEL_OUT)/mismatch

# SNDR against input amplitude at every corner, from one set of block runs a corner, into the
# datasheet's amplitude table and doc/datasheet_amplitude.png. WORKERS=N holds each corner's block
# runs, and the model's runs, to N at once (four block runs by default), make -j2 runs two corners
# at once, and SCHEMATIC=1 simulates the schematics in place of the drawn blocks.
AMPLITUDE_OUT ?= build/amplitude
AMPLITUDE_CORNERS = tt slow_cold fast_hot
AMPLITUDE_BLOCKS = $(addprefix amplitude-blocks-,$(AMPLITUDE_CORNERS))

.PHONY: $(AMPLITUDE_BLOCKS)

$(AMPLITUDE_BLOCKS): amplitude-blocks-%: python-packages $(if $(SCHEMATIC),,layout)
	python3 -m urbolt.calibration blocks --corner $* --out $(AMPLITUDE_OUT)/$* \
	    $(if $(WORKERS),--workers $(WORKERS)) $(if $(SCHEMATIC),--schematic)

amplitude: $(AMPLITUDE_BLOCKS)
	python3 -m urbolt.model amplitude --table $(AMPLITUDE_OUT)/amplitude.csv $(if $(WORKERS),--workers $(WORKERS)) \
	    $(addprefix $(AMPLITUDE_OUT)/,$(AMPLITUDE_CORNERS))
	python3 -m urbolt.datasheet amplitude $(AMPLITUDE_OUT)/amplitude.csv doc/datasheet.md doc/datasheet_amplitude.png
