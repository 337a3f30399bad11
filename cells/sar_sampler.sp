* top-plate sampling switches
.subckt sar_sampler vinp vinn topp topn sample vdd vss

* phase drivers
* The first stage is small so that sample sees about 10 fF. sample_d drives the nfet gates and
* sample_b the pfet gates, about 0.5 pF each with the dummies, with 20 to 80 % edges under 0.2 ns.
xdrvan sample_x sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrvap sample_x sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrvbn sample_d sample_x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrvbp sample_d sample_x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdrvcn sample_b sample_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrvcp sample_b sample_d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* switches, 10 um fingers with the top plate on the inner diffusions
* 40 um nfet and 80 um pfet give 46 to 97 ohm at tt. Wider switches would lower the slow_cold
* spread only in proportion, and their channel charge and junctions load the top plate.
xswpn topp sample_d vinp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 as=5.8 ps=41.16 ad=8.7 pd=61.74
xswpp topp sample_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 as=11.6 ps=82.32 ad=14.5 pd=102.9
xswnn topn sample_d vinn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 as=5.8 ps=41.16 ad=8.7 pd=61.74
xswnp topn sample_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 as=11.6 ps=82.32 ad=14.5 pd=102.9

* half-width dummies
* They turn on at the hold and take up the channel charge that the switches release, which
* cuts the injection gain from 3.7 % to 1.4 % at fast_hot. Their channels add about 0.2 pF
* to each top plate during the hold.
xdmpn topp sample_b topp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 as=2.9 ps=20.58 ad=5.8 pd=41.16
xdmpp topp sample_d topp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 as=5.8 ps=41.16 ad=8.7 pd=61.74
xdmnn topn sample_b topn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 as=2.9 ps=20.58 ad=5.8 pd=41.16
xdmnp topn sample_d topn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 as=5.8 ps=41.16 ad=8.7 pd=61.74
.ends sar_sampler
