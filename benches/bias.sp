bias mirror tail over IBIAS with the tail held at 0.2 V

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vtail tail 0 0.2
xbias ibias tail vdd 0 sar_bias

.control
set num_threads=1
save i(vtail) v(ibias)
op
let tail_ua = -i(vtail)*1e6
let diode_v = v(ibias)
echo diode at $&diode_v V, tail $&tail_ua uA
* The diode must sit between a threshold and the supply, or the operating point is wrong.
if diode_v gt 0.2 and diode_v lt 1.5 and tail_ua gt 0
  let tail_ratio = tail_ua/20
  echo "tail_ratio = $&tail_ratio"
else
  echo "error: no valid operating point"
end
.endc
.end
