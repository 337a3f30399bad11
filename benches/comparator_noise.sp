* comparator input-referred noise estimate from .noise

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias tail vdd 0 sar_bias

* inputs at 0.9 V through 1 kohm
* The source resistors are noiseless so that the figure is the comparator's own noise.
vinp srcp 0 dc 0.9 ac 1
vinn srcn 0 dc 0.9
rsrcp srcp topp 1k noisy=0
rsrcn srcn topn 1k noisy=0

* top plates, 8 pF of MIM a side
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* trim at its middle code
.param trim_code = 32
.param trim_half = 0
vtrim5 trim5 0 {vdd * floor(trim_code / 32)}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrimhalf trim_half 0 {vdd * trim_half}

* preamp, loaded by the real latch, held in reset
* The comparator's blocks are placed one by one with a bench copy of their wiring, because
* the noise row is judged on the schematic while the drawn comparator is extracted.
vhold holdin 0 0
xholdn comp_clk holdin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdp comp_clk holdin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpreamp topp topn outp outn tail 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_half vdd 0 sar_preamp
xlatch outp outn comp_clk setn resetn vdd 0 sar_strongarm
xhold setn resetn q qn vdd 0 sar_srlatch
xshort topp topn 0 vdd 0 sar_short

* wiring between the blocks, preamp to latch about 40 um of metal 2 a side
xwirep outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwiren outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* latch copy in its integration phase
* Its inputs are set to the preamp's output common mode once the operating point is known.
.include $ROOT/benches/strongarm_noise_copy.sp
vcopyp copyp 0 dc 1 ac 1
vcopyn copyn 0 dc 1
vevaluate evaluatein 0 {vdd}
xevaln copy_clk evaluatein 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xevalp copy_clk evaluatein vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopy copyp copyn copy_clk copy_setn copy_resetn vdd 0 strongarm_noise_copy

* real latch for the integration time
* It sees 1 mV at the preamp's output common mode and is clocked through a kit inverter.
vtimep timep 0 dc 1
vtimen timen 0 dc 1
vtimeclk timeclkin 0 pulse(0 {vdd} 2n 100p 100p 20n 40n)
xtclkn time_clk timeclkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtclkp time_clk timeclkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtime timep timen time_clk time_setn time_resetn vdd 0 sar_strongarm

* Vectors belong to the plot of the analysis that made them, so values carried to a later
* analysis are kept in variables.
.control
* preamp operating point and gain
op
let out_cm = (v(outp) + v(outn)) / 2
let half_vdd = v(vdd) / 2
let time_high = out_cm + 0.5m
let time_low = out_cm - 0.5m
set out_cm = "$&out_cm"
set half_vdd = "$&half_vdd"
alter vcopyp dc = $&out_cm
alter vcopyn dc = $&out_cm
alter vtimep dc = $&time_high
alter vtimen dc = $&time_low
ac lin 1 1k 1k
let preamp_gain = mag(v(outp) - v(outn))
set preamp_gain = "$&preamp_gain"

* integration time
tran 2p 6n
meas tran t_int trig v(time_clk) val=$half_vdd fall=1 targ v(xtime.outp) val=$half_vdd rise=1 > integration.log
if t_int <= 0 or t_int > 3n
  echo "comparator_noise: integration time not found"
  quit 1
end
let fint = 1 / (2 * t_int)
set t_int = "$&t_int"
set fint = "$&fint"

* preamp noise, output over the band divided by the gain
noise v(outp, outn) vinp dec 20 1k 10g
setplot noise2
let preamp_out = onoise_total
set preamp_out = "$&preamp_out"

* latch noise, input-referred, to 1 / (2 t_int)
noise v(xcopy.dinp, xcopy.dinn) vcopyp dec 20 1k $fint
setplot noise4
let latch_in = inoise_total

* figures
let gain = $preamp_gain
if gain < 1
  echo "comparator_noise: preamp gain $preamp_gain is too low to refer the latch noise"
  quit 1
end
let preamp_uv = $preamp_out / gain * 1e6
let latch_uv = latch_in / gain * 1e6
let noise_uv = sqrt(preamp_uv^2 + latch_uv^2)
let t_int_ps = $t_int * 1e12
echo "Comparator noise is an estimate from .noise on the preamp and on a latch copy held in its integration phase"
echo "preamp_uv = $&preamp_uv"
echo "latch_uv = $&latch_uv"
echo "noise_uv = $&noise_uv"
echo "preamp gain $preamp_gain, latch integration time $&t_int_ps ps, preamp output common mode $out_cm V"
.endc
.end
