sampler wells back at their rails before the switch gates cross threshold

* supplies
vdd vdd 0 {vdd}

* inputs through 1 kohm, three holds: vinp 0.4, 0.9 and 1.4 V, vinn the mirror
* Each input moves 10 ns before tracking starts, while the switches are open.
vsrcp srcp 0 pwl(0 0.4 170n 0.4 170.5n 0.9 350n 0.9 350.5n 1.4)
vsrcn srcn 0 pwl(0 1.4 170n 1.4 170.5n 0.9 350n 0.9 350.5n 0.4)
rinp srcp vinp 1k
rinn srcn vinn 1k

* sample through a kit inverter, high to track, falling at 150, 330 and 510 ns
vsampleb sample_in 0 pwl(0 0 150n 0 150.1n {vdd} 180n {vdd} 180.1n 0 330n 0 330.1n {vdd}
+ 360n {vdd} 360.1n 0 510n 0 510.1n {vdd})
xsamplen sample sample_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsamplep sample sample_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* top plates, 8 pF of MIM a side for the arrays
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

xs vinp vinn topp topn sample vdd 0 sar_sampler

* threshold replicas, one finger of each switch at each held input, bodies at their rails
* A gate is at threshold where 0.1 uA x W/L flows with 50 mV across the channel.
vgate gate 0 0
vsn1 sn1 0 0.4
vsn2 sn2 0 0.9
vsn3 sn3 0 1.4
vdn1 dn1 0 0.45
vdn2 dn2 0 0.95
vdn3 dn3 0 1.45
xrn1 dn1 gate sn1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrn2 dn2 gate sn2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrn3 dn3 gate sn3 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
vsp1 sp1 0 0.4
vsp2 sp2 0 0.9
vsp3 sp3 0 1.4
vdp1 dp1 0 0.35
vdp2 dp2 0 0.85
vdp3 dp3 0 1.35
xrp1 dp1 gate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrp2 dp2 gate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrp3 dp3 gate sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1

* gate thresholds at the three inputs
save i(vsn1) i(vsn2) i(vsn3) i(vsp1) i(vsp2) i(vsp3) v(vdd)
dc vgate 0 2 0.002
let tn1 = -1
let tn2 = -1
let tn3 = -1
let tp1 = -1
let tp2 = -1
let tp3 = -1
let in1 = abs(i(vsn1))
let in2 = abs(i(vsn2))
let in3 = abs(i(vsn3))
let ip1 = abs(i(vsp1))
let ip2 = abs(i(vsp2))
let ip3 = abs(i(vsp3))
meas dc tn1 when in1=2.29e-6 cross=1 > meas.log
meas dc tn2 when in2=2.29e-6 cross=1 > meas.log
meas dc tn3 when in3=2.29e-6 cross=1 > meas.log
meas dc tp1 when ip1=2.86e-6 cross=1 > meas.log
meas dc tp2 when ip2=2.86e-6 cross=1 > meas.log
meas dc tp3 when ip3=2.86e-6 cross=1 > meas.log

* A replica that never reaches its current within the sweep is off at any supply.
foreach k 1 2 3
  if tn$k lt 0
    let tn$k = 99
  end
  if tp$k lt 0
    let tp$k = -99
  end
end
echo threshold gates nfet $&tn1 $&tn2 $&tn3 pfet $&tp1 $&tp2 $&tp3

* three holds; side p holds 0.4, 0.9, 1.4 V and side n the reverse
* thresholds by hold and side, named so that no variable is followed by an index
let thrn0p = tn1
let thrn1p = tn2
let thrn2p = tn3
let thrn0n = tn3
let thrn1n = tn2
let thrn2n = tn1
let thrp0p = tp1
let thrp1p = tp2
let thrp2p = tp3
let thrp0n = tp3
let thrp1n = tp2
let thrp2n = tp1

save v(vdd) v(xs.sample_d) v(xs.sample_b) v(xs.pwp) v(xs.nwp) v(xs.pwn) v(xs.nwn)
tran 5p 540n 0 20p

* Each well against its own switch: the time from the p-well coming within 5 % of VSS to
* the nfet's gate falling through its threshold, and from the n-well coming within 5 %
* of VDD to the pfet's gate rising through its own. Where a switch's threshold with its
* body at the rail lies beyond its gate's swing, the well's return alone turns it off,
* and that switch is left out at that input. The pfet's gate edge kicks its n-well above
* VDD for a few hundred picoseconds, so the figure is a lead time rather than the well's
* level at the crossing.
let level = v(vdd)[0]
compose start values 150n 330n 510n
let failed = 0
let margin = 1e3
let measured = 0
foreach side p n
  foreach hold 0 1 2
    let t0 = start[$hold]
    let gate_n = dc1.thrn$hold$side
    let gate_p = dc1.thrp$hold$side
    let high = level - 0.02
    if gate_n lt high
      let tg = -1
      let tw = -1
      let well = 99
      meas tran tg when v(xs.sample_d)=$&gate_n fall=1 from=$&t0 > meas.log
      let near = 0.05*level
      meas tran tw when v(xs.pw$side)=$&near fall=1 from=$&t0 > meas.log
      if tg lt 0 or tw lt 0
        echo "error: no crossing of the nfet gate or the p-well, side $side, hold $hold"
        let failed = 1
      else
        meas tran well find v(xs.pw$side) at=$&tg > meas.log
        let distance = 100*well/level
        let lead = (tg - tw)*1e9
        let back = (tw - t0)*1e9
        echo side $side hold $hold p-well within 5 % $&back ns after the edge and $&lead ns ahead of the nfet threshold, there $&distance % of VDD above VSS
        let measured = measured + 1
        if lead lt margin
          let margin = lead
        end
      end
    else
      echo side $side hold $hold nfet off with its body at VSS at this input
    end
    if gate_p gt 0.02
      let tg = -1
      let tw = -1
      let well = 99
      meas tran tg when v(xs.sample_b)=$&gate_p rise=1 from=$&t0 > meas.log
      let near = 0.95*level
      meas tran tw when v(xs.nw$side)=$&near rise=1 from=$&t0 > meas.log
      if tg lt 0 or tw lt 0
        echo "error: no crossing of the pfet gate or the n-well, side $side, hold $hold"
        let failed = 1
      else
        meas tran well find v(xs.nw$side) at=$&tg > meas.log
        let distance = 100*(level - well)/level
        let lead = (tg - tw)*1e9
        let back = (tw - t0)*1e9
        echo side $side hold $hold n-well within 5 % $&back ns after the edge and $&lead ns ahead of the pfet threshold, there $&distance % of VDD below VDD
        let measured = measured + 1
        if lead lt margin
          let margin = lead
        end
      end
    else
      echo side $side hold $hold pfet off with its body at VDD at this input
    end
  end
end

* The nfet conducts at 0.4 V and the pfet at 1.4 V at every corner, on both sides.
if measured lt 4
  echo "error: only $&measured well edges measured"
  let failed = 1
end
if failed = 0
  let well_lead_ns = margin
  echo "well_lead_ns = $&well_lead_ns"
end
.endc
.end
