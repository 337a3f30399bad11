* top-plate sampling switches with switched wells
.subckt sar_sampler vinp vinn topp topn sample vdd vss

* well phases
* hold and track come straight from sample, so the wells start back to their rails as soon as
* sample falls, 0.8 ns (fast_hot) to 1.3 ns (slow_cold) before the switch gates open.
xwan hold sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwap hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwbn track hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwbp track hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate delay, two long-channel stages
xdlan dly_a track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdlap dly_a track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdlbn dly_b dly_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdlbp dly_b dly_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase drivers
* sample_d drives the nfet gates and sample_b the pfet gates. The last two stages are twice
* the first cut's, because faster gate edges cut the nonlinear part of the hold step at slow_cold.
xdrvan sample_x dly_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrvap sample_x dly_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrvbn sample_d sample_x vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdrvbp sample_d sample_x vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xdrvcn sample_b sample_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdrvcp sample_b sample_d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58

* switches, top plate on the inner diffusions
* With the bodies at the input, a 16 um nfet and a 100 um pfet give a flatter Ron(V) at
* slow_cold than the first cut's 40 and 80 um, because the mid-range is short of pfet, not nfet.
xswpn topp sample_d vinp pwp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xswpp topp sample_b vinp nwp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 as=17.4 ad=14.5 ps=123.48 pd=102.9
xswnn topn sample_d vinn pwn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xswnp topn sample_b vinn nwn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 as=17.4 ad=14.5 ps=123.48 pd=102.9

* dummies, bodies at the rails
* The nfet dummy is 0.75 of its switch rather than half. Of the widths tried this gave the
* smallest nonlinear hold step over the three corners, with the pfet dummy at half.
xdmpn topp sample_b topp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xdmpp topp sample_d topp vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
xdmnn topn sample_b topn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xdmnp topn sample_d topn vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74

* well follow, one small transmission gate per well
* The nfets sit in the side's p-well and the pfets in its n-well, so each gate passes the
* whole input range without body effect.
xfwpn pwp track vinp pwp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfwpp pwp hold vinp nwp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfnpn nwp track vinp pwp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfnpp nwp hold vinp nwp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfwnn pwn track vinn pwn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfwnp pwn hold vinn nwn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfnnn nwn track vinn pwn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfnnp nwn hold vinn nwn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* well return, in the substrate and in a VDD n-well
* Sized to bring each well within 5 % of its rail in 0.2 to 0.7 ns.
xrwp pwp hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrnp nwp track vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrwn pwn hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrnn nwn track vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* The well junctions sit in sar_sampler_wells, because LVS has no device to match them with.
.ends sar_sampler
