* Comparator: preamp, StrongARM latch and SR latch
.subckt sar_comparator inp inn clk sample tail q qn vdd vss
xpreamp inp inn outp outn tail sample vdd vss sar_preamp
xlatch outp outn clk setn resetn vdd vss sar_strongarm
xhold setn resetn q qn vdd vss sar_srlatch
xwires outp outn setn resetn q qn vss sar_comparator_wires
.ends

* estimated wire loads
.subckt sar_comparator_wires outp outn setn resetn q qn vss
* preamp to latch, about 40 um of metal 2 a side
xoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* latch to SR latch, short
xsetn setn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xresetn resetn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* decision out to the register, about 100 um
xq q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xqn qn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
