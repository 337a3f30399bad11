# Design notes

Failures met while building the converter, each with its cause and fix, the attempts recorded against limits that are still missed, the transistor sine, the crossings and the CPU time of every bench. Figures come from `signoff sim signoff/urbolt.toml BENCH --corner CORNER` unless a line says otherwise. Until the comparator was drawn they are all from the schematic. Since then every bench that holds `sar_comparator` simulates its extraction, since the arrays and drivers were drawn it simulates theirs too, and since the whole core was drawn every bench simulates the extraction of whatever it holds, the converter benches that of the whole core. Each section says which it used.

## Failures and fixes

### Preamp output common mode too low with pfet_01v8 loads
The first cut had pfet_01v8 diode loads (5/1). Their |Vt| of about 0.95 V put the output common mode at 0.40 V at tt, and the sizing table gave 0.22 V at slow_cold, which leaves the pair almost no drain voltage. The loads are now pfet_01v8_lvt 10.5/1, giving 0.69 V at slow_cold and 1.40 V at fast_hot (`preamp` bench).

### Preamp thermal noise read 1.5 times low from the tables
The long-channel noise factor of 2/3 gave 9.0 nV/rtHz where the bench read 13.5. The kit's nfet_01v8 has a factor of 1.5 to 1.7 at this bias. `urbolt/gmid.py` now measures the factor with `.noise` for each sized device, and its fast_hot figure matches the bench.

### StrongARM starved by the preamp common mode
A regular-threshold PMOS pair saw only 0.58 to 0.77 V of Vsg from the low-threshold preamp loads, and a 1 mV decision took about 30 ns or failed. The latch tail and pair are now pfet_01v8_lvt like the loads.

### Wrong decisions from integration error
At the default reltol, the delay and offset transients resolved 2 to 4 mV at the latch the wrong way, the offset search was not monotonic and the 3 mV insert read 2.7 mV. The comparator decks set `reltol=1e-4`, and the offset and trim searches `reltol=1e-5` (see the offset search check below).

### Search state lost between transients
A vector made with `let` after a `tran` belongs to that plot and was dropped with it. The offset search keeps its state in ngspice variables.

### Offset search and the mismatch draw
The offset search steps the input with `alter` on the source, so every step of a sample sees the same devices, and each sample repeats the search with 3 mV inserted in series, half on each input (row offset_search). A probe deck outside the tree (one nfet_01v8 and a resistor, four samples) also read the drain voltage before and after `alterparam` with `reset` inside one sample run of `signoff sim`. It moved by under 0.001 mV, while the samples differed by 1.6 mV sigma, so that route keeps the draw as well in our runs.

### Measures printed as figures
ngspice's `meas` prints `name = value`, which sign-off reads as a figure. Every deck sends its measure output to a log file in the run folder and prints only its own figures.

### Sampler injection gain over 1.5 %
Without dummies the held difference was 2.50 % above the input at tt and 3.72 % at fast_hot. Half-width dummies, on during the hold, bring it to 0.92 % and 1.44 %, at the cost of about 0.2 pF of channel on each top plate.

### Kickback hidden by a shared driver
A first kickback bench drove both arrays from one driver set, which joined their bottom plates and read 8 uV instead of 75 uV. Each array has its own drivers, as in `sar_analog`.

### Co-simulation stalled on a 33-bit output vector
With the register's 33 outputs in one vector, ngspice 45's Icarus bridge stalled at the first time point whenever one of bits 1 to 31 was high (a probe with one constant high bit stalled for each of the bits tried in that range, and never with 32 bits or fewer). The wrapper's output vector is kept at 32 bits or fewer, and `tests/test_cosim.py` fails on a wider one. With the offset trim it holds 31 bits and leaves DOUT out (see below).

### Two register instances in one ngspice process
The trim adds eight outputs, so the first plan was a second `d_cosim` instance of the same register for them. Icarus runs one simulation a process: the second instance printed "This VVP simulation has already run and can not be reused" and stayed silent, and a copy of the vvp library under another name failed an assertion, because `d_cosim` loads it with global symbols. The one wrapper now carries `sample`, `comp_clk`, `cal_short`, `trim_half`, `DVALID`, TRIM and the two arrays' controls (31 bits), and leaves DOUT out. The converter decks read each code just before DVALID rises, at the end of cycle 13, from the N array's controls (bits 9 to 1) and `q` (bit 0). The register bench compares DOUT with the model in Icarus, and the power bench's gate netlist drives DOUT.

### Converter transient stopped with a step too small
At the cycle-15 edge of the second frame the transient stopped with "timestep too small" on the input source. A maximum step of 0.5 ns in the converter and power decks removed it, and also made the converter run faster.

### Corner parameters in the control block
`{vdd}` is not expanded inside `.control`, so the power figure came out empty. The power bench multiplies the supply currents by the node voltages instead.

### Codes bent by the preamp's gate charge
A 128-frame sine through the whole converter read 54.4 dB at tt and 52.5 dB at slow_cold and fast_hot, against 61 to 62 dB for an ideal quantiser, with an S-shaped code error of about +-0.9 LSB. The pair's gate charge is frozen on the plates at the hold, when a full-scale input leaves one device with the whole tail and the other off, and the last decisions see a balanced pair, so the charge that moves between the two is nonlinear in the input (5.3 fC after a line fit at tt on the `gate_charge` bench, 0.66 LSB, and 0.78 LSB at fast_hot). We now pull the tail to VDD with a small pfet while `sample` is high and let it go after `sample` falls, through a three-inverter delay in the preamp, so the switches are open before the tail current returns. With both pair devices off, the frozen gate charge is linear in the input to 0.05 fC (0.006 to 0.008 LSB on `gate_charge` at the three corners). The tail node needs about 2 ns to come down after the release. The pull-up carries the tail current while tracking, so the power does not change.

The pair stays at 20 um^2 rather than losing area, which the sine had shown to help (58.6 dB at tt with one finger a side), because the flicker and offset budgets need the area.

### Preamp released before the new sampler opened
The first release delay let the tail go 2.6 to 3.3 ns after `sample` fell. The sampler with switched wells opens its gates 1.3 to 2.2 ns after `sample`, because its wells go back to their rails first, so at slow_cold only 0.45 ns was left. The middle stage of the delay is now 8 um long instead of 4 um, which moves the release to 5.4 to 6.7 ns (tail down by 8 ns, first decision at 31 ns). A probe at tt with a 12 um stage read the same front-end figure as the 4 um one (0.352 against 0.356 LSB), so the timing was not costing linearity there, but it would have at slow_cold with any more sampler delay.

### Well diodes of the sampler
With their area term set, ngspice 45 draws a current out of the anode of a kit level-3 diode that never reaches the cathode when the anode is not on ground (6.3 uA for the p-well to deep n-well diode at 112 um^2 and 0.9 V, at any temperature). Even a token area needed gmin stepping at every point, and sampled-sine transients stopped with "timestep too small". With zero area the diode has no capacitance. The p-well to deep n-well junction (about 41 fF, to VDD and not on the top plates) is therefore left out of `sar_sampler` and listed. The deep n-well to substrate and n-well to substrate diodes, whose anodes are on ground, are in the netlist. Two more tries were made later on the sampler bench at tt, with the p-well junction drawn as 12 by 6 um (72 um^2, 36 um of perimeter) and with its area alone. Both stopped with a time step too small (at 172 ns and 135 ns, at the supply's branch). On a two-terminal deck with a 1.4 V/ns ramp on the anode, the current into the cathode differs from the current out of the anode by 1 to 10 %, so the junction still does not conserve charge in ngspice 45.

### Held figures of the sampler bench
With the preamp's `sample` pin on the bench's `sample`, the held transfer in the `sampler` bench also carried the pair's gate charge once its tail came back (held HD3 -55 dBc at tt). The sampler bench holds the preamp off with that pin at VDD so that it reads the sampler alone. The pair's share is in `front_end`, which runs the real sequence.

### ngspice substitutes an indexed variable in alter
In the `front_end` control loop, `alter @vdp$bit[pulse] = [...]` changed nothing, without an error, because ngspice reads `$bit[pulse]` as an element of the variable `bit`. The deck uses the form `alter vdp$bit pulse = [...]`.

### Comparator layout
The first drawn comparator made the -1 mV decision wrong at tt, a systematic offset of 1 to 3 mV from unequal wiring on the latch's internal nodes. Removing the latch's wiring capacitors from the extracted netlist cleared it, and removing those on the preamp outputs did not. The latch core is now a mirror image about its centre, with the levels of its differential nets shielded and their neighbours the same on both sides, which leaves 0.01 fF between dinp and dinn and 0.11 fF between the latch outputs. About 15 fF of wiring remains on each latch node, so the extracted latch is two to three times slower than its schematic: 1.55 ns at tt, 3.55 ns at slow_cold and 1.18 ns at fast_hot at 1 mV, against 0.70, 1.16 and 0.54 ns. The slow and hot crossing at 1.62 V gives 2.23 ns. The row holds with 0.45 ns to spare at slow_cold, and shorter latch wiring is the next gain there. The latch's real load on the preamp outputs, which the first cut had only estimated against the pole, is now in the extracted netlist that the delay, kickback and converter benches simulate.

### Noise stretch row met by the band limit
The preamp's thermal noise is integrated up to its output pole, so the 150 MHz pole of the first cut left 204 uV of the 216 uV at fast_hot. Raising the band-limiting MIMs from 7.4 to 9.9 um a side moves the pole to 107 MHz at tt and 98 MHz at fast_hot, and the estimate falls to 188 uV at fast_hot (149 uV at tt, 124 uV at slow_cold), inside the 200 uV stretch row with no added current. The 1 mV decision delay does not move (0.70, 1.16 and 0.54 ns), because the preamp settles within the high half long before the latch fires. The sizing script now aims at 105 MHz, and the tail stays at 60 uA, which the tail-current row holds.

### Shorting switch across the comparator's own inputs
The shorting switch sits at the comparator's pins, so a source in series between a plate and the comparator (the `trim` bench's noise and inserted offset) was stored on the plates while the switch was closed and cancelled itself. Those sources are gated off from the rise of `cal_short` until 10 ns after its fall. A gated source that comes back on shares its step with the preamp's input capacitance and reaches the comparator at 98.1 to 98.3 %, so the bench's offset search inserts the share it measured.

### Mismatch draw order in the trim bench
The calibration and the offset search at the code found are two ngspice runs, and the search must see the sample that was calibrated. A kit device placed ahead of the rest moved one sample's offset from 0.459 to 5.088 mV, while a search deck that also carried the register, its bridges, the `trrandom` source and a B-source read 0.459 mV again. Both decks therefore instantiate one shared subcircuit that holds every kit device (`benches/trim_analog.sp`).

### Calibration deck stops
A `trrandom` source whose delay ran past the first clock edge stopped the transient at the fourth falling edge with "timestep too small". Its delay is 18 ns, so each value changes 2 ns before a rising edge. A register image that fails to load leaves every output low, which reads as code 0, so the bench requires the third short to start in frame 2. Decisions on fractions of a millivolt need `reltol=1e-4`, as the offset search already had.

