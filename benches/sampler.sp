sampler on-resistance, track-and-hold transfer and tracking distortion

* supplies, reference and bias
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10
ibias vdd ibias 20u
xbias ibias tail vdd 0 sar_bias

* sine, 1.8 V pp differential at 503/1024 MHz, starts once the eight holds are done
.param fsine={503e6/1024}
.param tsine=4u

* inputs: the eight holds Vid = (k - 3.5) x 0.25 V + 0.5 mV, 500 ns each, then the sine
vstepp stepp sinp pwl(0 0.9 1n 0.46275 500n 0.46275 501n 0.58775 1000n 0.58775 1001n 0.71275
+ 1500n 0.71275 1501n 0.83775 2000n 0.83775 2001n 0.96275 2500n 0.96275 2501n 1.08775
+ 3000n 1.08775 3001n 1.21275 3500n 1.21275 3501n 1.33775 4000n 1.33775 4001n 0.9)
vstepn stepn sinn pwl(0 0.9 1n 1.33725 500n 1.33725 501n 1.21225 1000n 1.21225 1001n 1.08725
+ 1500n 1.08725 1501n 0.96225 2000n 0.96225 2001n 0.83725 2500n 0.83725 2501n 0.71225
+ 3000n 0.71225 3001n 0.58725 3500n 0.58725 3501n 0.46225 4000n 0.46225 4001n 0.9)
vsinp sinp 0 sin(0 0.45 {fsine} {tsine})
vsinn sinn 0 sin(0 -0.45 {fsine} {tsine})
rinp stepp vinp 1k
rinn stepn vinn 1k

* sample: 250 ns of tracking per hold, then high for the sine
vsample sample_src 0 pwl(0 0 5n 0 5.2n {vdd} 255n {vdd} 255.2n 0 505n 0 505.2n {vdd}
+ 755n {vdd} 755.2n 0 1005n 0 1005.2n {vdd} 1255n {vdd} 1255.2n 0 1505n 0 1505.2n {vdd}
+ 1755n {vdd} 1755.2n 0 2005n 0 2005.2n {vdd} 2255n {vdd} 2255.2n 0 2505n 0 2505.2n {vdd}
+ 2755n {vdd} 2755.2n 0 3005n 0 3005.2n {vdd} 3255n {vdd} 3255.2n 0 3505n 0 3505.2n {vdd}
+ 3755n {vdd} 3755.2n 0 4005n 0 4005.2n {vdd})
rsample sample_src sample 1k

* sampler into both arrays at the start code and the comparator held in reset
xsampler vinp vinn topp topn sample vdd 0 sar_sampler
xdacp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 sar_cdac
xdacn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 sar_cdac
xdrvp vdd 0 0 0 0 0 0 0 0 0 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd 0 sar_dac_driver
xdrvn vdd 0 0 0 0 0 0 0 0 0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 sar_dac_driver
.include $ROOT/cells/sar_comparator.sp
xcomp topp topn vdd tail q qn vdd 0 sar_comparator

* estimated wire loads of the analog core
.include $ROOT/cells/sar_analog.sp
xwires topp topn bp9 bp8 bn9 bn8 sample vdd 0 sar_analog_wires

* on-resistance: a second sampler, switched on, with 1 mV across each side
vron ron_in 0 0.9
vronp ron_in ron_topp 1m
vronn ron_in ron_topn 1m
xron ron_in ron_in ron_topp ron_topn vdd vdd 0 sar_sampler

.option reltol=1e-4

.control
* on-resistance over 0.4 to 1.4 V, worst side
save i(vronp) i(vronn)
dc vron 0.4 1.4 0.01
let ronp = 1m/abs(i(vronp))
let ronn = 1m/abs(i(vronn))
let spreadp = maximum(ronp) - minimum(ronp)
let spreadn = maximum(ronn) - minimum(ronn)
let ron_spread_ohm = spreadp
if spreadn gt spreadp
  let ron_spread_ohm = spreadn
end
echo "ron_spread_ohm = $&ron_spread_ohm"

* holds and sine in one run
* Tolerance and step are tightened for the FFT, because the defaults moved HD3 by 0.6 dB at tt.
save v(topp) v(topn) v(sample)
tran 0.1n 10.11u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sampler.txt v(topp) v(topn) v(sample)
.endc
.end
