sampler on-resistance, track-and-hold transfer, hold feedthrough and tracking distortion

* supplies, reference and bias
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10
ibias vdd ibias 20u
xbias ibias tail vdd 0 sar_bias

* sine, 1.8 V pp differential at 503/1024 MHz, starts once the holds are done
.param fsine={503e6/1024}
.param tsine=3.72u

* inputs: 22 holds at Vid = j x 83.3 mV - 874.5 mV, which include the eight converter inputs,
* then a hold with a 0.5 V step on each input, then the sine
vstepp stepp sinp pwl(0 0.9 10n 0.9 11n 0.46275 165n 0.46275 166n 0.504417 320n 0.504417 321n 0.546083
+ 475n 0.546083 476n 0.58775 630n 0.58775 631n 0.629417 785n 0.629417 786n 0.671083
+ 940n 0.671083 941n 0.71275 1095n 0.71275 1096n 0.754417 1250n 0.754417 1251n 0.796083
+ 1405n 0.796083 1406n 0.83775 1560n 0.83775 1561n 0.879417 1715n 0.879417 1716n 0.921083
+ 1870n 0.921083 1871n 0.96275 2025n 0.96275 2026n 1.004417 2180n 1.004417 2181n 1.046083
+ 2335n 1.046083 2336n 1.08775 2490n 1.08775 2491n 1.129417 2645n 1.129417 2646n 1.171083
+ 2800n 1.171083 2801n 1.21275 2955n 1.21275 2956n 1.254417 3110n 1.254417 3111n 1.296083
+ 3265n 1.296083 3266n 1.33775 3420n 1.33775 3421n 0.65 3575n 0.65 3576n 1.15 3680n 1.15
+ 3681n 0.9)
vstepn stepn sinn pwl(0 0.9 10n 0.9 11n 1.33725 165n 1.33725 166n 1.295583 320n 1.295583 321n 1.253917
+ 475n 1.253917 476n 1.21225 630n 1.21225 631n 1.170583 785n 1.170583 786n 1.128917
+ 940n 1.128917 941n 1.08725 1095n 1.08725 1096n 1.045583 1250n 1.045583 1251n 1.003917
+ 1405n 1.003917 1406n 0.96225 1560n 0.96225 1561n 0.920583 1715n 0.920583 1716n 0.878917
+ 1870n 0.878917 1871n 0.83725 2025n 0.83725 2026n 0.795583 2180n 0.795583 2181n 0.753917
+ 2335n 0.753917 2336n 0.71225 2490n 0.71225 2491n 0.670583 2645n 0.670583 2646n 0.628917
+ 2800n 0.628917 2801n 0.58725 2955n 0.58725 2956n 0.545583 3110n 0.545583 3111n 0.503917
+ 3265n 0.503917 3266n 0.46225 3420n 0.46225 3421n 1.15 3575n 1.15 3576n 0.65 3680n 0.65
+ 3681n 0.9)
vsinp sinp 0 sin(0 0.45 {fsine} {tsine})
vsinn sinn 0 sin(0 -0.45 {fsine} {tsine})
rinp stepp vinp 1k
rinn stepn vinn 1k

* sample: 120 ns of tracking and 30 ns of hold per frame, then high for the sine
* The run starts tracking, which gives the top plates an operating point.
* The feedthrough step comes 30 ns into the last hold. 120 ns is over ten tracking time
* constants at every corner for the 62.5 mV steps between frames.
vsample sample_src 0 pwl(0 {vdd} 135n {vdd} 135.2n 0 170n 0 170.2n {vdd} 290n {vdd} 290.2n 0 325n 0
+ 325.2n {vdd} 445n {vdd} 445.2n 0 480n 0 480.2n {vdd} 600n {vdd} 600.2n 0 635n 0
+ 635.2n {vdd} 755n {vdd} 755.2n 0 790n 0 790.2n {vdd} 910n {vdd} 910.2n 0 945n 0
+ 945.2n {vdd} 1065n {vdd} 1065.2n 0 1100n 0 1100.2n {vdd} 1220n {vdd} 1220.2n 0 1255n 0
+ 1255.2n {vdd} 1375n {vdd} 1375.2n 0 1410n 0 1410.2n {vdd} 1530n {vdd} 1530.2n 0 1565n 0
+ 1565.2n {vdd} 1685n {vdd} 1685.2n 0 1720n 0 1720.2n {vdd} 1840n {vdd} 1840.2n 0 1875n 0
+ 1875.2n {vdd} 1995n {vdd} 1995.2n 0 2030n 0 2030.2n {vdd} 2150n {vdd} 2150.2n 0 2185n 0
+ 2185.2n {vdd} 2305n {vdd} 2305.2n 0 2340n 0 2340.2n {vdd} 2460n {vdd} 2460.2n 0 2495n 0
+ 2495.2n {vdd} 2615n {vdd} 2615.2n 0 2650n 0 2650.2n {vdd} 2770n {vdd} 2770.2n 0 2805n 0
+ 2805.2n {vdd} 2925n {vdd} 2925.2n 0 2960n 0 2960.2n {vdd} 3080n {vdd} 3080.2n 0 3115n 0
+ 3115.2n {vdd} 3235n {vdd} 3235.2n 0 3270n 0 3270.2n {vdd} 3390n {vdd} 3390.2n 0 3425n 0
+ 3425.2n {vdd} 3545n {vdd} 3545.2n 0 3685n 0 3685.2n {vdd})
rsample sample_src sample 1k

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

* sampler into both arrays at the start code and the comparator held in reset
* The preamp's sample pin is held high, so its tail stays off and its pair's gate charge stays
* linear through the holds. The charge the pair takes once it conducts belongs to front_end.
xsampler vinp vinn topp topn sample vdd 0 sar_sampler
xdacp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 sar_cdac
xdacn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 sar_cdac
xdrvp vdd 0 0 0 0 0 0 0 0 0 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd 0 sar_dac_driver
xdrvn vdd 0 0 0 0 0 0 0 0 0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 sar_dac_driver
.include $ROOT/cells/sar_comparator.sp
xcomp topp topn vdd vdd 0 ibias tail trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ q qn vdd 0 sar_comparator


* on-resistance: 10 uA into each top plate while tracking, switched off before the transient
ironp 0 topp dc 10u
ironn 0 topn dc 10u

.option reltol=1e-4

.control
* on-resistance over 0.4 to 1.4 V, worst side, with the wells following the input
save v(topp) v(vinp) v(topn) v(vinn)
dc vstepp 0.4 1.4 0.01
let ronp = (v(topp) - v(vinp))/10u
let spreadp = maximum(ronp) - minimum(ronp)
dc vstepn 0.4 1.4 0.01
let ronn = (v(topn) - v(vinn))/10u
let spreadn = maximum(ronn) - minimum(ronn)
let ron_spread_ohm = dc1.spreadp
if spreadn gt dc1.spreadp
  let ron_spread_ohm = spreadn
end
echo "ron_spread_ohm = $&ron_spread_ohm"
alter ironp dc=0
alter ironn dc=0

* holds, feedthrough step and sine in one run
* Tolerance and step are tightened for the FFT, because the defaults moved HD3 by 0.6 dB at tt.
save v(topp) v(topn) v(sample)
tran 0.1n 6.07u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sampler.txt v(topp) v(topn) v(sample)
.endc
.end