### Trim range at slow_cold
Units of 0.24 uA, 0.4 mV a step at tt as planned, gave 8.7 and 9.0 mV of range at slow_cold, because gm1 is highest there. Larger units (0.52 mV a step at tt) met 11.2 and 11.4 mV, but the step was then 0.36 mV at slow_cold and 0.75 mV at fast_hot. Besides the temperature, whose share we expected, the narrow long units (0.42 um wide) did not follow the 22 um wide bias diode across process, about 0.79 times at ss and 1.20 times at ff. The coarse step then left the residual offset at tt out of its row (below).

The units now mirror a local diode of eight units of their own geometry, fed by a reference from `nbias`. An nfet off `nbias` sinks current, so a 1:1 pfet_01v8_lvt turnaround feeds the diode. A 2.2/2 reference device falls in another model bin of the kit than the 22/2 diode and moved 5 % against it across corners and 10 % over temperature, so the reference is three 7/2 devices in series (7 um is the narrowest width in the diode's bin). With the turnaround at L = 2 its drain voltage added 3 % of current at tt, and L = 4 brings that to 1 %. The process factor on the step is now 0.96 at ss and 1.04 at ff, and the step is 0.411 mV at tt, 0.347 mV at slow_cold and 0.518 mV at fast_hot (`comparator_offset` at codes 0, 32 and 63, extracted). What is left comes mostly from the steered units' drains, which sit 0.2 V below the local diode's at slow_cold.

### Residual offset with a coarse step
With 0.52 mV a step at tt and a half-step test of three decisions, the residual over 30 mismatch samples was -0.548 / +0.524 mV at 3 sigma about the mean, against plus and minus 0.5 mV (`trim`, extracted). Six samples that landed beyond half a step were run again without noise, and all six landed on the nearest code, so the search was right and the spread is the step's quantisation (step / sqrt(12)) plus the comparator's noise at the half-step test. Besides the finer step above, the half-step test now takes nine decisions and a majority of five, because the comparator's noise (125 to 188 uV) is close to half a step and the third calibration frame had seven slots spare. The trim bits keep their majority of three.

### Unknown of a concatenation in Icarus
Icarus reports `$isunknown` of a concatenation as unknown even when every bit is known, so the model tests each control line alone.

### Paths in co-simulation decks
ngspice lowers the case of paths in a `.model` string parameter, so a `sim_args` path through a folder with capitals failed to open. The project and its run folders must sit on a path in lower case.

### Planted trim fault on a stale image
The first sign-off run reported `fault-trim-sign` as not caught: every code and residual in the patched copy equalled the clean run's. The patch changed `rtl/sar_logic.sv`, but the `trim` bench co-simulates the compiled image in `build/rtl`, which the copy had taken as it was. The fault now rebuilds the image in the copy with `make rtl` before it runs.

### Offset search check near its limit
With the trim in place, the offset search check read 0.090 mV on sample 23 against its 0.1 mV. More halvings would not have helped, because the error was not the search's resolution. The check inserted its 3 mV on the positive input alone, which lowers the common mode by 1.5 mV, and that alone moved sample 23's offset by -0.059 mV. With the 3 mV split half on each input the sample read 0.008 mV, but sample 8 then read 0.051 mV, because at `reltol=1e-4` the last decisions, a few tens of microvolts from the threshold, moved with any change to the netlist. The offset deck and the trim search now run at `reltol=1e-5`, and the check reads at most 0.012 mV over the 30 samples at tt, at the search's resolution, with the offset sigma unchanged at 2.30 mV (`signoff sim signoff/urbolt.toml comparator_offset --corner tt`, extracted comparator, before the core was drawn). The tighter tolerance costs about 37 % more CPU in both searches. The trim search keeps its one-sided insertion, because calibration and search see the same common-mode shift there.

### Threshold that follows the last decision
With the trim drawn, the model's delay sweep at slow_cold stopped, because the decision at 0.1 mV past the offset, which follows a 50 mV decision of the other sign, never moved. The offset search starts each trial from reset and decides twice on the same input, so it does not see the last decision. On the extraction at slow_cold a 0.2 mV overdrive after the opposite decision resolves in 3.19 ns and 0.1 mV does not, so the threshold follows the last decision by 0.1 to 0.2 mV. The schematic resolves 0.1 mV (1.69 ns) and not 0.05 mV, and the drawn comparator before the trim resolved 0.1 mV (3.91 ns). The extra is about 0.1 LSB, below what the converter rows resolve, so we did not redraw for it. The model leaves out a decision within 0.25 mV of the offset that does not move at all, and prints which one, rather than stopping.

### Comparator layout with the trim
LVS counted a shorted dummy device in the half unit's column as a device, so the dummy was removed. The `nbias` spine came within 1.34 um of the band-limit plate (capm.2b, capm.11) and was moved 3 um out. The vias of the shorting switch's two devices sat 0.2 um apart on the same input levels (via.2), so the pfet moved left. Local interconnect did not enclose the end contacts of the ground bars and tap row by 0.08 um (li.5). The inverter row needed n-taps at both ends and a p-tap in its middle, and the units a substrate tap row (LU.2, LU.3). The first shift of the unit array for the local diode columns moved it by half the added width, and its poly met the trim4 switch, which the script's own spacing check caught. The reference stack's via to the plate lacked metal 1 enclosure (via.5a), and its `ref_top` via sat 0.2 um from the turnaround's (via.2).

## Missed limits and recorded attempts

### Front-end transfer at balance
The `front_end` bench holds 37 inputs over +-0.9 V, sets the DAC to the last decision of each input's ideal code and adds the DAC's nominal value back to the plate residual. Its departure from a straight line must stay within 0.25 LSB (DR12). All runs are at tt unless the line says otherwise, on the schematic sampler, with the comparator on its schematic (attempt 1 and the probes) or extracted (attempts 2 and 3).

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| first cut | preamp tail on at the hold (from `gate_charge`) | about 0.7 | | |
| 1 | preamp tail pulled to VDD while tracking | 0.40 | 0.28 | 0.47 |
| probe | as 1, without the sampler's dummies | 0.32 | | |
| probe | as 1, switch and dummy junction areas set to zero | 0.44 | | |
| probe | as 1, 1 pF MIM on each sampler input | 0.34 | | |
| probe | as 1, switches and dummies at half width | 0.13 | | |
| 2 | switched wells, nfet 16 um and pfet 100 um, nfet dummy at 0.75 | 0.36 | | |
| 3 | as 2, preamp release after the switches at every corner | 0.33 | 0.34 | 0.43 |

On the drawn arrays and drivers, with the redrawn comparator, the same bench reads 0.37, 0.33 and 0.39 LSB at tt, slow_cold and fast_hot. On the extracted whole core it reads 0.20, 0.25 and 0.33 LSB. The drawn sampler's injection gain is less than half the schematic's (0.21, 0.14 and 0.10 % against 0.47, 0.29 and 0.48 %), and with it the bow of the held transfer, but fast_hot still misses. The row is recorded as out of reach in `signoff/urbolt.toml`, with the three attempts above written out in `signoff/attempts/`, and stays printed as unmet with 0.39 LSB.

The departure is now largest at the ends of the range and opposite in sign to the middle, the shape of a charge that loses slope where each switch device stops conducting at the hold. Most of it is the main switches' channel charge: the dummies and junctions move it only a little, and half-width switches cut it threefold. Those switches, though, would double Ron and miss the tracking row at slow_cold, where the present widths leave -67.8 dBc against -66 dBc. The row stays open with 0.43 LSB at fast_hot.

### Sampler tracking and hold
The revised targets are tracking HD3 at most -66 dBc at every corner, a hold feedthrough of at most 0.05 % and an injection gain of at most 1.5 %, all met with the switched-well sampler (`sampler`, schematic):

| corner | hd3_dbc | feedthrough_pct | injection_gain_pct | cubic_residue_lsb | held_hd3_dbc | ron_spread_ohm |
|---|---|---|---|---|---|---|
| tt | -88.8 | 0.00023 | 0.476 | 0.033 | -68.7 | 47.4 |
| slow_cold | -67.8 | 0.0024 | 0.289 | 0.013 | -69.4 | 88.1 |
| fast_hot | -93.7 | 0.0025 | 0.495 | 0.043 | -70.2 | 37.9 |

The first cut's plain transmission gate gave -55.4 dBc at slow_cold on the same bench. Each well now follows its input through a 1 um transmission gate while tracking and returns to its rail through a 4 um nfet or 8 um pfet as soon as `sample` falls, 0.8 to 1.3 ns before the gates open, so switch and dummy turn off with the same body (DR13). With the bodies at the input the slow_cold mid-range is short of pfet, so the width moved from the nfet (16 um) to the pfet (100 um). The tries on the way were the first-cut sizes with switched wells (-65.6 dBc), a pfet of 100 and 120 um (-66.2 and -66.9 dBc, about +0.7 % gain error for each 20 um), and n16/p120 (-70.2 dBc, but a held HD3 of -63 dBc at slow_cold). A sampled sine on ideal capacitors (64 holds at 1 MS/s, read 20 ns after each hold, outside the project benches) reads -64.2 dBc at slow_cold, which the continuous tracking figure cannot show. Well advances from 0.56 to 2.8 ns and other dummy sizes did not move it.

The 30 ohm Ron spread of the first plan is no longer a target, because with switched wells 88 ohm at slow_cold already gives -67.8 dBc.

The converter's gain error at fast_hot is 5.62 % with this sampler, so the full scale VREF / (1 + k) is 0.947 V, above the 0.92 V that the sine's peak needs (DR14).

## Preamp gate charge at the balanced decision
The `gate_charge` bench ramps the held difference slowly from -0.9 to +0.9 V on the biased preamp (with the latch load) and integrates both gate currents. After a straight-line fit, which only scales the held difference, the differential charge left over peaks at 5.3 fC at tt, 5.2 fC at slow_cold and 5.0 fC at fast_hot (schematic). At fast_hot it is odd in the input, reaches about 4 fC at 0.2 V as one device of the pair cuts off, and turns back to -4.9 fC at full scale. The bench also measures one array on the same ramp (8.19, 10.02 and 6.61 pF), and on the array alone, without the top-plate parasitics so as not to understate it, the charge is a differential error between the hold and a balanced decision of 1.29 mV (0.66 LSB) at tt, 1.05 mV (0.54 LSB) at slow_cold and 1.52 mV (0.78 LSB) at fast_hot. A first version divided by a fixed 8.4 pF at every corner and read 0.61 LSB at fast_hot, so the array is now measured at the corner. The eight DC codes cannot show it. With the tail held off while tracking, the bench now runs the preamp in its tracking state and reads 0.05 fC (0.006 LSB at tt and slow_cold, 0.008 at fast_hot).

## Transistor sine

`make sine CORNER=... FRAMES=128` runs the whole converter on transistors, with the co-simulated register, the schematic sampler, arrays and drivers, and the extracted comparator, on a coherent 1.8 V pp sine of 63 cycles in 128 frames (492 kHz). Devices are silent in transient, so these figures carry no device noise.

| corner | SNDR (dB) | SFDR (dB) | THD (dB) | HD3 (dBc) | ENOB | lowest / highest code |
|---|---|---|---|---|---|---|
| tt | 60.28 | 65.46 | -64.20 | -65.46 | 9.72 | 31 / 992 |
| slow_cold | 59.27 | 63.27 | -62.42 | -63.27 | 9.55 | 37 / 987 |
| fast_hot | 59.33 | 63.19 | -62.53 | -63.19 | 9.56 | 25 / 998 |

The first cut read 54.4, 52.5 and 52.5 dB on the same run. The 60 dB target is met at tt and missed by about 0.7 dB at slow_cold and fast_hot, where the odd harmonics of the front end's remaining hold step set the spurs. No code reaches 0 or 1023. A 128-frame record reads SNDR to about 0.5 dB, so the two outer corners are not told apart by it, and the 1024-frame run below was made at slow_cold, the lower of the two.

The 1024-frame record at slow_cold (503 cycles, 491 kHz) was run as eight segments of 128 frames at once, each starting at its own frame of the same sine, and joined in frame order (`make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, about 50 CPU minutes a segment). It reads SNDR 59.06 dB, SFDR 62.96 dB, THD -62.83 dB, HD3 -62.96 dBc and ENOB 9.52, with codes from 37 to 987. The longer record confirms the 128-frame figure within 0.2 dB and the miss of the 60 dB target at this corner. A 32-frame record at tt gave the same codes whole and as two segments of 16, which is the check that the segments join into one run.

## Crossings

Each block's shortest bench was run once at every crossing corner with `make -j2 crossings BENCH=NAME`, on this tree's cells with the comparator extracted (the `dac_driver` figures are from the same cell one change earlier, as the driver has not changed since). The passive crossings keep the supply and temperature of their transistors' corner.

| figure | slow_hot | fast_hot_low_supply | fast_cold | slow_cold_passives_low | fast_hot_passives_high |
|---|---|---|---|---|---|
| process, supply, temperature, R and C | ss, 1.62 V, 125 C, high | ff, 1.62 V, 125 C, low | ff, 1.98 V, -40 C, low | ss, 1.62 V, -40 C, low | ff, 1.98 V, 125 C, high |
| preamp gain (V/V) | 2.83 | 2.99 | 3.08 | 2.85 | 2.99 |
| preamp pole (MHz) | 84.8 | 98.9 | 134.5 | 139.8 | 82.1 |
| preamp output common mode (V) | 0.886 | 1.037 | 1.205 | 0.692 | 1.397 |
| tail current (uA) | 57.6 | 58.1 | 56.4 | 55.7 | 58.1 |
| tail Vds against Vdsat (V) | 0.258 / 0.153 | 0.288 / 0.152 | 0.204 / 0.092 | 0.173 / 0.093 | 0.290 / 0.152 |
| decision delay at 1 mV, extracted (ns) | 2.24 | 1.55 | 1.13 | 3.47 | 1.18 |
| kickback, extracted (uV) | 41.9 | 53.1 | 56.5 | 36.3 | 49.9 |
| DAC driver time constant (ns) | 2.81 | 1.18 | 0.99 | 1.63 | 1.64 |
| sampler tracking HD3 (dBc) | -93.4 | -96.2 | -88.1 | -70.3 | -91.6 |
| sampler feedthrough (%) | 0.0010 | 0.0036 | 0.0027 | 0.0001 | 0.0014 |
| sampler injection gain (%) | 0.32 | 0.70 | 0.69 | 0.44 | 0.29 |
| sampler held HD3 from the cubic fit (dBc) | -80.6 | -70.6 | -60.4 | -68.0 | -74.0 |
| front-end transfer (LSB) | 0.36 | 0.30 | 0.28 | 0.44 | 0.28 |

Every row that is met at the three sign-off corners is met at every crossing: the tail current stays inside 54 to 66 uA (lowest at -40 C), which the `tail_current` row now checks at -40, 27 and 125 C at every corner. The front-end transfer misses 0.25 LSB at every crossing, as it does at the sign-off corners, and is worst at slow_cold_passives_low (0.44 LSB). The sampler's held HD3 from its cubic fit reads -60.4 dBc at fast_cold with a cubic residue of 0.15 LSB, the only crossing where the hold step stands out; it is not a row, and the front-end transfer there (0.28 LSB) is among the better ones. The sampler's off-leakage at fast and hot with 1.62 V was read once by hand from the first sampler's waveforms: the 1.34 V plate droops 131 uV over a 235 ns hold, about 0.17 LSB over a conversion, twice the figure at 1.98 V.

## Drawn arrays and drivers

The capacitor array is drawn by `layout/sar_cdac.py` and the driver row by `layout/sar_dac_driver.py`, both with klayout.db and functions of their own. `signoff/cdac.toml` and `signoff/dac_driver.toml` sign them off, and `signoff/urbolt.toml` gives both cells their layout keys, so every converter bench, the model's block runs and `make sine` simulate their extraction. Only the sampler and the bias are still schematics.

### Array

The array is 115.6 by 123.6 um with its dummy ring and buses. The units sit on a 3.33 um grid in both directions rather than closer within a shared plate, because Magic keeps metal 3 of another plate 1.34 um from capm and the mixed column's bit groups meet at every row, and a uniform grid gives every unit the same neighbours. Bits are interleaved from the centre outward (columns 9, 8, 9, 7, 9, 8, 9, 6, 9, 8, 9, 9, 7, 8, 9 on each side), with bit 5 left of the centre line and the mixed column right of it. The mixed column holds, from the bottom, bit 4 (8 units), bit 3 (4), bit 2 (2), bit 1, bit 0, the dummy, bit 1, bit 2 (2), bit 3 (4) and bit 4 (8). A full column's plate drops through a via in its lowest gap to a metal 2 line that passes under the ring and the higher bits' metal 3 buses to its own bus, with bit 9 nearest the array. The mixed column's groups have no room for a via beside their capm, so each reaches sideways on a metal 3 tab to its line in a wider centre gap (4.5 um).

Figures of the `cdac` bench on the extracted array alone (`signoff run signoff/cdac.toml`):

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| worst bit against the bits below it and the dummy (LSB) | 0.050 | 0.041 | 0.061 | at most 0.25 (project) |
| top plate to fixed nodes (%) | 0.90 | 0.74 | 1.10 | at most 1.5 (project) |
| top plate to fixed nodes (fF) | 78.1 | 78.1 | 78.1 | |
| array (pF) | 8.70 | 10.53 | 7.13 | |
| extra coupling from the top plate to one bus (fF) | 0.21 | 0.21 | 0.21 | budget 0.8 |

The extracted array is about 0.5 pF (6 %) larger than the schematic's 8.2 pF at tt, from 0.50 fF of plate wiring per unit, which scales every weight alike. Magic keeps every unit as its own kit device (1156 of them, with 132 ring units on VSS at both plates), so a seeded sample still draws each unit.

Failures met while drawing it:
- The top plate first extracted as 32 nets, because each column's metal 4 link stopped at its last unit short of the joining bar. The links now run up to the bar.
- With solid bottom plates, bits 8 to 6 read about 0.2 LSB heavy (estimated from the extracted wiring with a 7.9 fF unit), because the top-plate link over each gap inside a plate added about 0.13 fF to that bit while the mixed column's groups meet across open gaps. Every gap under a link is now open, and the worst bit reads 0.05 LSB at tt.
- The top plate's share to fixed nodes read 1.51 % at fast_hot (107.7 fF of 7.13 pF), because the 32 links crossed the ring's VSS plate to a bar beyond it. The bar now lies inside the ring with a single exit, which gives 78 fF and 1.10 %.
- Two mcons of the substrate tie were 0.17 um apart (ct.2, mcon.2) and are now 0.36 um apart.

The planted fault `fault-cdac-layout` moves the bottom unit of the outermost bit 8 column on the left onto the bit 7 column beside it (255 and 129 units). The weight row reads 1.97 to 1.98 LSB on it at every corner. Contrary to the plan, the installed LVS also reports this move (bit 8's merged area 872.74 against 876.16 um^2, 0.39 %, seen with `signoff extract` on a patched copy). The weight row stays the guard, because it bounds the DNL itself, and a move between bits 9 and 8 (0.2 %) was not tried against LVS.

The MIM units' seeded mismatch in sign-off's runs is the combined models' 0.47 % / sqrt(area), about 0.25 % for a unit, rather than the 2.8 % / sqrt(area) of the model card in the kit's reference library. Three samples of the `cdac` bench at tt (`signoff sim` with `--samples 3`, through a configuration that adds the bench to `signoff/urbolt.toml`) give a sigma of 0.015 fF for the kit unit beside the array and 0.03 fF for bit 0, and the schematic array the same. Every mismatch figure of the arrays is therefore for that draw.

### Driver row

The row is 113.2 by 18.0 um. From the bottom it holds the VDD rail with its n-tap and the VDD well with the predriver pfets, the predriver nfets, the VSS rail with the substrate tie, the pull-down nfets, and the pull-ups in their own VREF well with the VREF rail and its n-tap on top. Each output pair shares its poly fingers (bit 9 is 8 fingers of 4 um lvt pull-up over 8 of 0.5 um pull-down). The outputs b9 to b0 leave the top edge on metal 2 at an 11.2 um pitch with bit 9 on the left, and the inputs d9 to d0 enter at the bottom edge.

On the first cut, LVS found bit 8's predriver drawn at 1/2 um against the schematic's 2/4 um, taken from the smaller bits by mistake. The layout's size table now follows the schematic.

With the drawn array as its load, the driver's slowest bits reached 3.29 ns at slow_cold (bit 4 rising) and 3.20 ns at the slow and hot crossing (bit 6 falling), against 3.4 ns, because bit 4's bus now runs the array's width and bit 6 carries its column plate and bus. Bit 4's pull-up went from 1 to 2 um and bit 6's pull-down from 0.42 to 0.84 um, in the schematic and the layout, which gives 2.72 and 2.54 ns on a trial copy. `signoff run signoff/dac_driver.toml` on the drawn driver and array gives 1.79, 2.71 and 1.37 ns at tt, slow_cold and fast_hot, against 1.51, 2.45 and 1.09 ns for the schematic driver into the schematic array, and `make crossing-slow_hot BENCH=dac_driver` gives 2.54 ns at the slow and hot crossing.

### Wires between blocks

`sar_analog_wires` now holds only the runs between blocks, sized from a floor plan in its comments (arrays side by side with the comparator between their top edges, the sampler under it, the drivers under each array and the register below) and from the wire capacitance per length in Magic's sky130A.tech at its typical corner (metal 4 at 1 um about 82 aF/um, metal 3 at 0.3 um about 86 aF/um). Each top plate carries 10.2 fF for its 125 um run on metal 4 (the P run is made as long as the N run, which goes round the comparator's top edge to reach its input). `sample` carries 8.1 fF, `comp_clk` 10.2 fF, and q and qn 8.8 fF each. The bottom-plate estimates went, because the driver outputs climb only 2 to 12 um to their buses (at most about 1 fF on bit 9's 4 pF). With the comparator of the last release, the new wires alone took the converter at tt from 0.43 to 0.41 LSB and from 4.46 to 4.06 % gain error, on the schematic arrays.

## Comparator latch redrawn

The first drawing routed every latch net on long metal 2 tracks through the block's channels, which put about 15 fF on each latch node and took the extracted decision to 3.55 ns at slow_cold against 0.90 ns on the schematic. The latch part of `layout/sar_comparator.py` is now drawn in three rows under the preamp's gate channel, while the preamp's pair, loads, delay devices and band-limit capacitors stay as they were. The latch tail and pair share one lvt diffusion (16 fingers of 4 um: tail, six pair fingers and tail on each side), each p-channel device sits above the n-channel device that shares its drain, one NAND of the SR latch stands at each end, and the clock buffers sit on the centre line below the rows in a well of their own. Apart from the buffers the latch is a mirror image with the two sides exchanged. q and qn cross in a channel of their own below everything else. The block is 48.9 by 49.2 um (was 65.4 by 49.2).

Extracted wiring on the latch nodes is now 7.7 and 7.8 fF on the pair drains, 7.1 and 7.3 fF on the latch outputs and 4.7 fF on each SR input. clkd carries 20.5 fF, which is common mode, because it runs out to the tail gates at both ends.

Figures on the extracted comparator (`signoff sim signoff/urbolt.toml BENCH --corner CORNER`, and `make crossing-slow_hot BENCH=comparator_delay`):

| figure | tt | slow_cold | fast_hot | slow_hot | before |
|---|---|---|---|---|---|
| decision delay at 1 mV (ns) | 1.06 | 2.43 | 0.81 | 1.53 | 1.55 / 3.55 / 1.18, slow_hot 2.24 |
| kickback (uV), drawn arrays | 35.2 | 17.4 | 52.2 | | 44.9 / 30.2 / 55.2 on schematic arrays |
| offset, nominal matching (mV) | -0.17 | -0.34 | -0.07 | | -0.46 at tt |
| offset sigma, 30 samples (mV) | 2.06 | | | | 2.87 |

`signoff/comparator.toml` now also holds the drawn comparator's delay at 3.0 ns at every corner, 25 % under the specification's 4 ns.

Failures met on the way, each on the extracted comparator:
- The first compact version had the SR latch at the left end, the buffers at the right and clkd on the level beside the preamp's outp. Its delay passed (2.33 ns at slow_cold), but its offset at nominal matching was +0.62 mV at tt (+0.40 at slow_cold, +0.73 at fast_hot), from 1.36 fF of clkd on outp against 0.27 fF on outn, and one-sided resetn, setn and clock wiring.
- With clkd moved beside outn, the offset went to -1.32 mV and the drawn comparator's delay bench, whose -1 mV decision then never came, failed with "expected one fall of the decision". Copies of the extracted netlist with each mirrored pair of coupling capacitors averaged brought the offset to 0.01 mV, so all of it was wiring. The offset moves about 1.4 mV per fF of clkd on the preamp or latch outputs, and about 3 mV per fF of resetn, vss or q on the latch outputs.
- With clkd on a far level the row still failed at slow_cold, because the buffers and the SR latch still stood at opposite ends.
- A fully mirrored plan with one clkd spine on the centre line put 1.4 fF of clkd on each latch output and gave 2.94 ns at slow_cold, too close to 3 ns. Taking clkd to both ends fixed it.
- With q and qn crossing in the latch's own channels the offset was -0.65 mV at tt and the delay row failed at slow_cold, because q lay nearer outn_sa than qn lay to outp_sa. Their crossing now has its own channel, which gives -0.17, -0.34 and -0.07 mV.
- That new channel first had no device pins, so no tracks were drawn and both DRC (metal 3 area) and LVS failed. Its tracks are now drawn explicitly.

What remains unbalanced is about 0.11 fF between each pair drain and the opposite latch output, and about 0.12 fF of VDD and of VSS on the latch outputs, in opposite directions.

## Converter on the drawn blocks

The converter benches were run on the same tree twice: with the arrays and drivers extracted (`signoff run signoff/urbolt.toml`), and with both left as schematics through a copy of the configuration without their layout keys (`signoff sim` of `converter`, `front_end` and `model`). The comparator is the redrawn extraction in both, and the wires are the new estimates.

| figure | schematic arrays, tt / slow_cold / fast_hot | drawn arrays, tt / slow_cold / fast_hot |
|---|---|---|
| codes from their best-fit line (LSB) | 0.41 / 0.43 / 0.71 | 0.82 / 0.46 / 0.71 |
| gain error (%) | 4.06 / 2.90 / 5.23 | 4.72 / 3.40 / 6.01 |
| top-plate attenuation of the DAC step | 0.9673 / 0.9777 / 0.9522 | 0.9608 / 0.9717 / 0.9455 |
| front-end transfer at balance (LSB) | 0.31 / 0.35 / 0.43 | 0.37 / 0.33 / 0.39 |
| model SNDR, 1024 frames with noise (dB) | 59.80 / 59.25 / 59.02 | 59.98 / 59.17 / 59.14 |

The drawn array's wiring adds about 78 fF to fixed nodes on each top plate, so the attenuation falls by about 0.7 % and the gain error rises by about the same. At fast_hot the full scale VREF / (1 + k) is 1.0 V / 1.0601 = 0.943 V, above the 0.92 V that the sine's peak needs. The tt codes read 0.82 LSB from their line because the code of the third input (310) lies 0.82 LSB under it, while the other seven sit within 0.25 LSB. That is one input landing next to a transition on the held transfer's bow, well inside the 2 LSB row. With the kit mismatch drawn, four of the five `converter_mismatch` samples give codes exactly on a line and the fifth 0.61 LSB.

Other rows on the drawn arrays in the same sign-off run: kickback 35.2 / 17.4 / 52.2 uV, power 0.186 mW at tt, sampler HD3 -67.4 dBc at slow_cold (worst), agreement 0 LSB at every corner.

### Transistor sine

`make sine CORNER=C FRAMES=128 SEGMENT=64` on the drawn arrays and drivers with the redrawn comparator:

| corner | SNDR (dB) | SFDR (dB) | THD (dB) | HD3 (dBc) | ENOB | codes |
|---|---|---|---|---|---|---|
| tt | 59.97 | 65.37 | -64.40 | -65.37 | 9.67 | 30 to 994 |
| slow_cold | 58.65 | 62.29 | -61.61 | -62.29 | 9.45 | 36 to 988 |
| fast_hot | 59.80 | 63.61 | -63.25 | -63.61 | 9.64 | 24 to 999 |

No code reaches 0 or 1023. The last release, with the schematic arrays, the first comparator drawing and the old wire estimates, gave 60.28, 59.27 and 59.33 dB on the same record, so slow_cold lost 0.6 dB and fast_hot gained 0.5 dB. The 60 dB target stays missed at every corner and is listed.

The 1024-frame record at slow_cold on the drawn blocks (`make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, eight segments at once, about 24 minutes wall) reads SNDR 59.09 dB, SFDR 63.11 dB, THD -62.95 dB, HD3 -63.11 dBc and ENOB 9.52, with codes from 35 to 988, against 59.06 dB on the last release's tree. The 128-frame figure at this corner reads 0.4 dB lower than the long record, within the spread that DR15 expects of a short noise-free record.

## Static linearity

`make linearity` runs the model on a slow ramp with its noise off, with every parameter from block runs at tt on the extracted comparator, arrays and drivers: nominal, and the five seeded samples of the mismatch draw (`make linearity WORKERS=2`, on this tree). Each run converts 20480 frames from -1.0 to +1.0 V, about 19.1 hits a code, so a code's width is resolved to about 0.05 LSB.

| run | DNL min / max (LSB) | worst code | INL endpoint (LSB) | INL best fit (LSB) | missing codes |
|---|---|---|---|---|---|
| nominal | -0.058 / +0.047 | 32 | -0.411 | +0.331 | none |
| sample 1 | -0.058 / +0.047 | 31 | -0.412 | +0.357 | none |
| sample 2 | -0.110 / +0.047 | 511 | -0.453 | +0.354 | none |
| sample 3 | -0.058 / +0.047 | 31 | -0.423 | -0.355 | none |
| sample 4 | -0.058 / +0.047 | 32 | +0.427 | +0.337 | none |
| sample 5 | -0.058 / +0.047 | 31 | +0.401 | -0.321 | none |

Most of the DNL is the histogram's own rounding at 19 hits a code. Only sample 2's -0.11 LSB at code 511, the MSB transition, is a mismatch step. The INL has the S shape of the front end's held transfer (the `front_end` residual that the model takes, about 0.37 LSB at tt), so it is set by the sampler rather than by the arrays. The mismatch samples move the weights little, because the kit's combined models that sign-off simulates give the MIM unit a mismatch of 0.47 % / sqrt(area), about 0.25 % for the 1.85 um unit (a sigma of 0.015 fF in three `cdac` samples), not the 1.5 % of the model card in the kit's reference library. A first set on the schematic arrays, with the first version of the compact latch, gave DNL -0.012 / +0.040 LSB and INL +0.380 (endpoint) and +0.315 (best fit) at nominal, and INL of 0.37 to 0.41 (endpoint) and 0.30 to 0.34 LSB (best fit) over the samples, with no missing code.

On the whole core (`linearity/urbolt.toml` now lists `sar_analog` among its cells, as the `model` bench does, so that the block runs simulate the core's extraction; the nominal run and the five samples were run at once, `signoff sim linearity/urbolt.toml linearity --corner tt` with `--samples 5 -j 5` for the samples, about 12 minutes of wall time, and summed by `python3 -m urbolt.linearity summary` as the target does):

| run | DNL min / max (LSB) | worst code | INL endpoint (LSB) | INL best fit (LSB) | missing codes |
|---|---|---|---|---|---|
| nominal | -0.046 / +0.007 | 10 | +0.301 | +0.249 | none |
| sample 1 | -0.046 / +0.060 | 78 | -0.324 | +0.228 | none |
| sample 2 | -0.046 / +0.060 | 767 | -0.333 | +0.248 | none |
| sample 3 | -0.099 / +0.060 | 255 | -0.303 | -0.230 | none |
| sample 4 | -0.046 / +0.060 | 127 | -0.294 | -0.246 | none |
| sample 5 | -0.099 / +0.007 | 511 | +0.285 | -0.270 | none |

The ramp gives 18.9 hits a code, against 19.1, because the whole core's full scale is smaller. The INL is lower than on the blocks with estimated wires (0.33 against 0.45 LSB from the endpoints), as the drawn sampler's held transfer departs less from its line at tt (0.20 against 0.35 LSB). Two samples have a -0.10 LSB step, at code 511 and at code 255.

A run takes about 250 s wall and 290 CPU s with two block runs at once (the block runs about 115 CPU s and the Icarus ramp about 140 s), and the whole target took 1502 s wall and 1745 CPU s.

## Offset trim and calibration

The comparator's offset is trimmed by a current DAC in `sar_preamp` and found by the register with the top plates shorted (the datasheet's calibration section gives the frames). The figures here are from `signoff run signoff/urbolt.toml` on this tree unless a line names another run, with the comparator, arrays and drivers extracted.

### Trim DAC
Each unit is two nfet_01v8 0.42/5 devices, about 0.24 uA at tt. Bit k has 2^k units and switches them to one of two buses. From code 32 up the upper bus sinks from `outn` and the lower goes to the dump (VDD), and below 32 the lower bus sinks from `outp`, with one more unit, and the upper goes to the dump. The code is offset binary and the trim moves through zero in equal steps, and at code 32 no trim current reaches the loads. A half unit steered by `trim_half` gives the half-step test. The units mirror a local diode of eight units fed through a pfet turnaround from three 7/2 devices on the bias diode's gate, which keeps the step on the tail's mirror across process (see Failures and fixes).

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| step per code (mV) | 0.411 | 0.348 | 0.518 | `trim_range` |
| range, code 32 to 63 (mV) | 12.75 | 10.82 | 16.04 | `trim_range`, row at least 10 |
| range, code 0 to 32 (mV) | 13.13 | 11.11 | 16.60 | `trim_range`, row at least 10 |
| half step, fraction of a step at code 32 | 0.48 | 0.39 | 0.45 | `comparator_offset --at trim_half=1`, the search resolves 0.02 mV |
| untrimmed offset at code 32 (mV) | -0.068 | -0.283 | +0.010 | `trim_range` |

The slow and hot crossing (ss, 1.62 V, 125 C) gives 0.484 mV a step and 15.0 / 15.5 mV of range, and the step at tt is 0.363 mV at -40 C and 0.500 mV at 125 C (`comparator_offset` at codes 0, 32 and 63). The trim devices add 2.6 uA of supply current for the reference and about 8 uA for the units, which run at every code.

The comparator noise at code 32 is 150, 125 and 188 uV at the three corners (`comparator_noise`, schematic). At codes 0 and 63 it is 163, 134 and 204 uV, because the 8 uA of trim current through one load lowers the gain by about 7 %. That is inside the specification's 300 uV, and at fast_hot 4 uV over the 200 uV stretch target, which is read at code 32 and met there. The untrimmed offset over 30 mismatch samples at code 32 is 2.30 mV sigma (`comparator_offset`). The check of its search (row offset_search) read up to 0.090 mV against 0.1 mV on one sample (sample 23) when the trim landed, and reads at most 0.012 mV since the search was mended (see the failures above).

### Shorting switch
`sar_short` is a transmission gate of nfet_01v8_lvt 3/0.15 and pfet_01v8_lvt 6/0.35 with its own inverter, drawn beside the preamp inputs with each device a single finger between `inp` and `inn`. The `short_switch` rows run at -40, 27 and 125 C at every corner.

| figure | worst | where | limit |
|---|---|---|---|
| on-resistance at 0.9 V (kohm) | 4.04 | slow_cold, -40 C | at most 5 |
| leakage with 1.4 and 0.4 V on its sides (nA) | 0.27 | slow_cold, 125 C | at most 0.5 |

At 1.62 V the pfet's gate is only 0.22 V beyond off with 1.4 V on a plate. The leakage row covers that case, and 0.27 nA for 1 us moves the held difference on 8 pF by about 0.03 mV. The switch's capacitance is in the extracted comparator, and the transistor sine at fast_hot spans codes 23 to 1000.

### Residual offset
The `trim` bench calibrates the extracted comparator with the co-simulated register and a seeded `trrandom` source at the comparator input, sized from `comparator_noise` and stepped once a decision, and then searches the offset at the code found on the same mismatch sample.

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| residual with 3 mV inserted (mV) | -0.010 (code 39) | +0.244 (code 39) | +0.381 (code 37) | within 0.5 |
| residual with -3 mV inserted (mV) | +0.283 (code 24) | +0.264 (code 22) | +0.225 (code 26) | within 0.5 |
| residual over 30 mismatch samples, 3 sigma about the mean (mV) | -0.391 / +0.473 | | | within 0.5 |

The 30 samples found codes 18 to 47 and left 0.144 mV sigma. The first cut, with 0.52 mV a step and three decisions in the half-step test, left -0.548 / +0.524 mV on the same samples and missed the row. The planted fault `fault-trim-sign` inverts the decision that sets each trim bit in a copy of the register. It drives the code to an end stop (codes 1 and 63 on the schematic at tt, 19 mV left) and the residual row catches it.

### Calibration record
`make calibration` took 19.9 minutes wall and 37 CPU minutes with `WORKERS=3`, of which the record itself is under 10 s. It ran the model on block runs of the extracted comparator and arrays, over 200 offsets drawn from a Gaussian of 2.87 mV sigma (generator seed 1, 2.66 mV drawn), each with the comparator noise of its corner and its own noise seed.

| corner | step (mV) | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) | worst (mV) | beyond 0.5 mV | at an end code |
|---|---|---|---|---|---|---|---|
| tt | 0.411 | +0.001 | 0.132 | -0.394 / +0.396 | -0.335 | 0 | 0 |
| slow_cold | 0.347 | -0.037 | 0.118 | -0.389 / +0.316 | -0.320 | 0 | 0 |
| fast_hot | 0.518 | -0.019 | 0.160 | -0.498 / +0.461 | +0.392 | 0 | 0 |

