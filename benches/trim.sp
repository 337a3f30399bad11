* comparator offset calibration after reset, with the co-simulated register

.include $ROOT/benches/trim_analog.sp

* comparator noise (V rms) and inserted offset (V), set per run
.param noise_sigma = 0
.param inserted = 0

* supplies
vdd vdd 0 {vdd}

* input, 0.9 V differential about 0.9 V, tracked through reset and held when it ends
vinp srcp 0 1.35
vinn srcn 0 0.45

* clock, reset and calibration request
* The reset holds frame 0 at cycle 0, and calibration frames 0 to 2 start at 20 ns,
* 1.02 us and 2.02 us. The code is final in cycle 13 of frame 2 (2.83 us) and read at 3 us.
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal cal 0 0

* register
aadc [clk rst_n cal q] [clk_d rst_n_d cal_d q_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
areg [clk_d rst_n_d cal_d q_d]
+ [sample_d comp_clk_d cal_short_d trim_half_d dvalid_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] register
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=400p

* latch clock, inverted for the kit inverter of the analog part, with the search's 100 ps edges
ainvert comp_clk_d clkin_d clock_invert
.model clock_invert d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
aclock [clkin_d] [clkin] clock_edges
.model clock_edges dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* series sources off while shorted
* The shorting switch sits across the comparator's inputs, so a source between a plate and
* the comparator would be stored on the plates by the short and cancelled. The sources are
* therefore off from the rise of cal_short to 10 ns after its fall.
agate cal_short_d sources_off_d sources_gate
.model sources_gate d_buffer(rise_delay=10p fall_delay=10n input_load=1f)

aout [sample_d cal_short_d trim_half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d dvalid_d sources_off_d]
+ [sample cal_short trim_half trim5 trim4 trim3 trim2 trim1 trim0 dvalid sources_off] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=150p t_fall=150p)

* comparator noise and inserted offset
* One seeded Gaussian value a clock period, changing 2 ns before each rising CLK edge, where
* the latch has long decided and the next decision is 33 ns away. A delay past the first
* clock edge at 20 ns stops ngspice 45 at the fourth falling edge with "timestep too small".
* The inserted offset adds to the comparator's (it lowers the positive input).
vnoise noise 0 trrandom(2 62.5n 18n {noise_sigma} 0)
bseries topp cinp v = ({inserted} + v(noise)) * (1 - v(sources_off) / {vdd})

* sampler, plates and comparator, the sampler and the preamp both on the register's sample
xanalog srcp srcn sample sample clkin cal_short trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ topp topn cinp topn q qn vdd 0 trim_analog

* The decisions are on fractions of a millivolt, as in the search, so the tolerance is tightened.
.option reltol=1e-4

.control
* The 0.5 ns step limit avoids a "timestep too small" stop at clock edges.
save v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half) v(cal_short) v(dvalid) v(topp) v(topn) v(cinp)
tran 0.1n 3.01u 0 0.5n

* A failed measure keeps its old value, so each starts from one that no run gives.
let failed = 0
foreach line trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_short
  let level_$line = -1
  meas tran level_$line find v($line) at=3u
  if level_$line < 0
    echo "trim: no level of $line at 3 us"
    let failed = 1
  end
end
foreach node topp topn cinp
  let held_$node = -1
  meas tran held_$node find v($node) at=80n
  let before_$node = -1
  meas tran before_$node find v($node) at=275n
  let after_$node = -1
  meas tran after_$node find v($node) at=290n
  if held_$node < 0 or before_$node < 0 or after_$node < 0
    echo "trim: no level of $node"
    let failed = 1
  end
end
let dvalid_peak = -1
meas tran dvalid_peak max v(dvalid) from=0 to=3u
if dvalid_peak < 0
  echo "trim: no peak of DVALID"
  let failed = 1
end

* A register that did not load leaves every line low, which reads as code 0, so the
* third short must start in frame 2.
let half_vdd = v(vdd)[0] / 2
set half_vdd = "$&half_vdd"
let third_short = -1
meas tran third_short when v(cal_short)=$half_vdd rise=3
if third_short < 2.02u or third_short > 2.03u
  echo "trim: the third short starts at $&third_short s, not in frame 2"
  let failed = 1
end
if failed = 1
  quit 1
end

echo "line_trim5 = $&level_trim5"
echo "line_trim4 = $&level_trim4"
echo "line_trim3 = $&level_trim3"
echo "line_trim2 = $&level_trim2"
echo "line_trim1 = $&level_trim1"
echo "line_trim0 = $&level_trim0"
echo "line_trim_half = $&level_trim_half"
echo "line_cal_short = $&level_cal_short"
echo "dvalid_peak = $&dvalid_peak"
let plates_held_mv = (held_topp - held_topn) * 1e3
let plates_opened_uv = (before_topp - before_topn) * 1e6
echo "plates_held_mv = $&plates_held_mv"
echo "plates_opened_uv = $&plates_opened_uv"

* share of the series sources that reaches the comparator
* The sources come on at 280 ns with the plates floating, and a plate shares the step with
* the comparator's input capacitance, so the search inserts the share that calibration saw.
let source_step = (after_topp - after_cinp) - (before_topp - before_cinp)
let plate_step = (after_topp - after_topn) - (before_topp - before_topn)
let source_step_uv = source_step * 1e6
echo "source_step_uv = $&source_step_uv"
if abs(source_step) > 1e-6
  let source_share = 1 - plate_step / source_step
  echo "source_share = $&source_share"
end
.endc
.end
