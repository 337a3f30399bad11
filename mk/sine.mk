# transistor sine through the whole converter, outside CI

CORNER ?= tt
FRAMES ?= 128
SEGMENT ?= $(FRAMES)
SINE_OUT = build/sine/$(CORNER)_$(FRAMES)

.PHONY: sine

# A record longer than SEGMENT frames is run as segments at once, one ngspice each,
# and their codes are joined in frame order before the spectrum is taken.
sine: python-packages rtl layout
	@test $$(( $(FRAMES) % $(SEGMENT) )) -eq 0 || { echo "sine: FRAMES must be a multiple of SEGMENT" >&2; exit 2; }
	@cycles=$$(python3 -m urbolt.spectrum cycles $(FRAMES)) && \
	mkdir -p $(SINE_OUT) && \
	echo "sine: $(FRAMES) frames, $$cycles cycles, corner $(CORNER), segments of $(SEGMENT)" && \
	if [ $(SEGMENT) -eq $(FRAMES) ]; then \
	    signoff sim sine/urbolt.toml sine --corner $(CORNER) --at frames=$(FRAMES) --at cycles=$$cycles -j 1 --out $(SINE_OUT) && \
	    cat $(SINE_OUT)/spec/sine/*/post.log && \
	    echo "codes in build/sine/codes_$(CORNER)_$(FRAMES).txt"; \
	else \
	    rm -f build/sine/codes_$(CORNER)_$(FRAMES)_from*.txt; \
	    pids=""; \
	    for first in $$(seq 0 $(SEGMENT) $$(( $(FRAMES) - 1 ))); do \
	        signoff sim sine/urbolt.toml sine --corner $(CORNER) --at frames=$(FRAMES) --at cycles=$$cycles \
	            --at first=$$first --at span=$(SEGMENT) -j 1 --out $(SINE_OUT)/from_$$first \
	            > $(SINE_OUT)/from_$$first.log 2>&1 & pids="$$pids $$!"; \
	    done; \
	    status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	    cat $(SINE_OUT)/from_*.log; \
	    [ $$status -eq 0 ] || { echo "sine: a segment failed" >&2; exit 1; }; \
	    [ $$(ls build/sine/codes_$(CORNER)_$(FRAMES)_from*.txt | wc -l) -eq $$(( $(FRAMES) / $(SEGMENT) )) ] || \
	        { echo "sine: a segment wrote no codes" >&2; exit 1; }; \
	    python3 -m urbolt.spectrum figures --cycles $$cycles $$(ls build/sine/codes_$(CORNER)_$(FRAMES)_from*.txt | sort) && \
	    cat build/sine/codes_$(CORNER)_$(FRAMES)_from*.txt > build/sine/codes_$(CORNER)_$(FRAMES).txt && \
	    echo "codes in build/sine/codes_$(CORNER)_$(FRAMES).txt"; \
	fi