With 3 mV inserted each way the residual is within 0.21 mV at every corner, an offset a quarter step inside either end of the range is trimmed to within 0.13 mV, and one a step past an end stops at the end code and keeps that step (0.41, 0.35 and 0.52 mV).

Two records failed before this one. With 0.52 mV a step and a three-decision half-step test, tt read -0.545 / +0.526 mV and fast_hot -0.734 / +0.750 mV at 3 sigma, with 6 draws beyond 0.5 mV (0.75 mV a step there). The schematic record of that circuit read -0.504 / +0.479 mV at tt.

### Temperature drift
The step follows 1 / gm1 (DR24). The unit current stays on the tail's mirror and the drift is recorded, because a unit that follows gm1 needs a replica bias of its own, and the register can calibrate again in 3 us whenever the host asks. Codes found at tt and 27 C read at -40 and 125 C on the same draws, with each draw's mismatch part held:

| temperature | step (mV) | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) | beyond 0.5 mV |
|---|---|---|---|---|---|
| 27 C, calibrated | 0.411 | +0.001 | 0.132 | -0.394 / +0.396 | 0 of 200 |
| -40 C | 0.363 | -0.090 | 0.321 | -1.053 / +0.872 | 27 of 200 |
| 125 C | 0.500 | +0.147 | 0.619 | -1.710 / +2.003 | 81 of 200 |

