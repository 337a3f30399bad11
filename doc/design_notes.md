# Design notes

Failures met while building the first cut, each with its cause and fix, the attempts recorded against limits that are still missed, and the CPU time of every bench. All figures are from the schematic, run with `signoff sim signoff/urbolt.toml BENCH --corner CORNER` unless a line says otherwise.

## Failures and fixes

### Preamp output common mode too low with pfet_01v8 loads
The first cut had pfet_01v8 diode loads (5/1). Their |Vt| of about 0.95 V put the output common mode at 0.40 V at tt, and the sizing table gave 0.22 V at slow_cold, which leaves the pair almost no drain voltage. The loads are now pfet_01v8_lvt 10.5/1, giving 0.69 V at slow_cold and 1.40 V at fast_hot (`preamp` bench).

### Preamp thermal noise read 1.5 times low from the tables
The long-channel noise factor of 2/3 gave 9.0 nV/rtHz where the bench read 13.5. The kit's nfet_01v8 has a factor of 1.5 to 1.7 at this bias. `urbolt/gmid.py` now measures the factor with `.noise` for each sized device, and its fast_hot figure matches the bench.

### StrongARM starved by the preamp common mode
A regular-threshold PMOS pair saw only 0.58 to 0.77 V of Vsg from the low-threshold preamp loads, and a 1 mV decision took about 30 ns or failed. The latch tail and pair are now pfet_01v8_lvt like the loads.

### Wrong decisions from integration error
At the default reltol, the delay and offset transients resolved 2 to 4 mV at the latch the wrong way, the offset search was not monotonic and the 3 mV insert read 2.7 mV. The comparator decks set `reltol=1e-4`. The insert now reads within 0.031 mV on every sample run so far.

### Search state lost between transients
A vector made with `let` after a `tran` belongs to that plot and was dropped with it. The offset search keeps its state in ngspice variables.

### Offset search and the mismatch draw
The offset search steps the input with `alter` on the source, so every step of a sample sees the same devices, and each sample repeats the search with 3 mV inserted in series (row offset_search, at most 0.027 mV off over the 30 samples at tt). A probe deck outside the tree (one nfet_01v8 and a resistor, four samples) also read the drain voltage before and after `alterparam` with `reset` inside one sample run of `signoff sim`. It moved by under 0.001 mV, while the samples differed by 1.6 mV sigma, so that route keeps the draw as well in our runs.

### Measures printed as figures
ngspice's `meas` prints `name = value`, which sign-off reads as a figure. Every deck sends its measure output to a log file in the run folder and prints only its own figures.

### Sampler injection gain over 1.5 %
Without dummies the held difference was 2.50 % above the input at tt and 3.72 % at fast_hot. Half-width dummies, on during the hold, bring it to 0.92 % and 1.44 %, at the cost of about 0.2 pF of channel on each top plate.

### Kickback hidden by a shared driver
A first kickback bench drove both arrays from one driver set, which joined their bottom plates and read 8 uV instead of 75 uV. Each array has its own drivers, as in `sar_analog`.

### Co-simulation stalled on a 33-bit output vector
With the register's 33 outputs in one vector, ngspice 45's Icarus bridge stalled at the first time point whenever one of bits 1 to 31 was high (a probe with one constant high bit stalled for each of the bits tried in that range, and never with 32 bits or fewer). The wrapper's output vector is 32 bits and leaves out DVALID. The converter bench reads DOUT where the next frame starts sampling, because DOUT has then been stable since cycle 14.

### Converter transient stopped with a step too small
At the cycle-15 edge of the second frame the transient stopped with "timestep too small" on the input source. A maximum step of 0.5 ns in the converter and power decks removed it, and also made the converter run faster.

### Corner parameters in the control block
`{vdd}` is not expanded inside `.control`, so the power figure came out empty. The power bench multiplies the supply currents by the node voltages instead.

### Codes bent by the preamp's gate charge
A 128-frame sine through the whole converter read 54.4 dB at tt and 52.5 dB at slow_cold and fast_hot, against 61 to 62 dB for an ideal quantiser, with an S-shaped code error of about +-0.9 LSB. The pair's gate charge is frozen on the plates at the hold, when a full-scale input leaves one device with the whole tail and the other off, and the last decisions see a balanced pair, so the charge that moves between the two is nonlinear in the input (5.3 fC after a line fit at tt on the `gate_charge` bench, 0.66 LSB, and 0.78 LSB at fast_hot). We now pull the tail to VDD with a small pfet while `sample` is high and let it go 2.6 to 3.3 ns after `sample` falls, through a three-inverter delay in the preamp, so the switches are open before the tail current returns. With both pair devices off, the frozen gate charge is linear in the input to 0.05 fC (0.006 to 0.008 LSB on `gate_charge` at the three corners). The tail node needs about 2 ns to come down, which leaves more than 25 ns before the first decision. The pull-up carries the tail current while tracking, so the power does not change.

