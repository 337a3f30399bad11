* comparator decision delay at 1 mV overdrive after an opposite decision

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u
* The drawn comparator's own configuration has no bias cell, so the deck brings the mirror.
.include $ROOT/cells/sar_bias.sp
xbias ibias tail vdd 0 sar_bias

* inputs
* Each decision at the overdrive follows a 50 mV decision of the other sign. The input moves
* 1.7 ns after the clock edge, once the first decision has resolved, and settles over 7.5 time
* constants. The model's bench sweeps the overdrive about the comparator's offset (centre),
* and the delay row is read at 1 mV about zero.
.param overdrive=1m
.param centre=0
vinp srcp 0 pwl(0 0.875 33n 0.875 33.1n {0.9+(centre+overdrive)/2} 95.5n {0.9+(centre+overdrive)/2}
+ 95.6n 0.925 158n 0.925 158.1n {0.9+(centre-overdrive)/2})
vinn srcn 0 pwl(0 0.925 33n 0.925 33.1n {0.9-(centre+overdrive)/2} 95.5n {0.9-(centre+overdrive)/2}
+ 95.6n 0.875 158n 0.875 158.1n {0.9-(centre-overdrive)/2})
rsrcp srcp topp 1k
rsrcn srcn topn 1k

* top plates, 8 pF of MIM a side
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* latch clock, high to reset, 16 MHz
* The source is inverted and buffered by a kit inverter, so comp_clk gets a real edge and impedance.
vclk clkin 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
xclkn comp_clk clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkp comp_clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim at its middle code
.param trim_code = 32
.param trim_half = 0
vtrim5 trim5 0 {vdd * floor(trim_code / 32)}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrimhalf trim_half 0 {vdd * trim_half}

* device under test, shorting switch open
.include $ROOT/cells/sar_comparator.sp
xcomp topp topn comp_clk 0 0 ibias tail trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ q qn vdd 0 sar_comparator

* register input load, two sky130 flip-flop D pins
xloadn vdd q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp 0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* A millivolt decision is lost in the default integration error, so the tolerance is tightened.
.option reltol=1e-4

.control
save comp_clk q
tran 10p 250n
set wr_singlescale
set wr_vecnames
wrdata comparator_delay.txt comp_clk q
.endc
.end
