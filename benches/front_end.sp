* front end at balance: held input seen by the biased comparator at its last decision

.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp

* supplies, reference and bias
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
iib vdd ibias 20u

* inputs, set for each hold by the control block
vinp inp_src 0 dc 0.9
vinn inn_src 0 dc 0.9
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* sample falls at 10 ns, as at the rising edge of cycle 4
vsample sample_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rsample sample_src sample 1k

* latch held in reset, so the preamp is biased and the plates see no decision
vcompclk comp_clk 0 {vdd}

* DAC controls
* Every control leaves the start code at 70 ns for the state of the last decision of the
* held input's code, with 150 ps edges like the register's bridge.
vdp9 dp9 0 pulse({vdd} {vdd} 70n 150p 150p 1u 2u)
vdp8 dp8 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp7 dp7 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp6 dp6 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp5 dp5 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp4 dp4 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp3 dp3 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp2 dp2 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp1 dp1 0 pulse(0 0 70n 150p 150p 1u 2u)
vdp0 dp0 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn9 dn9 0 pulse({vdd} {vdd} 70n 150p 150p 1u 2u)
vdn8 dn8 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn7 dn7 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn6 dn6 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn5 dn5 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn4 dn4 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn3 dn3 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn2 dn2 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn1 dn1 0 pulse(0 0 70n 150p 150p 1u 2u)
vdn0 dn0 0 pulse(0 0 70n 150p 150p 1u 2u)

* converter core, register output load on q, calibration switch open and trim at its middle code
xcore vinp vinn vref ibias sample comp_clk 0 vdd 0 0 0 0 0 0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog
xloadn vdd q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp 0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* The residual is read to a few microvolts, so the tolerance is tightened.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn) v(vref) v(sample) v(dp9) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)

* attenuation: the P array's bit 9 falls at Vid = 0, the step is a VREF / 2
tran 50p 130n 0 0.25n
let high = v(vdd)[0]
set high = "$&high"
alter vdp9 pulse = [ $high 0 70n 150p 150p 1u 2u ]
tran 50p 130n 0 0.25n
wrdata front_end_step.txt v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn) v(vref) v(sample)
let before = -1
let after = -1
let reference = -1
meas tran before find v(xcore.topp) at=65n > meas.log
meas tran after find v(xcore.topp) at=128n > meas.log
meas tran reference find v(vref) at=128n > meas.log
if before < 0 or after < 0 or reference < 0
  echo "front_end: the bit 9 step was not measured"
  quit 1
end
* The post judges whether the attenuation is plausible. The deck goes on with any value, so
* a model run on a broken array still gets its holds, and the codes are clamped below.
let attenuation = 2 * (before - after) / reference
set attenuation = "$&attenuation"
set reference = "$&reference"

* holds over +-0.9 V in 50 mV steps, 0.5 mV off the grid so no hold sits on a code edge
* Vectors belong to the plot of the transient that made them, so the loop keeps its
* state in variables.
set number = 0
foreach vid -0.8995 -0.8495 -0.7995 -0.7495 -0.6995 -0.6495 -0.5995 -0.5495 -0.4995 -0.4495 -0.3995 -0.3495 -0.2995 -0.2495 -0.1995 -0.1495 -0.0995 -0.0495 0.0005 0.0505 0.1005 0.1505 0.2005 0.2505 0.3005 0.3505 0.4005 0.4505 0.5005 0.5505 0.6005 0.6505 0.7005 0.7505 0.8005 0.8505 0.9005
  let vp = 0.9 + $vid / 2
  let vn = 0.9 - $vid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn

  * ideal code from the measured attenuation
  let code = floor(512 + $vid * 512 / ($attenuation * $reference))
  if code < 0
    let code = 0
  end
  if code > 1023
    let code = 1023
  end

  * decided bits on N and their complement on P, bit 0 on trial at VREF on both sides
  foreach bit 9 8 7 6 5 4 3 2 1
    let level = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
    let levelp = $high * (1 - level)
    let leveln = $high * level
    set start = 0
    if $bit = 9
      set start = $high
    end
    alter vdp$bit pulse = [ $start $&levelp 70n 150p 150p 1u 2u ]
    alter vdn$bit pulse = [ $start $&leveln 70n 150p 150p 1u 2u ]
  end
  alter vdp0 pulse = [ 0 $high 70n 150p 150p 1u 2u ]
  alter vdn0 pulse = [ 0 $high 70n 150p 150p 1u 2u ]

  tran 50p 130n 0 0.25n
  wrdata front_end_hold_$number v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn) v(vref) v(sample) v(dp9) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
  let next = $number + 1
  set number = "$&next"
end
.endc
.end