We kept the pair at 20 um^2 rather than cutting its area, which the sine had shown to help (58.6 dB at tt with one finger a side), because the flicker and offset budgets need the area.

### Front end left with the hold step
With the preamp off at the hold, the `front_end` bench still reads 0.40 LSB at tt, 0.47 LSB at fast_hot and 0.28 LSB at slow_cold (first sampler), against the 0.25 LSB target. Two probes on copies of the run at tt separate the rest. Without the sampler's dummies it reads 0.32 LSB, and with the junction areas of the switches and dummies set to zero it reads 0.44 LSB, so the main switches' channel charge at the hold is most of what is left, with the dummies adding the remainder. The junctions are not the cause.

### Noise stretch row met by the band limit
The preamp's thermal noise is integrated up to its output pole, so the 150 MHz pole of the first cut left 204 uV of the 216 uV at fast_hot. Raising the band-limiting MIMs from 7.4 to 9.9 um a side moves the pole to 107 MHz at tt and 98 MHz at fast_hot, and the estimate falls to 188 uV at fast_hot (149 uV at tt, 124 uV at slow_cold), inside the 200 uV stretch row with no added current. The 1 mV decision delay does not move (0.70, 1.16 and 0.54 ns), because the preamp settles within the high half long before the latch fires. The sizing script now aims at 105 MHz, and the tail stays at 60 uA, which the tail-current row holds.

## Missed limits and recorded attempts

### Sampler Ron spread and tracking distortion
The plan asks for a Ron spread of at most 30 ohm over 0.4 to 1.4 V at slow_cold (DR4), which keeps HD3 near -74 dBc. The transmission gate (nfet_01v8_lvt 40 um and pfet_01v8_lvt 80 um at L = 0.35 um) gives 212.5 ohm and -55.0 dBc there, because at 1.62 V and -40 C both devices are weak near mid-range. The `sampler` bench has no row yet, but this figure alone would keep the model's `sndr` below 56 dB.

| attempt | change | slow_cold Ron spread | slow_cold HD3 |
|---|---|---|---|
| 1 | switches doubled to 80 and 160 um | 106 ohm | -60 dBc |
| 2 | other n to p width ratios at the same total width | 175 to 262 ohm | not run |
| 3 | switch bodies tied to the input | 76 ohm | -64.6 dBc |

Attempt 1 doubles the switch load on the top plates, which are already at about 0.395 pF of the 0.4 pF budget. Attempt 3 was rejected because the held plate then follows 0.6 % of the input through the body while converting, up to about 3 LSB on the sine. A 30 ohm spread needs a different switch, such as a bootstrapped one, which changes the architecture and needs its own review.

### Comparator noise stretch row
`noise_uv` is 216.0 uV at fast_hot against the 200 uV stretch row (the binding 300 uV row is met). The preamp alone gives 204 uV there because its thermal noise is 13.9 nV/rtHz, not the 9 nV/rtHz of the budget. About 134 uA of tail, with every width scaled, would reach 9 nV/rtHz, but more than doubles the pair's gate load on the top plates. No attempt has been made yet.

## Preamp gate charge at the balanced decision
The `gate_charge` bench ramps the held difference slowly from -0.9 to +0.9 V on the biased preamp (with the latch load) and integrates both gate currents. After a straight-line fit, which only scales the held difference, the differential charge left over peaks at 5.3 fC at tt, 5.2 fC at slow_cold and 5.0 fC at fast_hot (schematic). At fast_hot it is odd in the input, reaches about 4 fC at 0.2 V as one device of the pair cuts off, and turns back to -4.9 fC at full scale. The bench also measures one array on the same ramp (8.19, 10.02 and 6.61 pF), and on the array alone, without the top-plate parasitics so as not to understate it, the charge is a differential error between the hold and a balanced decision of 1.29 mV (0.66 LSB) at tt, 1.05 mV (0.54 LSB) at slow_cold and 1.52 mV (0.78 LSB) at fast_hot. A first version divided by a fixed 8.4 pF at every corner and read 0.61 LSB at fast_hot, so the array is now measured at the corner. The eight DC codes cannot show it, so it is left for the model, whose input transfer must be fitted at balance with the preamp connected.

## CPU time per bench

User plus system seconds of one `signoff sim` at tt on this machine, with other runs sharing it.

| bench | CPU at tt |
|---|---|
| converter | 45 s |
| power | 385 s |
| comparator_delay | 6 to 10 s |
| comparator_offset | about 12 s a sample, 30 samples |
| comparator_noise | 3 s |
| kickback | 9 to 12 s |
| sampler | 24 to 38 s |
| dac_driver | 14 to 18 s |
| preamp | 1.4 s |
| gate_charge | 2 s |
| `make gmid` | 42 s |
