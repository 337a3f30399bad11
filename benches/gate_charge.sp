* preamp input charge against the held difference, quasi-static ramp

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* input ramp
* Vid goes from -0.9 V to +0.9 V in 2 us around 0.9 V common mode, slow
* against the preamp's 1 ns, so the gate current is the charge slope alone.
vinp srcp 0 pwl(0 0.45 0.2u 0.45 2.2u 1.35 2.4u 1.35)
vinn srcn 0 pwl(0 1.35 0.2u 1.35 2.2u 0.45 2.4u 0.45)
rsrcp srcp topp 1k
rsrcn srcn topn 1k

* zero-volt probes for the gate currents
vgatep topp gatep 0
vgaten topn gaten 0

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

* preamp as it is at the hold, tail pulled up
* The charge that counts is the one frozen when the switches open. At balance the pair's
* charge is the same for every code, so only the nonlinear part of this one is an error.
xbias ibias tail vdd 0 sar_bias
xpreamp gatep gaten outp outn tail vdd ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_half vdd 0 sar_preamp

* latch held in reset
xlatch outp outn vdd setn resetn vdd 0 sar_strongarm

* one array on the same ramp, for its capacitance at this corner
vplate plate 0 pwl(0 0.45 0.2u 0.45 2.2u 1.35 2.4u 1.35)
xarray plate 0 0 0 0 0 0 0 0 0 0 0 sar_cdac

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save topp topn vgatep#branch vgaten#branch vplate#branch v(plate)
tran 1n 2.4u 0 2n
wrdata gate_charge.txt v(topp) v(topn) i(vgatep) i(vgaten) v(plate) i(vplate)
.endc
.end
