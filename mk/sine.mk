# transistor sine through the whole converter, outside CI

CORNER ?= tt
FRAMES ?= 128
SINE_OUT = build/sine/$(CORNER)_$(FRAMES)

.PHONY: sine

sine: python-packages rtl
	@cycles=$$(python3 -m urbolt.spectrum cycles $(FRAMES)) && \
	mkdir -p build/sine && \
	echo "sine: $(FRAMES) frames, $$cycles cycles, corner $(CORNER)" && \
	signoff sim sine/urbolt.toml sine --corner $(CORNER) --at frames=$(FRAMES) --at cycles=$$cycles -j 1 --out $(SINE_OUT) && \
	cat $(SINE_OUT)/spec/sine/*/post.log && \
	echo "codes in build/sine/codes_$(CORNER)_$(FRAMES).txt"
