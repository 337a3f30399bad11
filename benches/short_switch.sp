* calibration short: on-resistance at mid-rail and leakage when open

* supplies
vdd vdd 0 {vdd}
vcal cal_short 0 {vdd}

* plates held by sources, 10 mV apart about 0.9 V
vtopp topp 0 0.905
vtopn topn 0 0.895

* device under test
xshort topp topn cal_short vdd 0 sar_short

.control
save vtopp#branch vtopn#branch

* closed, both sides near 0.9 V
op
let through = -i(vtopp)
if through <= 0
  echo "short_switch: no current through the closed switch"
  quit 1
end
let ron_kohm = 0.01 / through / 1e3
set ron_kohm = "$&ron_kohm"

* open, 2 V across it
* Either plate's current moves the held difference, so the larger one is the leakage.
alter vcal dc = 0
alter vtopp dc = 1.4
alter vtopn dc = 0.4
op
let leak_p = abs(i(vtopp))
let leak_n = abs(i(vtopn))
let leak_na = leak_p * 1e9
if leak_n > leak_p
  let leak_na = leak_n * 1e9
end
if leak_na <= 0
  echo "short_switch: no leakage read from the open switch"
  quit 1
end
echo "short_ron_kohm = $ron_kohm"
echo "short_leak_na = $&leak_na"
.endc
.end
