* comparator offset at one trim code, by the binary search of comparator_offset

.include $ROOT/benches/trim_analog.sp

* trim code, half step and inserted offset (V), set per run
.param trim_code = 32
.param trim_half = 0
.param inserted = 0

* supplies
vdd vdd 0 {vdd}

* input through the tracking sampler
* The search alters vdiffp and vdiffn, half the differential input each. vinsert adds to
* the comparator's offset (it lowers the positive input).
vcm cm 0 0.9
vdiffp srcp cm dc 0
vdiffn srcn cm dc 0
vinsert topp cinp dc {inserted}

* latch clock, inverted, 16 MHz
vclk clkin 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)

* trim lines at the code
vtrim5 trim5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrimh trim_half 0 {vdd * trim_half}

* sampler tracking, preamp on, shorting switch open
xanalog srcp srcn vdd 0 clkin 0 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ topp topn cinp topn q qn vdd 0 trim_analog

* The last halvings decide on a few tens of microvolts, which reltol=1e-4 got wrong on some
* mismatch samples (the offset moved by one or two 0.02 mV steps with the netlist's source order),
* so the tolerance is tightened to 1e-5.
.option reltol=1e-5

.control
save q qn vdd
* The search brackets the threshold within +-0.625 mV first, where a calibrated comparator
* lies, and widens a bracket end four times outward while the decision there is on the
* wrong side, up to +-40 mV. It then halves the bracket down to 2 x 40 mV / 4096 = 19.5 uV,
* the last interval of a plain halving of the whole range. Eight transients find a
* calibrated offset, where halving the whole range took fourteen.
let span = 40m
let first = 0.625m
let resolution = 2 * span / 4096
let failed = 0
let low = -first
let high = first
let low_found = 0
let high_found = 0
let done = 0

* Each trial starts from an operating point in reset, decides once, resets and decides
* again. The second decision is read at the end of its evaluation, at 118 ns.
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
      echo "trim_search: no clear decision at input $&input V"
      let failed = 1
    end
    if clear = 1 and low_found = 0
      if decided = 0
        let low_found = 1
      else
        * the threshold lies below the low end, which becomes the high end
        if low < -0.999 * span
          echo "trim_search: decides high at the low end of the search range"
          let failed = 1
        end
        let high = low
        let high_found = 1
        let low = 4 * low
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
            echo "trim_search: decides low at the high end of the search range"
            let failed = 1
          end
          let low = high
          let low_found = 1
          let high = 4 * high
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
  echo "trim_search: no result within 40 trials"
  let failed = 1
end
if failed = 1
  echo "trim_search: search failed"
  quit 1
end
let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
echo "search_trials = $&trial"
.endc
.end
