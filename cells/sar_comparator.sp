* Comparator: preamp, StrongARM latch and SR latch, drawn as one block
.subckt sar_comparator inp inn clk sample tail q qn vdd vss
xpreamp inp inn outp outn tail sample vdd vss sar_preamp
xlatch outp outn clk setn resetn vdd vss sar_strongarm
xhold setn resetn q qn vdd vss sar_srlatch
.ends
