* Urbolt analog core
.subckt sar_analog vinp vinn vref ibias sample comp_clk
+ cal_short trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd vss

xsampler vinp vinn topp topn sample vdd vss sar_sampler

* arrays and drivers
xcdacp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss sar_cdac
xcdacn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss sar_cdac
xdrvp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vss sar_dac_driver
xdrvn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss sar_dac_driver

* comparator
xbias ibias tail vdd vss sar_bias
xcomp topp topn comp_clk sample cal_short ibias tail trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ q qn vdd vss sar_comparator
.ends
