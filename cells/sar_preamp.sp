* Comparator preamplifier
.subckt sar_preamp inp inn outp outn tail vdd vss

* input pair, 4 x 10/0.5 a side: gm/ID 20 at 30 uA, W L of 20 um^2 (sizing table)
xinp1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp3 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp4 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn4 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* diode loads, 10.5/1: gm/ID 6.4 for a gain of 3 with gds1 and gds3 (sizing table)
* Low-threshold devices keep the output common mode near 0.7 V at slow_cold,
* where a pfet_01v8 load would leave the pair about 0.02 V of drain voltage.
xloadp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 as=3.045 ad=3.045 ps=21.58 pd=21.58
xloadn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 as=3.045 ad=3.045 ps=21.58 pd=21.58

* band limit, 7.4 x 7.4 um (114 fF) on 88 fF of parasitics for 150 MHz (sizing table)
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
.ends sar_preamp
