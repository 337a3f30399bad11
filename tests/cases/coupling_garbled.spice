* garbled: one capacitor has lost its value
.subckt core topp topn vss vdd vref ibias comp_clk xcomp_xlatch_clkb xcomp_xlatch_clkd q
+ qn sample xsampler_dly_a xsampler_dly_b xsampler_sample_x xsampler_sample_d
+ xsampler_sample_b xsampler_hold xsampler_track cal_short xcomp_xshort_cal_short_b trim5
+ trim4 trim3 trim2 trim1 trim0 trim_half bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5
+ bp6 bn6 bp7 bn7 bp8 bn8 bp9 bn9 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6
+ dp7 dn7 dp8 dn8 dp9 dn9 xdrvp_g0 xdrvn_g0 xdrvp_g1 xdrvn_g1 xdrvp_g2 xdrvn_g2 xdrvp_g3
+ xdrvn_g3 xdrvp_g4 xdrvn_g4 xdrvp_g5 xdrvn_g5 xdrvp_g6 xdrvn_g6 xdrvp_g7 xdrvn_g7
+ xdrvp_g8 xdrvn_g8 xdrvp_g9 xdrvn_g9 xsampler_pwp xsampler_pwn xsampler_nwp xsampler_nwn
X0 topp bp9 sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
X1 topn bn9 sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
Cw0 bp9 topp 2.0e-14
Cw1 topn bn9 2.0e-14
Cw2 bp9 topn 1.0e-16
Cw3 bn9 topp 1.0e-16
Cw4 comp_clk topp
Cw5 topn comp_clk 3.0e-16
Cw6 topp vss 4.0e-14
Cw7 topp vss 1.0e-14
Cw8 topn vss 5.0e-14
Cw9 topp vdd 2.0e-15
Cw10 topn vdd 2.0e-15
Cw11 dp3 topp 5.0e-17
Cw12 dn3 topn 5.0e-17
Cw13 topp topn 6.0e-15
Cw14 topp xcomp_outn 4.0e-15
.ends
