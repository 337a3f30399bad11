* Comparator preamplifier
.subckt sar_preamp inp inn outp outn tail sample vdd vss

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

* band limit, 9.9 x 9.9 um (201 fF) on 88 fF of parasitics for 105 MHz (sizing table)
* The pair's thermal noise is integrated up to this pole, and 150 MHz left 216 uV at fast_hot.
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* tail pull-up while tracking
* With the tail at VDD both pair devices are off and their gate charge is linear in the
* input (0.05 fC left after a line fit, against 5.3 fC with the tail on). A conducting
* pair at the hold leaves an S-shaped error of up to 0.8 LSB once the DAC balances it.
xpull tail pull vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* release delay
* The pull-up lets go 5.4 to 6.7 ns after sample falls, so the sampling switches, which open
* 1.3 to 2.2 ns after it, are off before the tail current returns. The long middle stage
* sets the delay, and the tail is down by 8 ns, well ahead of the first decision at 31 ns.
xdly1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdly2n sample_d sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly2p sample_d sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly3n pull sample_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdly3p pull sample_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends sar_preamp
