* Urbolt power, three frames with the register on the kit's standard cells

.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp
.include $ROOT/build/rtl/sar_logic_gates.sp

* supplies
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
iib vdd ibias 20u

* input, Vid = 0.3755 V
vinp inp_src 0 1.08775
vinn inn_src 0 0.71225
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rst_src rst_n 1k

* register
xreg clk rst_n q sample comp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vdd 0 vdd 0 sar_logic_gates

* converter
xcore vinp vinn vref ibias sample comp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog

* The gate-level register has no DC solution with its flops undecided, so the
* operating point falls back to a transient one. RST_N is held low until 50 ns
* and the reset frame is left out of the average.
.control
save i(vdd) i(vrefsrc) v(vdd) v(vref_src) v(dvalid)
tran 0.1n 3.03u 0 0.5n

* last two frames, after the reset frame
* third_frame enters the figure, so a register that never reaches its third
* DVALID leaves a failed measure and voids the run.
let supply_power = -i(vdd) * v(vdd)
let reference_power = -i(vrefsrc) * v(vref_src)
meas tran supply_w avg supply_power from=1.02u to=3.02u > measures.log
meas tran reference_w avg reference_power from=1.02u to=3.02u >> measures.log
meas tran third_frame when v(dvalid)=0.9 rise=3 >> measures.log
let supply_uw = supply_w * 1e6 + 0 * third_frame
let reference_uw = reference_w * 1e6
let power_mw = (supply_uw + reference_uw) / 1000
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "power_mw = $&power_mw"
.endc
.end
