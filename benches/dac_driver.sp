dac driver settling

* supplies, reference through its package resistance
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10

* The top plate is held at the common mode so that every group is switched
* against its whole capacitance, which is the worst load a driver sees.
vtop top 0 0.9

* logic levels, each bit toggles once in its own 100 ns slot
.param tedge=0.2n
vd9 d9_src 0 pulse(0 {vdd} 10n {tedge} {tedge} 50n 2u)
vd8 d8_src 0 pulse(0 {vdd} 110n {tedge} {tedge} 50n 2u)
vd7 d7_src 0 pulse(0 {vdd} 210n {tedge} {tedge} 50n 2u)
vd6 d6_src 0 pulse(0 {vdd} 310n {tedge} {tedge} 50n 2u)
vd5 d5_src 0 pulse(0 {vdd} 410n {tedge} {tedge} 50n 2u)
vd4 d4_src 0 pulse(0 {vdd} 510n {tedge} {tedge} 50n 2u)
vd3 d3_src 0 pulse(0 {vdd} 610n {tedge} {tedge} 50n 2u)
vd2 d2_src 0 pulse(0 {vdd} 710n {tedge} {tedge} 50n 2u)
vd1 d1_src 0 pulse(0 {vdd} 810n {tedge} {tedge} 50n 2u)
vd0 d0_src 0 pulse(0 {vdd} 910n {tedge} {tedge} 50n 2u)
rd9 d9_src d9 1k
rd8 d8_src d8 1k
rd7 d7_src d7 1k
rd6 d6_src d6 1k
rd5 d5_src d5 1k
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k

* drivers into one array
xdrv d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 sar_dac_driver
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 sar_cdac

.control
save v(vref) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20p 1u

* The time constant is a third of the time from 1 - 1/e to 1 - 1/e^4 of the step,
* which leaves out the predriver delay and the slewing at the start of the edge.
let vfinal = v(vref)[0]
let up1 = 0.6321*vfinal
let up4 = 0.9817*vfinal
let down1 = 0.3679*vfinal
let down4 = 0.0183*vfinal
let worst = 0
let failed = 0
foreach k 9 8 7 6 5 4 3 2 1 0
  let start = (9 - $k)*100n
  let tr1 = -1
  let tr4 = -1
  let tf1 = -1
  let tf4 = -1
  meas tran tr1 when v(b$k)=$&up1 rise=1 from=$&start > meas.log
  meas tran tr4 when v(b$k)=$&up4 rise=1 from=$&start > meas.log
  meas tran tf1 when v(b$k)=$&down1 fall=1 from=$&start > meas.log
  meas tran tf4 when v(b$k)=$&down4 fall=1 from=$&start > meas.log
  if tr1 lt 0 or tr4 lt 0 or tf1 lt 0 or tf4 lt 0
    echo "error: bit $k did not settle"
    let failed = 1
  else
    let taur = (tr4 - tr1)/3
    let tauf = (tf4 - tf1)/3
    echo bit $k tau rise $&taur fall $&tauf
    if taur gt worst
      let worst = taur
    end
    if tauf gt worst
      let worst = tauf
    end
  end
end
if failed = 0
  let tau_ns = worst*1e9
  echo "tau_ns = $&tau_ns"
end
.endc
.end
