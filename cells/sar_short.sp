* Top-plate shorting switch for the offset calibration
.subckt sar_short topp topn cal_short vdd vss

* gate inverter for the pfet
xinvn cal_short_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp cal_short_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* transmission gate
* Low-threshold devices, because with both plates near 0.9 V a regular-threshold gate barely
* conducts at slow_cold. 3/0.15 and 6/0.35 are 1.5 times a pair that reads 6.6 kohm there.
* The pfet is at the shortest length that the kit models for pfet_01v8_lvt.
xswn topp cal_short topn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xswp topp cal_short_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends sar_short
