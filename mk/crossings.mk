# one bench at every crossing corner, outside CI (make -j2 runs two corners at once)

CROSSINGS = slow_hot fast_hot_low_supply fast_cold slow_cold_passives_low fast_hot_passives_high
CROSSING_OUT = build/crossings/$(BENCH)

.PHONY: crossings crossing-bench $(addprefix crossing-,$(CROSSINGS))

crossings: $(addprefix crossing-,$(CROSSINGS))
	@echo "$(BENCH) at the crossings:"
	@status=0; for corner in $(CROSSINGS); do \
	    if test -f $(CROSSING_OUT)/$$corner.failed; then \
	        echo "  $$corner: FAILED, see $(CROSSING_OUT)/$$corner.log"; status=1; \
	    else \
	        grep "^$(BENCH) $$corner:" $(CROSSING_OUT)/$$corner.log | sed 's/^/  /'; \
	    fi; \
	done; exit $$status

crossing-bench:
	@test -n "$(BENCH)" || { echo "crossings: name the bench, for example make crossings BENCH=preamp" >&2; exit 2; }
	@mkdir -p $(CROSSING_OUT)

# A failed corner is recorded and the others still run, so the table is whole.
$(addprefix crossing-,$(CROSSINGS)): crossing-%: crossing-bench python-packages rtl layout
	@rm -f $(CROSSING_OUT)/$*.failed
	@signoff sim crossings/urbolt.toml $(BENCH) --corner $* -j 1 --out $(CROSSING_OUT)/$* \
	    > $(CROSSING_OUT)/$*.log 2>&1 || touch $(CROSSING_OUT)/$*.failed
	@cat $(CROSSING_OUT)/$*.log
