# register: co-simulation image and the gate-level netlist for the power bench

SC_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_BUILD = build/rtl

.PHONY: rtl

rtl: $(RTL_BUILD)/sar_logic_cosim.vvp $(RTL_BUILD)/sar_logic_gates.sp

$(RTL_BUILD)/sar_logic_cosim.vvp: rtl/sar_logic.sv benches/sar_logic_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s sar_logic_cosim -o $@ $^

$(RTL_BUILD)/tt.lib: $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(RTL_BUILD)
	cp $< $@

# One empty module for each .subckt of the kit's SPICE, with its pins in the same
# order. Continuation lines are joined first.
$(RTL_BUILD)/sc_hd_ports.v: $(SC_HD)/spice/sky130_fd_sc_hd.spice
	mkdir -p $(RTL_BUILD)
	awk '/^\.subckt / { if (line) print line; line = $$0; next } \
	     /^\+/ && line { sub(/^\+/, ""); line = line " " $$0; next } \
	     line { print line; line = "" }' $< \
	| awk '{ pins = $$3; for (field = 4; field <= NF; field++) pins = pins ", " $$field; \
	         print "module " $$2 "(" pins "); input " pins "; endmodule" }' > $@

# abc hangs with a long TMPDIR, so it is pinned to /tmp
$(RTL_BUILD)/sar_logic_gates.sp: rtl/sar_logic.sv rtl/sar_logic_synth.ys $(RTL_BUILD)/tt.lib $(RTL_BUILD)/sc_hd_ports.v
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -s rtl/sar_logic_synth.ys
	{ echo "* sar_logic on sky130_fd_sc_hd, written by Yosys write_spice"; \
	  echo ".include $(SC_HD)/spice/sky130_fd_sc_hd.spice"; \
	  cat $(RTL_BUILD)/sar_logic_yosys.sp; } > $@
