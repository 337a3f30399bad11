* Well junctions of the sampler, for the schematic sampler only
* Magic makes no device for a well junction, so these cannot sit in sar_sampler, whose
* netlist LVS compares. nwp and nwn are the sampler's switched n-wells.
.subckt sar_sampler_wells nwp nwn vdd vss

* a side, as drawn: deep n-well with its ring 7.51 x 12.5 um, switched n-well 9.88 x 10.36 um
* The p-well to deep n-well junction (about 26 fF to VDD, off the top plates) is left out. With
* its area term on, ngspice 45 draws a current out of the kit diode's anode that never reaches
* its cathode (6 uA from 112 um^2 at 0.9 V), and even a token area stops the transient with a
* time step too small. Both junctions below have their anode on ground and simulate cleanly.
xddnp vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=93.9 perim=40.0
xdnwp vss nwp sky130_fd_pr__model__parasitic__diode_pd2nw area=102.4 perim=40.5
xddnn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=93.9 perim=40.0
xdnwn vss nwn sky130_fd_pr__model__parasitic__diode_pd2nw area=102.4 perim=40.5
.ends sar_sampler_wells
