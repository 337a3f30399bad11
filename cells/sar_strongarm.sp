* StrongARM latch, PMOS input pair, reset while clk is high
.subckt sar_strongarm inp inn clk setn resetn vdd vss

* clock buffer
* small first stage, so the incoming clock sees about 3 fF
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second stage drives the tail gate and the four reset gates, about 60 fF
xbuf2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tail
* low threshold and wide, so that little of the pair's Vsg is lost across it
xtail tail clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* input pair
* Low-threshold devices match the preamp's diode loads, so the pair gets the load Vsg at every
* corner (0.57 V at fast_hot). 24/0.35 a side puts the pair offset near 1.8 mV at the preamp input.
xina1 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xina2 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinb1 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinb2 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58

* cross-coupled pair
* Kept small, so the integrating nodes stay light and regeneration is fast. Their mismatch is
* divided by the pair's integration gain. outn sits on the inp side and stays low when inp > inn.
xcpa outn outp dinp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcpb outp outn dinn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcna outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcnb outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset to vss
* 0.6 um clears every node within a few ns of the 31 ns reset half
xrsa dinp clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xrsb dinn clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xroa outn clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xrob outp clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* output inverters
* strong pull-up raises the trip point above the metastable common mode, so a slow decision gives no early pulse
xseta setn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsetb setn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrsta resetn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstb resetn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
