* comparator input offset of one mismatch sample by binary search

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias tail vdd 0 sar_bias

* inputs
* The search alters vdiffp and vdiffn, half the differential input each. vinsertp and vinsertn
* add a known input offset for the check of the search, half a side, so the common mode stays at
* 0.9 V as in conversion. Inserted on one side only, the 1.5 mV common-mode step moved one
* sample's offset by 0.06 mV, which the check then read as an error of the search.
vcm cm 0 0.9
vdiffp srcp cm dc 0
vdiffn srcn cm dc 0
vinsertp srcq srcp dc 0
vinsertn srcr srcn dc 0
rsrcp srcq topp 1k
rsrcn srcr topn 1k

* top plates, 8 pF of MIM a side
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* latch clock, high to reset, 16 MHz, through a kit inverter
vclk clkin 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
xclkn comp_clk clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkp comp_clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim code, offset binary, and the half step
.param trim_code = 32
.param trim_half = 0
vtrim5 trim5 0 {vdd * floor(trim_code / 32)}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrimhalf trim_half 0 {vdd * trim_half}

* device under test, shorting switch open
.include $ROOT/cells/sar_comparator.sp
xcomp topp topn comp_clk 0 0 ibias tail trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ q qn vdd 0 sar_comparator

* register input load, two sky130 flip-flop D pins
xloadn vdd q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xloadp 0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* The last halvings decide on a few tens of microvolts, which reltol=1e-4 got wrong on some
* mismatch samples (the offset moved by one or two 0.02 mV steps with the netlist's source order),
* so the tolerance is tightened to 1e-5.
.option reltol=1e-5

.control
save q qn vdd
* Each pass brackets the threshold within 0.625 mV of a centre first and widens a bracket end
* four times outward from the centre while the decision there is on the wrong side, up to
* +-40 mV. It then halves the bracket down to 2 x 40 mV / 4096 = 19.5 uV, the last interval
* of a plain halving of the whole range. The first pass is centred on zero, the second, with
* 3 mV inserted, on the first pass's result plus 3 mV; both ends of every bracket are decided,
* so the centre only saves trials.
let span = 40m
let first = 0.625m
let resolution = 2 * span / 4096
let inserted = 3.0m
let found = vector(2)
let failed = 0

* Each trial starts from an operating point in reset, decides once, resets and decides
* again. The second decision is read at the end of its evaluation, at 118 ns.
let pass = 0
while pass < 2
  let shift = 0
  let centre = 0
  if pass = 1
    let shift = inserted
    let centre = found[0] + inserted
  end
  let minus_half_shift = -shift / 2
  let half_shift = shift / 2
  alter vinsertp dc = $&minus_half_shift
  alter vinsertn dc = $&half_shift

  let low = centre - first
  let high = centre + first
  let low_found = 0
  let high_found = 0
  let done = 0
  let trial = 0
  while trial < 40
    if done = 0 and failed = 0
      let trial = trial + 1
      if low_found = 0
        let input = low
      else
        if high_found = 0
          let input = high
        else
          let input = (low + high) / 2
        end
      end
      let half = input / 2
      let minus_half = -half
      alter vdiffp dc = $&half
      alter vdiffn dc = $&minus_half
      tran 0.1n 118n
      let qend = v(q)[length(v(q)) - 1]
      let qnend = v(qn)[length(v(qn)) - 1]
      let vdd_now = v(vdd)[0]
      set q_value = "$&qend"
      set qn_value = "$&qnend"
      set vdd_value = "$&vdd_now"

      * Vectors made after a transient belong to its plot, so the results are carried across
      * destroy in variables and the search state stays in the constant plot.
      destroy all
      let qend = $q_value
      let qnend = $qn_value
      let vdd_now = $vdd_value
      let clear = 0
      let decided = 0
      if qend > 0.8 * vdd_now and qnend < 0.2 * vdd_now
        let clear = 1
        let decided = 1
      end
      if qend < 0.2 * vdd_now and qnend > 0.8 * vdd_now
        let clear = 1
      end
      if clear = 0
        echo "comparator_offset: no clear decision at input $&input V"
        let failed = 1
      end
      if clear = 1 and low_found = 0
        if decided = 0
          let low_found = 1
        else
          * the threshold lies below the low end, which becomes the high end
          if low < -0.999 * span
            echo "comparator_offset: decides high at the low end of the search range"
            let failed = 1
          end
          let high = low
          let high_found = 1
          let low = centre - 4 * (centre - low)
          if low < -span
            let low = -span
          end
        end
      else
        if clear = 1 and high_found = 0
          if decided = 1
            let high_found = 1
          else
            if high > 0.999 * span
              echo "comparator_offset: decides low at the high end of the search range"
              let failed = 1
            end
            let low = high
            let low_found = 1
            let high = centre + 4 * (high - centre)
            if high > span
              let high = span
            end
          end
        else
          if clear = 1
            if decided = 1
              let high = input
            else
              let low = input
            end
          end
        end
      end
      if low_found = 1 and high_found = 1 and high - low < 1.001 * resolution
        let done = 1
      end
    end
    if done = 1 or failed = 1
      break
    end
  end
  if done = 0 and failed = 0
    echo "comparator_offset: no result within 40 trials"
    let failed = 1
  end
  let found[pass] = (low + high) / 2
  let pass = pass + 1
end

if failed = 1
  echo "comparator_offset: search failed"
  quit 1
end
let offset_mv = found[0] * 1e3
let offset_check_mv = abs(found[1] - found[0] - inserted) * 1e3
echo "offset_mv = $&offset_mv"
echo "offset_check_mv = $&offset_check_mv"
.endc
.end