The drift alone is 1.02 mV at 3 sigma to -40 C (15.3 uV a degree) and 1.91 mV to 125 C (19.5 uV a degree). The residual stays within 0.5 mV at 3 sigma for 22 C of cooling and 12 C of heating, so the datasheet asks for a new calibration after a change of more than 12 C. The drift is taken as straight in temperature between 27 C and each end.

### Converter after calibration
Every deck that co-simulates the register calibrates first and starts its inputs 3 us later. The converter at tt, slow_cold and fast_hot found codes 32, 31 and 32, and its codes lie within 0.464, 0.452 and 0.417 LSB of their line (0.82, 0.46 and 0.71 before the trim), with gain errors of 4.83, 3.59 and 6.12 %. The model gives 59.80, 59.10 and 59.35 dB and agrees with the transistor codes to 0 LSB. The power at tt is 0.216 mW (0.186 mW before), averaged over the first conversion frame after calibration. The power bench clocks the three calibration frames at 64 MHz, which only bring the register to that frame, and this moved the figure by 0.2 uW. About 19 uW of the rise is the trim's reference and units at 1.8 V, and the rest, which we did not split further, comes with the larger register (313 cells, 73 of them flip-flops). The 128-frame transistor sine after calibration gives 60.05, 58.39 and 60.66 dB (`make sine FRAMES=128 SEGMENT=64`), codes 29 to 994, 35 to 988 and 23 to 1000.

