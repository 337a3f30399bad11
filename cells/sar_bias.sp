* Bias mirror for the preamp tail
.subckt sar_bias ibias tail vdd vss

* diode, one 22/2 unit at gm/ID 15 for IBIAS (sizing table, mirror unit W)
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58

* tail output, three units for 3 x IBIAS, Vdsat 0.13 V at gm/ID 15 (sizing table)
xout1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58
xout2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58
xout3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58

* end dummies of the drawn row, off, each sharing an outer tail strip
xdummy1 tail vss vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 as=3.19 ad=1.71 ps=22.58 pd=11.31
xdummy2 tail vss vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 as=3.19 ad=1.71 ps=22.58 pd=11.31
.ends sar_bias
