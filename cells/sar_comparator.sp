* Comparator: preamp with its offset trim, StrongARM latch, SR latch and the calibration short, drawn as one block
.subckt sar_comparator inp inn clk sample cal_short nbias tail trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ q qn vdd vss
xpreamp inp inn outp outn tail sample nbias trim5 trim4 trim3 trim2 trim1 trim0 trim_half vdd vss sar_preamp
xlatch outp outn clk setn resetn vdd vss sar_strongarm
xhold setn resetn q qn vdd vss sar_srlatch
xshort inp inn cal_short vdd vss sar_short
.ends
