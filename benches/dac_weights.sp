* DAC bit weights at the top plates, from each bit's carry through the converter core

.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp

* supplies, reference and bias
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
iib vdd ibias 20u

* inputs at the common mode through 1 kohm
vinp inp_src 0 dc 0.9
vinn inn_src 0 dc 0.9
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* hold from 10 ns, latch in reset
vsample sample_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rsample sample_src sample 1k
vcompclk comp_clk 0 {vdd}

* DAC controls, at the start code until the control block sets them
vdp9 dp9 0 pulse({vdd} {vdd} 40n 150p 150p 1u 2u)
vdp8 dp8 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp7 dp7 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp6 dp6 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp5 dp5 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp4 dp4 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp3 dp3 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp2 dp2 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp1 dp1 0 pulse(0 0 40n 150p 150p 1u 2u)
vdp0 dp0 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn9 dn9 0 pulse({vdd} {vdd} 40n 150p 150p 1u 2u)
vdn8 dn8 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn7 dn7 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn6 dn6 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn5 dn5 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn4 dn4 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn3 dn3 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn2 dn2 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn1 dn1 0 pulse(0 0 40n 150p 150p 1u 2u)
vdn0 dn0 0 pulse(0 0 40n 150p 150p 1u 2u)

* converter core, register input load on q, calibration switch open and trim at its middle code
xcore vinp vinn vref ibias sample comp_clk 0 vdd 0 0 0 0 0 0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 sar_analog
xloadn vdd q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp 0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* The carries are about a millivolt, so the tolerance is tightened.
.option reltol=1e-4

* Each run samples the plates with one side's bit k at VREF and the bits below at VSS
* (state A), and at 40 ns swaps them (state B), which moves that plate by the lower
* bits' weight less bit k's. The plate stays within a few LSB of 0.9 V, so every weight is
* read where the decisions are made. A single 0.5 V step of bit 9 reads about 0.8 % high,
* because the parasitics at the plate are not linear over that swing. Bit 9 is at VREF in
* both states of the lower bits' runs, as in the start code.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.topp) v(xcore.topn) v(vref) v(vdd)
op
let high = v(vdd)
set high = "$&high"

foreach side p n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    foreach other p n
      foreach j 0 1 2 3 4 5 6 7 8 9
        let level = 0
        if $j = 9
          let level = $high
        end
        alter vd$other$j pulse = [ $&level $&level 40n 150p 150p 1u 2u ]
      end
    end
    foreach j 0 1 2 3 4 5 6 7 8 9
      let levela = 0
      let levelb = 0
      if $j = $bit
        let levela = $high
      end
      if $j < $bit
        let levelb = $high
      end
      if $j = 9
        let levela = $high
        if $bit < 9
          let levelb = $high
        end
      end
      alter vd$side$j pulse = [ $&levela $&levelb 40n 150p 150p 1u 2u ]
    end
    tran 50p 70n 0 0.25n
    wrdata dac_weights_$side$bit v(xcore.topp) v(xcore.topn) v(vref)
  end
end
.endc
.end
