* preamp: gain, pole, output common mode, tail headroom and noise

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* inputs at 0.9 V through 1 kohm
* The source resistors are noiseless so that .noise gives the preamp's own density.
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac -0.5
rsrcp srcp topp 1k noisy=0
rsrcn srcn topn 1k noisy=0

* top plates, 8 pF of MIM a side
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* zero-volt probes for the pair's gate current and the tail current
vgatep topp gatep 0
vtail tail sink 0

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

* device under test
xbias ibias sink vdd 0 sar_bias
xpreamp gatep topn outp outn tail 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_half vdd 0 sar_preamp

* latch held in reset
xlatch outp outn vdd setn resetn vdd 0 sar_strongarm

.control
* The bias is drawn, so its devices carry extraction names and its saturation voltage is not
* probed. The tail voltage and the tail current row show its headroom.
save topp topn outp outn tail vgatep#branch vtail#branch onoise_spectrum

* operating point
op
let out_cm = (v(outp) + v(outn)) / 2
let tail_vds = v(tail)
let tail_current = i(vtail) * 1e6

* low-frequency gain, top plates to outputs
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn)) / mag(v(topp) - v(topn))

* gain and gate capacitance at 1 MHz, gain at 30 MHz
ac lin 1 1meg 1meg
let gain_low = mag(v(outp) - v(outn)) / mag(v(topp) - v(topn))
let pair_gate = imag(i(vgatep) / v(topp)) / (2 * pi * 1e6)
ac lin 1 30meg 30meg
let gain_high = mag(v(outp) - v(outn)) / mag(v(topp) - v(topn))

* -3 dB point, log interpolation between the bracketing points
ac dec 40 1meg 10g
let ratio = mag(v(outp) - v(outn)) / mag(v(topp) - v(topn))
let freq = real(frequency)
let level = ac1.gain / sqrt(2)
let count = length(ratio)
let below = 0
let k = 1
while k < count
  if ratio[k] < level
    let below = k
    break
  end
  let k = k + 1
end
if below = 0
  echo "preamp: no -3 dB point below 10 GHz"
  quit 1
end
let upper = below
let lower = below - 1
let span = (ratio[lower] - level) / (ratio[lower] - ratio[upper])
let pole = freq[lower] * (freq[upper] / freq[lower]) ^ span

* noise at 1 MHz, and at 30 MHz where the pair's thermal noise dominates
* The spectrum is the plot before the integrated one that noise leaves current.
* A save list of nodes alone keeps ngspice 45 from saving the noise spectrum, so it is cleared first.
delete all
noise v(outp, outn) vinp lin 2 1meg 30meg
setplot previous
if length(onoise_spectrum) <> 2
  echo "preamp: noise spectrum not found"
  quit 1
end
let in_nv = onoise_spectrum[0] / ac2.gain_low * 1e9
let white_nv = onoise_spectrum[1] / ac3.gain_high * 1e9

* figures
let pole_mhz = ac4.pole / 1e6
let gain_v = ac1.gain
let out_cm_v = op1.out_cm
let tail_vds_v = op1.tail_vds
let tail_ua = op1.tail_current
let pair_gate_ff = ac2.pair_gate * 1e15
if gain_v <= 0 or pole_mhz <= 0 or pair_gate_ff <= 0 or in_nv <= 0 or white_nv <= 0 or tail_ua <= 0
  echo "preamp: a figure is not positive"
  quit 1
end
echo "gain = $&gain_v"
echo "pole_mhz = $&pole_mhz"
echo "out_cm_v = $&out_cm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_ua = $&tail_ua"
echo "pair_gate_ff = $&pair_gate_ff"
echo "preamp_in_nv = $&in_nv"
echo "preamp_white_nv = $&white_nv"
.endc
.end
