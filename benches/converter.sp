* Urbolt converter, eight DC inputs with the co-simulated register

.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp

* supplies
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
iib vdd ibias 20u

* inputs
* Vid = (k - 3.5) x 0.25 V + 0.5 mV for frame k, changed 60 ns before the frame starts
vinp inp_src 0 pwl(0 0.46275 960n 0.46275 961n 0.58775 1960n 0.58775 1961n 0.71275
+ 2960n 0.71275 2961n 0.83775 3960n 0.83775 3961n 0.96275 4960n 0.96275 4961n 1.08775
+ 5960n 1.08775 5961n 1.21275 6960n 1.21275 6961n 1.33775)
vinn inn_src 0 pwl(0 1.33725 960n 1.33725 961n 1.21225 1960n 1.21225 1961n 1.08725
+ 2960n 1.08725 2961n 0.96225 3960n 0.96225 3961n 0.83725 4960n 0.83725 4961n 0.71225
+ 5960n 0.71225 5961n 0.58725 6960n 0.58725 6961n 0.46225)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock and reset
* Frame k starts at 20 ns + k x 1 us, on the edge that the reset holds at cycle 0.
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})

* register
aadc [clk rst_n q] [clk_d rst_n_d q_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
areg [clk_d rst_n_d q_d]
+ [sample_d comp_clk_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] register
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=400p
adac [sample_d comp_clk_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [sample comp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=150p t_fall=150p)

* converter
xcore vinp vinn vref ibias sample comp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog

.control
* The 0.5 ns step limit avoids a "timestep too small" stop at clock edges.
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sample) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.1n 8.06u 0 0.5n
wrdata converter.txt v(sample) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
