# register: co-simulation image and the gate-level netlist for the power bench

SC_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_BUILD = build/rtl

.PHONY: rtl

rtl: $(RTL_BUILD)/sar_logic_cosim.vvp $(RTL_BUILD)/sar_logic_gates.sp

$(RTL_BUILD)/sar_logic_cosim.vvp: rtl/sar_logic.sv benches/sar_logic_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(RTL_BUILD)/tt.lib: $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(RTL_BUILD)
	cp $< $@

# abc hangs with a long TMPDIR, so it is pinned to /tmp
$(RTL_BUILD)/sar_logic.json: rtl/sar_logic.sv rtl/sar_logic_synth.ys $(RTL_BUILD)/tt.lib
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -s rtl/sar_logic_synth.ys

$(RTL_BUILD)/sar_logic_gates.sp: $(RTL_BUILD)/sar_logic.json urbolt/gates.py
	python3 -m urbolt.gates $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@
