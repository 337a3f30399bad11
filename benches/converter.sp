* Urbolt converter, eight DC inputs with the co-simulated register

.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp

* supplies
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
iib vdd ibias 20u

* inputs
* Vid = (k - 3.5) x 0.25 V + 0.5 mV for conversion frame k, changed 60 ns before the frame starts
vinp inp_src 0 pwl(0 0.46275 3960n 0.46275 3961n 0.58775 4960n 0.58775 4961n 0.71275
+ 5960n 0.71275 5961n 0.83775 6960n 0.83775 6961n 0.96275 7960n 0.96275 7961n 1.08775
+ 8960n 1.08775 8961n 1.21275 9960n 1.21275 9961n 1.33775)
vinn inn_src 0 pwl(0 1.33725 3960n 1.33725 3961n 1.21225 4960n 1.21225 4961n 1.08725
+ 5960n 1.08725 5961n 0.96225 6960n 0.96225 6961n 0.83725 7960n 0.83725 7961n 0.71225
+ 8960n 0.71225 8961n 0.58725 9960n 0.58725 9961n 0.46225)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock, reset and calibration request
* The reset holds frame 0 at cycle 0, frames 0 to 2 calibrate, and conversion frame k
* starts at 20 ns + (3 + k) x 1 us.
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal cal 0 0

* register
* DOUT is not co-simulated, so that the vector fits the bridge. Each code is read at the
* end of cycle 13 from dn9 to dn1 and q.
aadc [clk rst_n cal q] [clk_d rst_n_d cal_d q_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
areg [clk_d rst_n_d cal_d q_d]
+ [sample_d comp_clk_d cal_short_d trim_half_d dvalid_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] register
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=400p
adac [sample_d comp_clk_d cal_short_d trim_half_d dvalid_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [sample comp_clk cal_short trim_half dvalid trim5 trim4 trim3 trim2 trim1 trim0
+  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=150p t_fall=150p)

* converter
xcore vinp vinn vref ibias sample comp_clk cal_short trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog

.control
* The 0.5 ns step limit avoids a "timestep too small" stop at clock edges.
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(dvalid) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(q)
tran 0.1n 11.0u 0 0.5n
wrdata converter.txt v(dvalid) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(q)
.endc
.end
