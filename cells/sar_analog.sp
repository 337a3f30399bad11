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

xwires topp topn bp9 bp8 bn9 bn8 sample comp_clk q qn vss sar_analog_wires
.ends

* wire loads between blocks
* The arrays and drivers are drawn, so their own wiring is in their extraction and
* what is left here are the runs between blocks, as kit MIM squares of the same
* capacitance (2.0 fF/um^2 and 0.19 fF/um of edge at tt). Lengths come from this
* floor plan (um, origin at the lower left of the P driver row):
*   P drivers 0..113 x 0..18, P array 0..115 x 20..135
*   comparator 117..177 x 81..135, sampler 117..178 x 46..80 under it
*   N array 180..295 x 20..135, N drivers 182..295 x 0..18
*   register 101..193 x -97..-5, its pins on its top edge
* Wire capacitance to substrate is from Magic's sky130A.tech (typical corner):
* metal 4 at 1 um wide is 8.42 aF/um^2 and 36.68 aF/um of edge, 82 aF/um, and
* metal 3 at 0.3 um is 12.37 aF/um^2 and 40.99 aF/um of edge, 86 aF/um.
.subckt sar_analog_wires topp topn bp9 bp8 bn9 bn8 sample comp_clk q qn vss

* top plates on metal 4, from the array's top edge down the comparator's left side to
* the preamp input (38 um) and on to the sampler output below (20 um), 58 um for P;
* the N line first runs 64 um along the comparator's top edge, because both inputs
* sit on its left side, 125 um and 10.2 fF
* P is run out to the same length as N, so a common-mode move stays common
xtopp topp vss sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xtopn topn vss sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08

* The bottom-plate ports stay for the decks that place this subcircuit. A driver
* output climbs on metal 2 from the row's top edge to its metal 3 bus, 2 um for bit 0
* and 12 um for bit 9, which passes under the nine buses below it. That is 0.2 fF on
* bit 0's line and about 1 fF on bit 9's 4 pF, so it is left out.

* clock lines on metal 3 from the register's top edge up between the driver rows:
* sample 55 um to the sampler and 40 um on to the comparator's lower edge, 8.1 fF,
* comp_clk 119 um to the clock pin on the comparator's right side, 10.2 fF
xsample sample vss sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83
xcompclk comp_clk vss sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08

* The calibration lines (cal_short, trim_half, TRIM) run beside the clock lines but hold
* still while converting, so their load is left out.

* decision on metal 3, 103 um from the comparator down to the register, 8.8 fF;
* qn runs beside q so the latch stays balanced
xq q vss sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
xqn qn vss sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
.ends
