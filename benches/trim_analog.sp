* analog part of the trim benches
* Every kit device of the calibration and of the offset search is in here, so that both decks
* draw one mismatch sample alike, because the draws follow the order of the netlist.
.subckt trim_analog srcp srcn track comparator_sample clkin cal_short
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half topp topn cinp cinn q qn vdd vss

* bias
ibias vdd nbias 20u
xbias nbias tail vdd vss sar_bias

* sampler through 1 kohm, 8 pF of MIM a side for the arrays
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xsampler inp inn topp topn track vdd vss sar_sampler
xtopp topp vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* latch clock, high to reset, through a kit inverter
xclkn comp_clk clkin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkp comp_clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* comparator, with the shorting switch across its inputs
* The decks put their series sources between the top plates and cinp, cinn.
xcomp cinp cinn comp_clk comparator_sample cal_short nbias tail
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half q qn vdd vss sar_comparator

* register input load, two sky130 flip-flop D pins
xloadn vdd q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp vss q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
.ends
