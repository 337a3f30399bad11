* Urbolt analog core
.subckt sar_analog vinp vinn vref ibias sample comp_clk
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
xcomp topp topn comp_clk sample tail q qn vdd vss sar_comparator

xwires topp topn bp9 bp8 bn9 bn8 sample comp_clk q qn vss sar_analog_wires
.ends

* estimated wire loads
* Kit MIM squares stand in for the routing until the core is drawn. The top
* plates are sized for about 45 fF a side, the sum of the M4 strap over the
* array and the run to the sampler and preamp.
.subckt sar_analog_wires topp topn bp9 bp8 bn9 bn8 sample comp_clk q qn vss
xtopp topp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xtopn topn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* two upper bottom-plate lines, about 20 fF each
xbp9 bp9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbn9 bn9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbp8 bp8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbn8 bn8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* clock lines from the register
xsample sample vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcompclk comp_clk vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* decision out to the register, about 100 um
xq q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xqn qn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