## The whole core drawn

The sampler and the bias are drawn by `layout/sar_sampler.py` and `layout/sar_bias.py`, and `layout/sar_analog.py` places the GDS of every drawn block as a cell instance and draws the wires between them. `signoff/sampler.toml`, `signoff/bias.toml` and `signoff/core.toml` sign the three off. In `signoff/urbolt.toml` every block now has its layout key, `sar_analog` among them, and `sar_analog_wires` is gone. sign-off extracts the listed parent whole, flat from its own GDS, while each child keeps its own extraction for the block benches (seen first on a two-driver trial cell, then on the core), so `converter`, `converter_mismatch`, `front_end`, `kickback`, `power`, `model`, `agreement` and `make sine` simulate one extraction of the whole core, and their rows read "met" where they held only drawn blocks.

The trim benches (`trim`, `trim_inserted`, `trim_range`) keep their own assembly of the drawn sampler, comparator and bias with an 8 pF kit MIM on each plate (`benches/trim_analog.sp`). Their seeded noise and inserted offset are sources in series between a plate and the comparator's input, and the extracted core has no such node. These rows read "met" too, because every cell they hold is drawn, but they do not carry the core's plate wiring.

### Sampler

The sampler is 57.3 by 38.9 um. Each side holds its nfet switch in a p-well isolated by deep n-well with its VDD ring, its pfet switch in an n-well of its own, the dummies in wells at the rails and the well-follow and well-return devices beside them. The two sides are mirror images about the block's centre, where the phase drivers sit and feed both sides through gate lines of equal length. The parasitic-diode instances left `sar_sampler` for `sar_sampler_wells` (`cells/sar_sampler_wells.sp`), because Magic makes no device for a well junction and LVS could never match them. With the whole core drawn, no deck places that subcircuit. It stays as the record of the junctions for a schematic run of the sampler, whose parent connects it as `xwells xsampler.nwp xsampler.nwn vdd vss sar_sampler_wells`.

