* StrongARM copy for .noise, held in its integration phase
.subckt strongarm_noise_copy inp inn clk setn resetn vdd vss

* clock buffer, as in sar_strongarm
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tail and input pair, as in sar_strongarm
xtail tail clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xina1 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xina2 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinb1 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinb2 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58

* cross-coupled pair, disabled
* The gates are tied off so the pair adds only its capacitance and the copy has one operating point.
xcpa outn vdd dinp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcpb outp vdd dinn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcna outn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcnb outp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drain reset devices off, output reset devices held on at the reset level
xrsa dinp clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xrsb dinn clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xroa outn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xrob outp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* integrating nodes
* Noiseless resistors give the drains the DC path they lack while integrating, so that .noise
* sees only the pair. 1 kohm keeps the drains low, as early in the integration.
rloadp dinp vss 1k noisy=0
rloadn dinn vss 1k noisy=0

* output inverters, as in sar_strongarm
xseta setn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsetb setn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrsta resetn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstb resetn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
