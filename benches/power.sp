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

* clock, reset and calibration request
* The clock runs at 64 MHz through the three calibration frames, which only bring the
* register to its first conversion, and at 16 MHz from frame 3, whose first edge is at
* 785.625 ns. The two clocks hand over at 782 ns, where both are low.
vfast fast 0 pulse(0 {vdd} 20n 0.2n 0.2n 7.6125n 15.625n)
vslow slow 0 pulse(0 {vdd} 785.625n 0.2n 0.2n 31.05n 62.5n)
bclk clk_src 0 v = time < 782n ? v(fast) : v(slow)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 43n 0 43.2n {vdd})
rrst rst_src rst_n 1k
vcal cal 0 0

* register
xreg clk rst_n cal q sample comp_clk cal_short dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_half vdd 0 vdd 0 sar_logic_gates

* converter
xcore vinp vinn vref ibias sample comp_clk cal_short trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog

* The gate-level register has no DC solution with its flops undecided, so the
* operating point falls back to a transient one. RST_N is held low until 43 ns, frames
* 0 to 2 calibrate, and the average is taken over the first conversion frame, which
* repeats itself on a DC input.
.control
save i(vdd) i(vrefsrc) v(vdd) v(vref_src) v(dvalid)
tran 0.1n 1.79u 0 0.5n

* conversion frame 3
* first_code enters the figure, so a register that never presents a code leaves a
* failed measure and voids the run.
let supply_power = -i(vdd) * v(vdd)
let reference_power = -i(vrefsrc) * v(vref_src)
meas tran supply_w avg supply_power from=785.625n to=1785.625n > measures.log
meas tran reference_w avg reference_power from=785.625n to=1785.625n >> measures.log
meas tran first_code when v(dvalid)=0.9 rise=1 >> measures.log
let supply_uw = supply_w * 1e6 + 0 * first_code
let reference_uw = reference_w * 1e6
let power_mw = (supply_uw + reference_uw) / 1000
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "power_mw = $&power_mw"
.endc
.end
