kickback of one decision onto the held top plates of the analog core

* supplies, reference and bias current
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10
ibias vdd ibias 20u

* inputs at Vid = 0.5 mV, the input nearest zero of the eight
vinp srcp 0 0.90025
vinn srcn 0 0.89975
rinp srcp vinp 1k
rinn srcn vinn 1k

* sample: four cycles of tracking, then the hold at the rising edge of cycle 4
vsample sample_src 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
rsample sample_src sample 1k

* latch clock, high to reset, evaluates in the low half of cycle 4 and resets again
* The source is inverted and buffered by a kit inverter, so comp_clk gets a real edge and impedance.
vclk clkin 0 pulse(0 {vdd} 281.25n 100p 100p 31.15n 1u)
xclkn comp_clk clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkp comp_clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim at its middle code, shorting switch open
.param trim_code = 32
.param trim_half = 0
vtrim5 trim5 0 {vdd * floor(trim_code / 32)}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrimhalf trim_half 0 {vdd * trim_half}
vshort cal_short 0 0

* start code on both arrays, bit 9 at VREF
vstart start 0 {vdd}

* analog core
.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp
xcore vinp vinn vref ibias sample comp_clk cal_short trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ start 0 0 0 0 0 0 0 0 0
+ start 0 0 0 0 0 0 0 0 0 q vdd 0 sar_analog

* register input load, two sky130 flip-flop D pins
xloadn vdd q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp 0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

.control
save v(xcore.topp) v(xcore.topn) v(comp_clk)
tran 10p 375n 0 50p
set wr_singlescale
set wr_vecnames
wrdata kickback.txt v(xcore.topp) v(xcore.topn) v(comp_clk)
.endc
.end