Magic makes no device for a well junction. Its extraction of the drawn sampler (`signoff run signoff/sampler.toml`, netlist read in the run folder) holds each switched n-well as area capacitance to the substrate, 13.9 fF to VSS for 102 um^2 of n-well, and about 12 fF of wiring to the input, the top plate, the p-well and VDD, 25.9 fF in all. The kit diode that `sar_sampler_wells` places for the same well is about 5 to 9 fF over the input range, estimated from its area and perimeter and not simulated alone. The deep n-well and its ring add 58.8 fF between VDD and VSS in the same extraction. Nothing is extracted between the isolated p-well and its deep n-well, about 26 fF estimated from the drawn area, and the schematic leaves that junction out too (sampler-pwell-diode among the open items). In the `sampler_wells` bench the wells come within 5 % of their rail 0.29 to 0.41 ns after the edge for the p-well and 0.52 to 0.92 ns for the n-well on the extraction, against 0.18 to 0.27 and 0.37 to 0.64 ns on the schematic with `sar_sampler_wells` placed (`sampler_wells` run with `--schematic` at the three corners from a configuration kept outside the tree that places `sar_sampler_wells` beside the sampler's schematic, so this comparison cannot be rerun from the tree as it stands). The extracted gate lines slow the gate edges by more than that, so the lead of the wells over the gates grows.

The well-return row (`sampler_wells`, in `signoff/sampler.toml`) reads the shortest time from a well coming within 5 % of its rail to its own switch's gate crossing threshold, over both sides and held inputs of 0.4, 0.9 and 1.4 V. The thresholds come from replica devices in the deck with their bodies at the rails. A first form of the row, the well's distance from its rail at the gate's crossing, failed even on the schematic (5 to 6 % at tt), because the pfet's gate edge kicks its n-well about 0.19 V above VDD for a few hundred picoseconds. The nfet at 1.4 V, and at 0.9 V at slow_cold, is left out, because with its body at VSS it is already off and the well's return itself opens it.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| well lead over the gate (ns), at least 0 | 1.24 | 1.78 | 0.97 | `sampler_wells`, extracted |
| the same, schematic with its diodes | 1.04 | 1.46 | 0.83 | `sampler_wells --schematic` with `sar_sampler_wells` placed |
| tracking HD3 (dBc), at most -66 | -89.05 | -67.30 | -93.37 | `sampler`, extracted sampler and bias |
| the same, schematic | -89.0 | -67.4 | -93.4 | `sampler`, last release |
| hold feedthrough (%), at most 0.05 | 0.0010 | 0.0064 | 0.0029 | `sampler`, extracted |
| injection gain (%), at most 1.5 | 0.21 | 0.14 | 0.10 | `sampler`, extracted |
| the same, schematic | 0.47 | 0.29 | 0.48 | `sampler`, last release |

The first drawing missed the feedthrough row by about three times (0.154 % at tt and 0.129 % at slow_cold), from about 14 fF between each top plate and its own input through the metal that runs side by side over the switch's fingers. The schematic cannot show it, and no rearrangement that was tried cut it far enough. Each side now carries a metal 4 plate on its top plate over a metal 3 plate on the other side's input, sized so that topp couples 14.70 fF to vinn against 14.58 fF to vinp (topn 15.39 against 15.46 fF). It cancels for a differential input step only, because a common-mode step moves both plates alike, which the comparator rejects. It adds about 15 fF to each plate, which the full-scale budget covers, and it made the block 38.9 um high instead of 26.4 um. The held HD3 at tt, which is printed and not a row, reads -66.07 dBc on the extraction against -68.7 dBc on the schematic.

### Bias

The bias is 25.0 by 17.0 um: eight 11/2 fingers in one row, O O O D D O O O, with a dummy at each end. Because the diode sits in the middle, the outer strips are the tail, so the end dummies have their drain on the tail and their gate and source on VSS. They are in the schematic, since LVS cannot drop them as shorted dummies. The tail over IBIAS with the tail held at 0.2 V reads 2.811 to 2.835 at every corner and at -40, 27 and 125 C on the extraction (`signoff run signoff/bias.toml`), and 2.815, 2.832 and 2.825 on the schematic at tt, against the band of 2.7 to 3.3 (DR27).

### Comparator inputs

`inp` and `inn` now end on metal 4 at the comparator's top edge, 1.62 um either side of the input pair's axis, and cross the band-limit capacitors on metal 5 over the outn plate. This adds 7.5 and 7.6 fF to the two inputs (18.3 and 17.4 fF in all), and their coupling to each other rises from 3.6 to 6.0 fF. The drawn comparator's delay is 1.06, 2.38 and 0.81 ns at tt, slow_cold and fast_hot (`signoff run signoff/comparator.toml`), against 2.36 ns at slow_cold before.

### Assembly

The core is 339.4 by 153.6 um. The arrays stand side by side with their driver rows under them on the bottom edge, the sampler between their top edges, the comparator under the sampler and the bias under the comparator. The core is a mirror image about the comparator's input pair, and array N and its driver row are the mirror of array P's. The analog pins (VINP, VREF, IBIAS, VDD, VSS, VINN) are on the top edge and the register's on the bottom edge. The core is wider than the plan's 300 um, because the input pair sits 13.6 um from the comparator's left edge and 46.4 um from its right, so a mirror about the pair sets the arrays about 93 um apart, and the seven trim lines pass on the N side. Drawing the comparator with its pair on its centre line would take about 35 um off.

Each top plate runs on metal 4 from its array's top edge to the sampler and down to the comparator's input, over a metal 3 VSS shield that reaches into the array's dummy ring (which also ties the ring to VSS), and the two runs are mirror images of equal length. The script reads every block's ports and outline from the labels of its GDS, strips the blocks' own labels so that nets of the same name in two blocks (P's and N's `b9`) are not joined in the flat extraction, and stops when a wire of its own touches a block's metal anywhere but at that block's port for the same net.

Magic extracts the core in 2.6 s, and `signoff run signoff/core.toml` (DRC, LVS with 2336 devices and 37 ports, extraction, the coupling row and its fault) takes 36 s wall and 50 s CPU.

### Coupling to the top plates

`core_coupling` reads the capacitors of the core's extraction. For every net that moves between the hold and the last decision it prints the difference between its coupling to one top plate and its mirror's coupling to the other: the nets on the axis (`comp_clk`, `q`, `qn`, `sample` and the sampler's phases, the trim and calibration lines) against themselves, and each bottom plate and driver input against the same bit of the other side, to its own plate and across (DR30). It also prints each plate's capacitance to fixed nodes.

| figure | value |
|---|---|
| worst difference (fF), at most 0.5 | 0.074, on `sample`, which crosses the P plate under its shield |
| topp to VSS, VDD, VREF and IBIAS (fF) | 121.8 |
| topn to the same (fF) | 121.3 |
| the array alone, top plate to VSS (fF) | 78.1 |
| planted fault, 40 um of unshielded `comp_clk` beside topp (fF) | 3.71 |

The first run read 0.65 fF from `trim4` to topn, where the plate crossed the comparator. A metal 4 VSS guard under each plate's run across the comparator fixed it. The drawn routes, shields and sampler add about 44 fF to each plate, against the 170 fF a side that the full-scale budget leaves. The bench runs once, with no corner, because the extraction's wiring capacitors are the same at every corner (sign-off refuses a command bench that prints one figure at every corner without reading the corner), and sign-off holds its figure at each of the three corners.

Outside the row's nets, the preamp's outputs couple unequally to the two plates (topp to outn 4.8 fF against topn to outn 2.9 fF, and topp to outp 0.37 fF against topn to outp 1.84 fF). That sits inside the drawn comparator, and its effect is in the kickback row.

The planted fault `fault-dac-msb-to-bit8` now wires the MSB group's bus to the bit 8 driver in the core's schematic and in its assembly alike, so LVS still matches and the model's SNDR row sees the broken weights.

### Converter on the whole core

The converter benches were run on the whole core's extraction in one `signoff run signoff/urbolt.toml` (shared machine), against the same benches on the last release's tree, where the sampler and bias were schematics and the wires between blocks were estimates in `sar_analog_wires`.

| figure | estimated wires, tt / slow_cold / fast_hot | whole core, tt / slow_cold / fast_hot |
|---|---|---|
| codes from their best-fit line (LSB) | 0.46 / 0.45 / 0.42 | 0.46 / 0.58 / 0.61 |
| gain error (%) | 4.83 / 3.59 / 6.12 | 6.07 / 4.62 / 7.43 |
| differential full scale (V) | 0.954 / 0.965 / 0.942 | 0.943 / 0.956 / 0.931 |
| top-plate attenuation of the DAC step | 0.9599 / 0.9709 / 0.9445 | 0.9471 / 0.9601 / 0.9294 |
| front-end transfer at balance (LSB) | 0.35 / 0.33 / 0.39 | 0.20 / 0.25 / 0.33 |
| kickback (uV) | 34.1 / 17.3 / 51.9 | 32.4 / 15.2 / 45.0 |
| codes with mismatch, worst of 5 (LSB) | 0.66 at tt | 0.46 at tt |
| power at tt (mW) | 0.216 | 0.217 |
| model SNDR, 1024 frames with noise (dB) | 59.80 / 59.10 / 59.35 | 60.48 / 60.06 / 59.63 |
| model against transistor codes (LSB) | 0 / 0 / 0 | 0 / 0 / 0 |

The drawn plates, shields and sampler add about 44 fF to fixed nodes on each plate, against the estimate's 10 fF, so the attenuation falls by about 1.3 % and the gain error rises by about as much. The full scale at fast_hot is 0.931 V, above the 0.92 V floor by 1.2 %. The smaller injection gain of the drawn sampler straightens the held transfer, which shows in the front-end row and the model's SNDR. The preamp bench no longer prints the saturation voltage of the bias's output device, because the drawn bias's devices carry extraction names, and its tail current row still holds (56.1 to 57.9 uA at tt over -40 to 125 C).

### Transistor sine on the whole core

`make sine FRAMES=128 SEGMENT=64` on the whole core, after calibration, with no device noise (segments run through `signoff sim sine/urbolt.toml` as the target does, about 95 CPU minutes a corner on a shared machine):

| corner | SNDR (dB) | SFDR (dB) | THD (dB) | HD3 (dBc) | ENOB | lowest / highest code |
|---|---|---|---|---|---|---|
| tt | 60.12 | 66.63 | -65.40 | -66.63 | 9.70 | 24 / 1000 |
| slow_cold | 59.29 | 63.03 | -62.40 | -63.03 | 9.56 | 30 / 993 |
| fast_hot | 60.99 | 68.45 | -67.55 | -68.45 | 9.84 | 17 / 1006 |

On the blocks with estimated wires the same record read 60.05, 58.39 and 60.66 dB. The smaller injection gain of the drawn sampler lowers HD3 at every corner, and no code reaches 0 or 1023. The 60 dB target is still missed at slow_cold, by 0.7 dB. The 1024-frame record at slow_cold (`make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, eight segments at once, 38 minutes of wall time on an otherwise idle machine, each segment on one core for about as long) reads SNDR 59.16 dB, SFDR 63.23 dB, THD -63.07 dB, HD3 -63.23 dBc and ENOB 9.54, with codes from 30 to 993, against 59.09 dB on the blocks with estimated wires. It misses the 60 dB target by 0.84 dB, and the 128-frame figure at this corner is 0.13 dB above the long record. The datasheet's spectrum is this record.

### CI on the whole core

The clean-clone `.ci/run` of the first whole-core tree failed in its planted faults: `fault-dac-msb-to-bit8` left the `sndr` row without a value at slow_cold, because the `model` command stopped with "held transfer slope 0.6801 is not near one". The model refused any held transfer whose slope lay outside 0.9 to 1.1, a guard meant for a curve read with its sides or sign swapped. With the MSB group on bit 8's driver the held curve, read through the nominal weights, really has a slope of 0.68 at slow_cold, and a model that refuses it leaves the row with no figure instead of a failing one. The guard in the command now refuses only a slope outside 0.55 to 1.5, which still catches a swapped sign or a factor of two, and the model converts with the slope it measured. The bound of 0.9 to 1.1 on the held gain itself stays, as the project row `model_held_gain` (at most 10 % either way) on the `held_gain_pct` figure that the `model` command now prints, so it is gated at every corner and shown in the table instead of stopping the command. The slopes in the last clean-clone CI run's parameter files are 0.9888, 0.9909 and 0.9877 at tt, slow_cold and fast_hot (-1.12, -0.91 and -1.23 %), and the faulty copy's 0.68 at slow_cold would fail the row. The fault now reads 7.2 dB at slow_cold and 12.6 dB at most at the other corners, and is caught at every corner.

Run again on a clean clone on this machine, the same tree failed in the same way after 38.8 minutes of wall time and 241 CPU minutes on 8 cores, with about 45 CPU minutes of other ngspice runs sharing the machine, so the 40-minute budget had no margin. Its processes, sampled every 20 s, spent the CPU as follows: the `trim` residual about 36 CPU minutes (30 samples, each a 4 s noise estimate, a 27 s calibration and a 40 s offset search), the `model` and `agreement` block runs about 600 CPU s a corner each, the same runs twice, the fault's `model` runs about 30 CPU minutes, `power` 15 CPU minutes, and `comparator_offset` about 13 CPU minutes. Five of the power bench's 15 minutes are ngspice expanding its netlist before the transient starts: the 3,600 kit transistors of the register's standard cells take 240 to 300 s of subcircuit and parameter expansion, growing faster than their number (80 cells 3.7 s, 160 cells 15 s, all 313 cells 240 s), while the whole core with its 2,314 MIM capacitors and its devices takes 3 s. Writing the register's cells into the deck one level flatter took as long (254 s), so the cost lies in the kit transistors' own subcircuits, which the sign-off header supplies.

Three changes bring the CPU down without touching a figure's circuit or resolution:

- The `model` and `agreement` commands of one sign-off run share their block runs. A block run is keyed by its prepared deck, the header's text and the netlist's subcircuits, and the first command to ask for it runs it while the other waits on its lock and takes a copy of its folder (`shared_run` in `urbolt/model.py`, with tests of one run for two commands, of a failed run and of two commands asking at once). The store lies in the sign-off run's own folder, so a new run and a planted fault's copy run their own. `agreement` now runs only its converter deck, and its log names the folder that it took the other runs from.
- The offset searches of `comparator_offset` and `trim_search` bracket the threshold within 0.625 mV of a centre first, widen a bracket end four times outward while the decision there is on the wrong side, up to 40 mV, and then halve down to 19.5 uV, the last interval of a plain halving of the 80 mV range. A calibrated comparator is found in 8 transients instead of 14, and the second pass of `comparator_offset` starts at the first pass's result plus the inserted 3 mV. Both decks are tested in ngspice on an ideal comparator of known threshold either side, at the range ends and with a swapped or undecided comparator (`tests/test_trim_search.py`). At tt, four `comparator_offset` samples took 130 CPU s against 185 s, the offset search check reads 0.0098 mV on every sample (0.027 mV at worst before), a calibrated trim search takes 26 to 28 s against 38 to 43 s, and the residuals did not move (-0.0684 and -0.1465 mV with 3 mV inserted). The searches at trim codes 0 and 63, about 13 mV out, take 15 and 16 transients (47 and 57 s against 42 and 44 s).
- The block runs start with the offset search, and the delay sweep's four runs join the queue once it is done rather than running one after another; each command runs four block runs at once instead of three.

Tried on the power bench and left out: ngspice's KLU solver cut the analysis of the first 0.25 us from 119 to 91 s; calibration frames clocked at 128 MHz instead of 64 MHz cut the whole analysis by 6 % (0.21695 mW against 0.21746 mW); a largest step of 1 ns instead of 0.5 ns cut it by 13 % (0.21712 mW). None of them shortens the netlist expansion, the clock and the step move the power figure, and KLU was not run over the whole bench, so the bench stays as it was.

The clean-clone `.ci/run` of the tree with these changes then passed in 31.6 minutes of wall time and 206 CPU minutes on 8 cores with nothing else running: the build, `make test` (515 tests) and the six configurations of the drawn blocks and the core about 2 minutes, the rows of `signoff/urbolt.toml` 1338 s and its four planted faults 375 s, all four caught (`fault-dac-msb-to-bit8` 7.2 to 12.6 dB, `fault-preamp-load` 2.21 V/V at slow_cold, `fault-trim-sign` 13.5 to 19.0 mV, `fault-logic-swap` 18020 failures). `signoff/urbolt.toml` ends in SIGNOFF OPEN, with only `front_end_transfer` open, which is on the pending list. Its longest run is `power`, 19 minutes of wall time from its start in the fifth minute, shared with the other runs. Every row's figure is the same as in the first whole-core run, apart from the searches' last digits (offset sigma 2.480 mV against 2.481 mV, trim ranges within 0.02 mV).

## CPU time per bench

User plus system seconds of one `signoff sim` at tt on this machine, with other runs sharing it, which can double a figure.

| bench | CPU at tt |
|---|---|
| converter | 95 to 155 s, and 43 s on the drawn arrays and drivers with the redrawn comparator |
| converter_mismatch | about 74 s a sample, 5 samples |
| power | 385 s on the first cut, 740 s with the extracted comparator, 653 s with the Yosys netlist of the register, about 1500 s wall (shared) for three calibration frames and two conversion frames, 1342 s for three calibration frames and one conversion frame, and 769 s with the calibration frames clocked at 64 MHz (0.21618 mW against 0.21635 mW) |
| front_end | 95 s |
| sampler | 92 to 115 s |
| comparator_delay | 6 to 10 s |
| comparator_offset | about 12 s a sample, 30 samples |
| comparator_noise | 3 s |
| kickback | 9 to 12 s |
| dac_driver | 14 to 18 s |
| preamp | 1.4 s, three temperatures a corner |
| gate_charge | 2 s |
| model | 250 to 295 s a corner, its block runs three at a time, and 168 s at tt on the drawn arrays |
| agreement | about 360 s a corner, the converter deck included |
| logic | about 5 s |
| flow | 200 to 255 s, the flow on two cores |
| `signoff run signoff/comparator.toml` | 44 s in all (16 s wall), with DRC, LVS, extraction and the fault; 26 s (9.4 s wall) for the redrawn latch |
| cdac | 0.2 s a corner |
| `signoff run signoff/cdac.toml` | about 6 s wall, of which Magic's extraction 0.5 s, KLayout's DRC 3.1 s, Magic's DRC 0.8 s and LVS 0.8 s |
| `signoff run signoff/dac_driver.toml` | 57 s (21 s wall), with the drawn array as its load |
| linearity | about 290 s a run, two block runs at once |
| `make sine FRAMES=128` | about 1230 s at one corner, about 10 minutes wall as two segments of 64 frames |
| `make gmid` | 42 s |
| trim | about 42 s a sample at tt (noise estimate 3 s, calibration transient 17 s, offset search 22 s), 30 samples; about 72 s on the whole core in a CI run (noise 4 s, calibration 27 s, search 40 s), and a search of 26 to 28 s with the bracketing search |
| trim_inserted | 73 to 85 s a corner, two calibrations and searches |
| trim_range | about 64 s a corner, three searches |
| `make calibration` | 37 CPU minutes, 19.9 minutes wall with `WORKERS=3` |
| converter, whole core | 442 s at tt, against 486 s for the last release's tree on the same shared machine |
| kickback, whole core | 90 s at tt, against 60 s for the blocks with estimated wires |
| comparator_offset, searches at `reltol=1e-5` | about 97 s a sample at tt on a shared machine, against 71 s at `reltol=1e-4`; 32 s a sample with the bracketing searches (46 s with the plain halving in the same run) |
| `signoff run signoff/sampler.toml` | 72 s CPU (45 s wall), DRC, LVS, extraction and the well-return row at three corners |
| `signoff run signoff/bias.toml` | 11 s CPU (6 s wall) |
| `signoff run signoff/core.toml` | 50 s CPU (36 s wall), of which Magic's extraction of the core 2.6 s, KLayout's DRC 12 s and LVS 4 s |
| `make amplitude` | block runs of 1081 to 1431 CPU s a corner and 668 CPU s for the sweep of ten amplitudes at three corners, on the last release's blocks |

Before the arrays were drawn, the whole of `.ci/run` on a clean clone with every bench above that has a row took 23.5 minutes wall and 135 CPU minutes on 8 cores, of which `signoff run signoff/urbolt.toml` took about 18 minutes for its rows and 4 minutes for its three planted faults. With the drawn arrays, drivers and redrawn latch, the whole of `.ci/run` on a clean clone took 14.3 minutes wall on 8 cores, of which `signoff run signoff/urbolt.toml` took 671 s for its rows and 117 s for its three planted faults, and the three configurations of the drawn blocks took under a minute together. With the offset trim and calibration, the whole of `.ci/run` on a clean clone took 30.8 minutes wall and 187 CPU minutes on 8 cores, of which `signoff run signoff/urbolt.toml` took 1327 s for its rows and 404 s for its four planted faults. Three `make linearity` runs shared the machine for the first 19 minutes of it, so the figure is high, but the run is close to bound by CPU (187 CPU minutes is 23.4 minutes on 8 cores) and has no margin against the 30-minute budget. The largest shares are the `trim` residual (30 samples of about 42 s), the `model` and `agreement` benches (whose block runs are made twice, once for each) and `power`. A clean-clone run on an idle machine has not been made since.

With the whole core drawn, a clean-clone `.ci/run` did not pass. The six configurations of the drawn blocks and the core ended in SIGNOFF PASS in about 3 minutes together, and `make test` passed (482 tests), but in `signoff run signoff/urbolt.toml` the `power` bench stopped at its 45-minute limit and its row was not measured, so the run failed. Its rows took 4510 s of wall time, far over the 40-minute budget of the whole of CI, on a machine that it shared with other runs: fourteen transistor sine segments at a lower priority for all but 34 minutes of it, and the amplitude record's block runs for its first 15 minutes. Every other row was met or is on the open list (table in the README). Of its planted faults, `fault-preamp-load` (2.21 V/V at slow_cold) and `fault-logic-swap` were caught, and the run was stopped during the other two. `fault-dac-msb-to-bit8` had been caught in an earlier full run on the same core (model SNDR 12.4 dB at tt). The power bench now has 120 minutes. `power` alone on this tree reads 0.2175 mW and took 29 CPU minutes and 31 minutes of wall time (`signoff sim signoff/urbolt.toml power --corner tt`). Whether `.ci/run` fits 40 minutes on an idle machine with the whole core was not measured. The converter on the core costs about the same CPU as on the blocks with estimated wires and the kickback deck about half as much again (CPU table above), and the searches at `reltol=1e-5` about 37 % more. How much of the longer run comes from these and how much from the shared machine could not be separated.

## Register bench and flow

The `logic` bench runs the self-checking testbench on the model with its ideal parameters (301 frames: the idle input after reset, full scale, over range, both sides of every bit's transition and 256 random inputs) and the reset test, both in Icarus. The `flow` bench places and routes the register in the stock flow and times the routed database with one Liberty corner loaded at a time. The fast corner is ff_n40C_1v95 rather than ff_100C_1v95, because at 1.95 V the cells are quicker cold (buf_2 at its smallest load 45 ps against 49 ps, dfrtp_1 clock to output 176 ps against 188 ps). Both corners read the flow's own extraction, which has a single nominal RC corner.

| figure | value | run |
|---|---|---|
| bench failures | 0 | `logic`, tt |
| unknown outputs after reset | 0 | `logic`, tt |
| routing violations | 0 | `flow`, tt |
| derate | 5 % | `flow`, tt |
| setup slack, slow / fast | 1.41 / 3.74 ns | `flow`, tt, routed |
| hold slack, slow / fast | 0.88 / 0.096 ns | `flow`, tt, routed |
| bench failures with the planted P and N exchange | 18020 | `logic` on a patched copy |
| bench failures with the planted trim sign | 97795 | `logic` on a patched copy |

With the calibration the bench also runs `rtl/sar_logic_cal_tb.sv`, which checks 223 calibrations and 893 conversions on a behavioural comparator: the frames' timing cycle by cycle, known offsets of both signs and beyond both ends of the range, a sweep of 204 offsets that must land on the nearest code, wrong decisions inside each majority, CAL during a conversion and during a calibration, and reset in the search and in the half-step test. Seventeen faults planted in copies of the register were all caught by it. The setup slack at the slow corner is now set by the `trim[5]` flip-flop to its output. Synthesis gives 313 cells, 73 of them flip-flops, where the register had 273 cells at 45 % utilization and 92.4 by 92.4 um routed before the calibration. The `logic` bench takes about 5 CPU seconds. The `flow` bench takes 200 to 255 CPU seconds (150 to 196 s wall, of which the flow's own steps take 114 to 148 s on two cores).

### Power-up state hidden by one clock edge

The first reset test let the clock run for two cycles before asserting RST_N, and by then dp, dn and sample were already known. An `if` on an unknown cycle count takes its else branch in simulation, so the array controls fell back to the start code with no reset at all. RST_N is now asserted ahead of the first clock edge, and the test fails if any output is known before it.

### Falling edge of comp_clk left unbounded

comp_clk follows CLK through the register's OR gate, so OpenSTA times it as a clock that is also data. With an output delay against the falling edge alone, the falling transition was checked against the next falling edge a whole period later. A second output delay against the rising edge now holds it within 5 ns of the falling edge (on the routed register at the slow corner, 36.0 ns required against 32.8 ns arrival).

## Register netlist for the power bench

The `power` bench now takes the register as Yosys writes it with `write_spice`. After mapping onto the kit's cells, the synthesis script reads one empty module for each `.subckt` of the kit's SPICE, made by `mk/rtl.mk` with the pins in the same order, so every instance lists its pins as the kit's subcircuit expects. `add -global_input` then ties the four supply pins of every cell to ports of the register, and the kit's cell SPICE is included whole. In the register dp[0] and dn[0] are one net, because the decision on bit 0 goes to DOUT and never to the arrays. `write_spice` would join the two ports with a 0 V source, so a `buf_2` drives dp[0] instead.

The netlister used before named each net after the first port that carried it, which left dn[0] as a port with nothing behind it. The N array's bit 0 driver therefore had a floating input in the power bench (ngspice reported a singular matrix at `dn0`, and the operating point put it at 1.02 V), and its crowbar current was counted as power. With the Yosys netlist the power at tt is 0.186 mW (174.6 uW from VDD and 11.5 uW from VREF), against 0.218 mW before, in 653 CPU seconds.

## Real-number model

The `model` and `agreement` benches take every parameter from block runs at their own corner, made through the sign-off header and netlist with the comparator extracted and the sampler, arrays and drivers as schematics (the equations and the parameter table are on the model page).

### DAC weights from single steps
The first `dac_weights` deck stepped each bit alone from the start code and read the plate 28 ns later. Bit 9 moved its plate by 0.48 V and read 0.4818 of VREF, while the lower bits and the dummy added up to 0.4782, so the model saw the MSB transition about 4 LSB too large (each side counts) and gave 53.4 dB at tt, where the same bench now gives 59.97 dB. The plate's parasitics (the sampler's junctions and the preamp's gates) are not linear over such a swing, while every close decision is made with both plates near 0.9 V. The deck now reads each bit's carry instead: it samples one side with bit k at VREF and the bits below at VSS, and swaps them, which moves the plate by about one LSB from 0.9 V. The weights then follow from bit 0 upwards and come out binary to 0.01 % at tt (0.9609 of the ideal on the P plate, 0.9608 on the N plate, before the other plate's 1.3 % share is taken off).

The front end's held difference is recomputed from the `front_end` holds with these weights, rather than taken from its `seen_v`. That column adds back an ideal DAC scaled by the attenuation of a bit 9 step (0.9635 at tt), which differs from the carries' 0.948 for the differential plate, and with the measured weights it would have counted the attenuation twice. Its departure from the fitted line is at most 0.61 mV at tt.

### Model against the transistor sine
`make model-sine CORNER=...` runs the model without noise on the 128-frame, 63-cycle record of `make sine`, and compares it with the transistor codes in `build/sine` (made on the same cells). The aim is 1.5 dB.

| corner | model SNDR (dB) | transistor SNDR (dB) | difference (dB) | model HD3 (dBc) | transistor HD3 (dBc) | model gain error | transistor gain error |
|---|---|---|---|---|---|---|---|
| tt | 60.45 | 60.28 | +0.17 | -67.1 | -65.5 | 4.42 % | 4.40 % |
| slow_cold | 59.38 | 59.27 | +0.11 | -63.9 | -63.3 | 3.17 % | 3.15 % |
| fast_hot | 59.83 | 59.33 | +0.50 | -64.5 | -63.2 | 5.65 % | 5.64 % |

The three runs were repeated after the delay sweep was centred on the offset (below) and gave the same figures. The model reads up to 0.5 dB high, within the aim at every corner, and its codes span the same range as the transistors' to one code. A 128-frame record reads SNDR to about 0.5 dB, so the gap at fast_hot is within the record's own spread. Moving the model's input updates off the clock edges and stepping it every 1 ns (see below) moved its 128-frame tt figure from 59.64 to 60.45 dB and its 1024-frame figure by only 0.01 dB.

### Model and agreement benches
`signoff sim signoff/urbolt.toml model --corner ...`, 1024 frames at 503 cycles, noise on with seed 1:

| corner | sndr_db | sfdr_db | thd_db | enob | gain_error_pct | noise_estimate_uv |
|---|---|---|---|---|---|---|
| tt | 59.97 | 66.58 | -66.21 | 9.67 | 4.43 | 150.0 |
| slow_cold | 59.20 | 63.69 | -63.41 | 9.54 | 3.18 | 124.8 |
| fast_hot | 59.09 | 63.52 | -63.33 | 9.52 | 5.65 | 187.7 |

The `sndr` row (at least 56 dB) and its 58 dB stretch row are met at every corner. The gain errors are those of the converter bench's eight codes within 0.03 % (4.46, 3.20 and 5.62 %).

The `agreement` bench converts the eight DC inputs of the converter bench on the transistors (extracted comparator, co-simulated register) and on the model with its noise off. Every code agrees at every corner, so `code_difference_lsb` is 0 against the 1 LSB row.

| corner | codes, transistors and model |
|---|---|
| tt | 44, 178, 311, 445, 579, 713, 846, 980 |
| slow_cold | 50, 182, 314, 446, 578, 711, 843, 974 |
| fast_hot | 39, 174, 309, 444, 580, 715, 850, 985 |

### Delay below the table
The two lowest points of the delay table at tt are a falling and a rising decision 0.02 mV apart (1.55 and 1.42 ns), and the line through them fell 4 ns for each factor of e in the overdrive. Extended below the table, it left decisions under 0.3 uV unresolved, one of them in the 1024 frames at tt. The model now extends the table along the line through its end points, 0.11 ns for each factor of e at tt, and the tt SNDR moved from 59.98 to 59.97 dB. The slow_cold and fast_hot codes did not change.

Those uneven points came from sweeping the overdrive about zero. The offset (-0.46 mV at tt) took the 0.1 mV run's falling decision away and moved the others to 0.54, 0.56 and 1.46 mV, so the smallest overdrive measured was 0.54 mV and the table stepped between pairs of points. The sweep now waits for the offset search and is centred on the offset it found, so both edges are timed at 0.1, 1, 10 and 100 mV past it (1.71, 1.50, 1.31 and 1.16 ns at tt). The tt SNDR read 59.97 dB again.

### Hold timing in the model's testbench
The model's top first updated the sine on the same 0.5 ns grid as the clock edges, so a hold could read the input either side of an update. Its inputs now move a quarter step after the edges, and the tracking and the input both step every 1 ns, which is within a microvolt of the sine at 491 kHz and halves the run time.

### Planted fault
The fault `fault-dac-msb-to-bit8` puts the MSB group of both arrays on the bit 8 driver. On a patched copy at tt, the carries read bit 9 at 0.0032 and bit 8 at 0.718 of VREF on the P plate (0.474 and 0.237 clean). The `model` bench first stopped before the model ran, because the `front_end` deck ended its run when its bit 9 step gave an attenuation of 2.2e-6, so the `sndr` row was left without a value rather than below its limit. The deck now goes on with any attenuation and clamps the codes it sets, and its post script still fails the `front_end` bench on an implausible attenuation. The `model` bench then runs through on the patched copy and reads 12.2 dB at tt (SFDR 19.0 dB), and the fault is caught at every corner in `signoff run`.

### Mismatch
`make model-mismatch` runs the `model` bench at tt on five seeded samples, in which every block run draws its own MIM units and devices, and on the nominal devices. It is reported and not gated. These runs were made before the delay table was extended along its end points, which moved the nominal figure by 0.01 dB.

| run | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|---|
| SNDR (dB) | 59.98 | 60.09 | 59.47 | 60.13 | 60.17 | 60.19 |

The weights of the samples differ from the nominal ones by up to 0.63 LSB. The comparator offset of each sample comes from its own search (-1.44 mV in sample 1, against -0.46 mV nominal), and the noise estimate is made with nominal matching, because a drawn offset can overturn the 1 mV decision by which the noise deck times its latch copy. Note that each block run is a draw of its own circuit, so a sample joins the weights of one draw to the offset and the held curve of others rather than modelling one die.

### CPU of the model benches
User plus system seconds of one `signoff sim` with other runs sharing the machine. Each command ran its blocks three at a time; it now runs four at once and shares them with the other command of its sign-off run (CI on the whole core, above).

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| `model` | 269 to 281 s | 293 s | 249 s |
| `agreement` | 357 s | 361 s | 361 s |

At tt the `model` bench's block runs took `front_end` 98 s, `sampler` 68 s, `dac_weights` 33 s, `comparator_offset` 17 s, the four delay runs 41 s and `comparator_noise` 2.5 s, and the model itself about 19 s in Icarus. `agreement` adds the converter deck (102 s) and runs the model on eight frames only. With a tolerance of 1e-5 in the carry deck and six overdrives in the delay sweep, the `agreement` bench took 400 s. A tolerance of 1e-4 moved no weight by more than 0.04 LSB and saved 16 s, and four overdrives are enough for a delay that stays under 4 ns.
