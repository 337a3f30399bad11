# Urbolt datasheet

Urbolt is a 10-bit successive-approximation converter macro on SKY130 that converts a differential input at 1 MS/s from a 16 MHz clock. The input is sampled on the top plates of two binary MIM capacitor arrays of about 8 pF each, and the same arrays then subtract the DAC estimate by switching their bottom plates between VREF and VSS. Because the two arrays switch in complementary steps, the top plates stay at the 0.9 V input common mode through the whole conversion. A static preamplifier ahead of a StrongARM latch makes each decision, and a register in sky130_fd_sc_hd standard cells runs the 16-cycle frame and presents the code.

![drawn analog core](sar_analog.png)

The analog core is drawn as one 339.4 by 153.6 um block, assembled from the drawn sampler (57.3 by 38.9 um), the two capacitor arrays (115.6 by 123.6 um each, 32 by 32 units inside a ring of dummy units), their rows of ten bottom-plate drivers (113.2 by 18.0 um each), the comparator (preamplifier with its offset trim, shorting switch, StrongARM latch and SR latch, 59.95 by 54.13 um) and the bias (25.0 by 17.0 um). The core is a mirror image about the comparator's input pair, with the analog pins on its top edge and the register's pins on its bottom edge. Every converter figure below is taken on one extraction of the whole core, with its real wires, and every block figure on its block's own extraction.

![drawn comparator](sar_comparator.png)

Main features:

- 10 bits at 1 MS/s, straight binary output with a one-cycle DVALID strobe
- differential full scale of plus or minus 0.93 to 0.96 V over the corners at a 0.9 V common mode, with codes 0 and 1023 beyond it
- 1.62 to 1.98 V single supply, 1.0 V reference, 20 uA bias current
- 0.217 mW at 1.8 V and 27 C, reference and bias current included
- bottom-plate switching that holds the top-plate common mode, so the comparator sees one common mode at every bit
- comparator offset calibration after reset and on request, leaving under 0.5 mV at 3 sigma at the calibration temperature

## Pins

| pin | direction | range | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog core and register |
| VREF | supply | 1.0 V | DAC reference, returned to VSS |
| IBIAS | input | 20 uA into the pin | sunk by the bias mirror's diode |
| VINP, VINN | input | 0.4 to 1.4 V each, 0.9 V common mode | sampled on about 8 pF each, full scale under Input range |
| CLK | input | 16 MHz | the only clock, 16 cycles a conversion |
| RST_N | input | active low | clears the register and parks the DAC at the start code |
| DOUT[9:0] | output | VDD logic | code of the last conversion, straight binary, about 512 at zero differential input, 0 and 1023 at and beyond the full scale |
| DVALID | output | VDD logic | high for one cycle when DOUT changes |
| CAL | input | VDD logic | a rising edge requests an offset calibration, asynchronous to CLK |
| TRIM[5:0] | output | VDD logic | comparator trim code in use, offset binary with 32 the middle |

The testbenches drive VREF through 10 ohm and each input through 1 kohm, and the specification's figures hold for that source impedance. A source of higher impedance must settle the sampling capacitance within the 250 ns track time.

## Input range

The full scale is set by the DAC step as the top plates see it, so it is smaller than VREF. A bottom-plate step reaches its top plate attenuated by the plate's capacitance to fixed nodes (the comparator's input, the sampler's junctions and the wires), and the sampler's charge at the hold adds to the held input. The full scale is therefore VREF times the top-plate attenuation, over one plus the injection gain. It is defined as the `full_scale_v` figure of the `converter` bench: half the differential input span of 1024 codes on the straight line fitted to the codes of the eight DC inputs. A differential input beyond plus or minus the full scale reads 0 or 1023.

| corner | full scale (V) | gain error against 2 VREF (%) | source |
|---|---|---|---|
| tt | 0.943 | 6.07 | `converter`, extracted whole core |
| slow_cold | 0.956 | 4.62 | the same bench |
| fast_hot | 0.931 | 7.43 | the same bench |

These come from the `converter` bench of one `signoff run signoff/urbolt.toml` on the extracted whole core. The full scale must stay above 0.92 V at every corner, so that the 0.9 V peak of the 1.8 V peak-to-peak test sine clears codes 0 and 1023 with room for the comparator's offset. The specification asks for a 2 V peak-to-peak range, which the converter covers only to 1.86 to 1.91 V peak-to-peak. A 2 V peak-to-peak sine therefore reaches both ends of the code range at every corner, and its SNDR falls to the figures under SNDR against input amplitude.

## Frame timing

A frame is 16 cycles of 62.5 ns, counted from the rising edge of CLK.

| cycle | operation |
|---|---|
| 0 to 3 | `sample` is high and both top plates track their inputs. The bottom plates sit at the start code (bit 9 at VREF). |
| 4 | `sample` falls at the rising edge and the input is held. Bit 9 is decided in the low half. |
| 5 to 13 | At each rising edge the register applies the last decision and sets the next trial bit. The DAC settles in the high half and the latch decides in the low half. |
| 14 | DOUT takes the new code and DVALID is high for this cycle. |
| 15 | spare |

The code on DOUT therefore belongs to the input held 10 cycles (625 ns) earlier. The latch clock is CLK OR NOT decide, so the latch stays in reset through sampling and in every high half, and each decision gets 31 ns to settle and 31 ns to resolve.

## Offset calibration

The comparator's untrimmed offset is about 2.3 mV sigma (1.2 LSB), which a sensor channel reading DC would see as a code offset. A 6-bit current DAC in the preamplifier trims it, and the register finds the code by itself with the two top plates shorted together.

### Calibration frames

Calibration runs after reset and after a rising edge on CAL. CAL passes two flip-flops before its edge is taken, and a request that arrives during a conversion or a calibration is served when that frame ends. The conversion in progress completes and presents its code first. Calibration takes three frames of 16 cycles, in which `sample` stays low, DVALID stays low and the bottom plates sit at the start code on both sides.

| frame | cycles | operation |
|---|---|---|
| 0 to 2 | 0 to 3 | the top plates are shorted by a low-threshold transmission gate (cycles 1 to 3 in the frame that ends reset) |
| 0 | 4 to 12 | trim bits 5, 4 and 3, three decisions each, a bit cleared when two of its three decisions find the code too high |
| 1 | 4 to 12 | trim bits 2, 1 and 0, in the same way |
| 2 | 4 to 12 | half-step test: half a trim step is added to the code c found, and nine decisions keep c or c + 1, whichever is nearer |
| 0 to 2 | 13 to 15 | spare |

Conversion resumes in the fourth frame with the code held on TRIM[5:0], so after reset the first code comes with DVALID in cycle 14 of frame 3, 3.9 us after the first clock edge. During a calibration TRIM[5:0] shows the code under test. The majority votes make the search robust to the comparator's noise (125 to 188 uV rms), which is close to half a step, and the half-step test leaves at most half a step without noise.

### Trim

Each trim code moves the comparator's threshold by one step, and code 32 leaves it untrimmed, with no trim current in the preamplifier's loads. The offset row of the electrical table is measured there. The step is a unit current mirrored from IBIAS over the input pair's gm, so it grows as gm falls with temperature.

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| step per code (mV) | 0.411 | 0.348 | 0.518 | `trim_range`, extracted |
| range from code 32 to code 63 (mV) | 12.75 | 10.82 | 16.04 | `trim_range`, extracted |
| range from code 0 to code 32 (mV) | 13.13 | 11.11 | 16.60 | `trim_range`, extracted |
| residual with 3 mV of offset inserted (mV) | -0.010 | 0.244 | 0.381 | `trim_inserted`, extracted, seeded noise |
| residual with -3 mV of offset inserted (mV) | 0.283 | 0.264 | 0.225 | `trim_inserted`, extracted, seeded noise |
| residual over 30 mismatch samples, 3 sigma about the mean (mV) | -0.391 / +0.473 | | | `trim`, extracted, seeded noise |

The residual of one part is the offset left at the code found. It depends on where the untrimmed offset falls within a step and on the comparator's noise during the search. `make calibration` runs the register's calibration on the real-number model with parameters from block runs on the extracted comparator and arrays, over 200 offsets drawn from a Gaussian of 2.87 mV sigma with seeded comparator noise. The residual at the calibration temperature is below.

| corner | step (mV) | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) | worst (mV) | beyond 0.5 mV |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.411 | +0.001 | 0.132 | -0.394 / +0.396 | -0.335 | 0 of 200 |
| slow_cold, -40 C | 0.347 | -0.037 | 0.118 | -0.389 / +0.316 | -0.320 | 0 of 200 |
| fast_hot, 125 C | 0.518 | -0.019 | 0.160 | -0.498 / +0.461 | +0.392 | 0 of 200 |

An offset beyond the range stops at code 0 or 63 and keeps what the range cannot reach, which no part of the 200 did.

### Calibrating again

The trim step is a unit current over the input pair's gm, and gm falls with temperature while most of the offset does not move, so a code found at one temperature leaves more offset at another. At the tt process the step is 0.363 mV at -40 C, 0.411 mV at 27 C and 0.500 mV at 125 C. With the codes found at 27 C, the residual over the same 200 offsets reads as below.

| temperature | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) | beyond 0.5 mV |
|---|---|---|---|---|
| 27 C, calibrated | +0.001 | 0.132 | -0.394 / +0.396 | 0 of 200 |
| -40 C | -0.090 | 0.321 | -1.053 / +0.872 | 27 of 200 |
| 125 C | +0.147 | 0.619 | -1.710 / +2.003 | 81 of 200 |

The drift alone is about 15 uV a degree when cooling and 20 uV a degree when heating at 3 sigma. The residual stays within 0.5 mV at 3 sigma for 22 C of cooling and 12 C of heating, so the host should raise CAL after the die temperature has moved by more than 12 C since the last calibration. A calibration takes 3 us, in which no code is presented.

## Operating corners

The electrical table is measured at three corners, apart from the rows that the specification sets at tt alone.

| corner | devices | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |

VREF is 1.0 V at all three. Each block's shortest bench was also run at five crossing corners, and those results are in the design notes.

## Electrical characteristics

The table below is written by `make datasheet` from the spec table of one sign-off run. The source column names the bench that made each figure and what it simulates. The comparator noise is an estimate from `.noise` on the preamplifier and on a copy of the latch, because ngspice has no periodic noise analysis. One LSB is 2 VREF / 1024, or 1.95 mV.

<!-- electrical table begin -->
Generated by `make datasheet` from the run `signoff run signoff/urbolt.toml` in `build/signoff/urbolt`. Min and max are taken over the conditions listed, and typ is the tt corner.

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| input-referred comparator noise, .noise estimate | tt, slow_cold, fast_hot | 124.6 | 149.8 | 187.5 | uV rms | at most 300 | met | `comparator_noise`, schematic, `.noise` estimate |
| input-referred comparator noise, .noise estimate | tt, slow_cold, fast_hot | 124.6 | 149.8 | 187.5 | uV rms | at most 200 (stretch) | met (stretch) | `comparator_noise`, schematic, `.noise` estimate |
| clock edge to latched decision at 1 mV overdrive | tt, slow_cold, fast_hot | 0.8134 | 1.058 | 2.375 | ns | at most 4 | met | `comparator_delay`, extracted comparator |
| untrimmed input offset, sigma of the fixed-seed mismatch samples | tt, sigma of 30 samples |  | 2.48 |  | mV | at most 4 | met | `comparator_offset`, extracted comparator, kit mismatch |
| differential kickback at the DAC top plates during one decision | tt, slow_cold, fast_hot | 15.22 | 32.45 | 44.96 | uV | at most 500 | met | `kickback`, extracted whole core |
| steps between the eight DC inputs across which the code rises by at least half the ideal step | tt |  | 7 |  | of 7 | at least 7 | met | `converter`, extracted whole core |
| steps between the eight DC inputs across which the code rises by at least half the ideal step | tt, slow_cold, fast_hot | 7 | 7 | 7 | of 7 | at least 7 | met | `converter`, extracted whole core |
| largest distance of the eight DC codes from their best-fit line, nominal matching | tt, slow_cold, fast_hot | 0.464 | 0.464 | 0.607 | LSB | at most 2 | met | `converter`, extracted whole core |
| supply and reference power converting at 1 MS/s | tt |  | 0.2175 |  | mW | at most 0.55 | met | `power`, extracted whole core, register in the kit's cells |
| 1.8 V pp differential sine near 490 kHz, model with parameters from block runs | tt, slow_cold, fast_hot | 59.63 | 60.48 | 60.48 | dB | at least 56 | met | `model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate |
| 1.8 V pp differential sine near 490 kHz, model with parameters from block runs | tt, slow_cold, fast_hot | 59.63 | 60.48 | 60.48 | dB | at least 58 (stretch) | met (stretch) | `model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate |
| largest difference between model and transistor codes at the eight DC inputs | tt, slow_cold, fast_hot | 0 | 0 | 0 | LSB | at most 1 | met | `agreement`, model against transistors on the extracted whole core |
| self-checking register bench around the model | tt |  | 0 |  | count | at most 0 | met | `logic`, RTL in Icarus |
| outputs unknown after reset in Icarus | tt |  | 0 |  | count | at most 0 | met | `logic`, RTL in Icarus |
| violations after detailed routing in the stock flow | tt |  | 0 |  | count | at most 0 | met | `flow`, the register through the stock flow |
| on-chip variation derate applied at both timing corners | tt |  | 5 |  | % | at least 5 | met | `flow`, the register through the stock flow |
| register setup slack at the flow's slow corner | tt |  | 1.409 |  | ns | at least 0 | met | `flow`, the register through the stock flow |
| register hold slack at the flow's slow corner | tt |  | 0.8817 |  | ns | at least 0 | met | `flow`, the register through the stock flow |
| register setup slack at the flow's fast corner | tt |  | 3.744 |  | ns | at least 0 | met | `flow`, the register through the stock flow |
| register hold slack at the flow's fast corner | tt |  | 0.0962 |  | ns | at least 0 | met | `flow`, the register through the stock flow |
| offset search repeated with 3 mV inserted on the same sample, error of the difference | tt, 30 mismatch samples | 0.009766 |  | 0.009766 | mV | at most 0.1 | met | `comparator_offset`, extracted comparator, kit mismatch |
| worst bottom-plate settling time constant over the bits | tt, slow_cold, fast_hot | 1.368 | 1.789 | 2.715 | ns | at most 3.4 | met | `dac_driver`, extracted driver and array |
| preamp differential gain from the top plates | tt, slow_cold, fast_hot | 2.851 | 3.006 | 3.006 | V/V | at least 2.7 | met | `preamp`, schematic preamp on the extracted bias |
| preamp tail current from the bias mirror, within 10 % of 60 uA | tt, slow_cold, fast_hot, at -40, 27, 125 C | 55.74 | 57.06 | 58.11 | uA | at least 54, at most 66 | met | `preamp`, schematic preamp on the extracted bias |
| departure from a straight line of the held input seen by the comparator at balance | tt, slow_cold, fast_hot | 0.1987 | 0.1987 | 0.3273 | LSB | at most 0.25 | missed | `front_end`, extracted whole core |
| tracking third harmonic of the 1.8 V pp sine near 491 kHz on the sampler and arrays | tt, slow_cold, fast_hot | -93.37 | -89.05 | -67.3 | dBc | at most -66 | met | `sampler`, extracted sampler with the extracted arrays and comparator as load |
| held plate change for a 0.5 V input step during the hold | tt, slow_cold, fast_hot | 0.001032 | 0.001032 | 0.006382 | % | at most 0.05 | met | `sampler`, extracted sampler with the extracted arrays and comparator as load |
| held difference over input difference, less one, over the holds | tt, slow_cold, fast_hot | 0.1044 | 0.2116 | 0.2116 | % | at most 1.5 | met | `sampler`, extracted sampler with the extracted arrays and comparator as load |
| largest distance of the eight DC codes from their best-fit line, MIM units and devices drawn | tt, 5 mismatch samples | 0.405 |  | 0.464 | LSB | at most 2 | met | `converter_mismatch`, extracted whole core, kit mismatch |
| calibration short closed, both plates near 0.9 V | tt, slow_cold, fast_hot, at -40, 27, 125 C | 0.3249 | 0.7748 | 4.037 | kohm | at most 5 | met | `short_switch`, schematic |
| calibration short open with 2 V across it (plates at 1.4 V and 0.4 V), larger plate current | tt, slow_cold, fast_hot, at -40, 27, 125 C | 0.001 | 0.001006 | 0.2674 | nA | at most 0.5 | met | `short_switch`, schematic |
| comparator offset left by one calibration, seeded comparator noise, mismatch drawn | tt, 3sigma of 30 samples | -0.3429 |  | 0.4015 | mV | at least -0.5, at most 0.5 | met | `trim`, calibration with the co-simulated register and seeded noise on the extracted comparator, sampler and bias, kit mismatch |
| offset left by calibration with 3 mV of offset inserted, nominal circuit | tt, slow_cold, fast_hot | -0.2246 | -0.0684 | -0.0684 | mV | at least -0.5, at most 0.5 | met | `trim_inserted`, calibration with the co-simulated register and seeded noise on the extracted comparator, sampler and bias |
| offset left by calibration with -3 mV of offset inserted, nominal circuit | tt, slow_cold, fast_hot | -0.1465 | -0.1465 | 0.127 | mV | at least -0.5, at most 0.5 | met | `trim_inserted`, calibration with the co-simulated register and seeded noise on the extracted comparator, sampler and bias |
| offset moved by the trim from its middle code to code 63 | tt, slow_cold, fast_hot | 10.94 | 12.83 | 16.09 | mV | at least 10 | met | `trim_range`, offset search at trim codes 0, 32 and 63, extracted comparator, sampler and bias |
| offset moved by the trim from code 0 to its middle code | tt, slow_cold, fast_hot | 11.19 | 13.19 | 16.57 | mV | at least 10 | met | `trim_range`, offset search at trim codes 0, 32 and 63, extracted comparator, sampler and bias |
| converter gain error against 2 VREF full scale | tt, slow_cold, fast_hot | 4.622 | 6.073 | 7.431 | % | | reported | `converter`, extracted whole core |
| differential full scale, half the input span of 1024 codes on the fitted line | tt, slow_cold, fast_hot | 0.9308 | 0.9427 | 0.9558 | V | | reported | `converter`, extracted whole core |
| top-plate attenuation of the DAC step | tt, slow_cold, fast_hot | 0.9294 | 0.9471 | 0.9601 |  | | reported | `front_end`, extracted whole core |
| preamp output pole | tt, slow_cold, fast_hot | 98.66 | 107.5 | 115.4 | MHz | | reported | `preamp`, schematic preamp on the extracted bias |
| sine SFDR of the model | tt, slow_cold, fast_hot | 64.9 | 71.38 | 71.38 | dB | | reported | `model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate |
| sine THD of the model | tt, slow_cold, fast_hot | -70.23 | -70.23 | -64.8 | dB | | reported | `model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate |
| sine ENOB of the model | tt, slow_cold, fast_hot | 9.613 | 9.755 | 9.755 | bits | | reported | `model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate |
| trim step per code | tt, slow_cold, fast_hot | 0.3514 | 0.413 | 0.5184 | mV | | reported | `trim_range`, offset search at trim codes 0, 32 and 63, extracted comparator, sampler and bias |
| DNL, worst code | tt, nominal and 5 mismatch samples | | 0.0461 | 0.0991 | LSB | | reported | `make linearity`, model on a slow ramp, nominal and five mismatch samples at tt |
| INL, endpoint, worst code | tt, nominal and 5 mismatch samples | | 0.301 | 0.3332 | LSB | | reported | `make linearity`, model on a slow ramp, nominal and five mismatch samples at tt |
| INL, best fit, worst code | tt, nominal and 5 mismatch samples | | 0.2486 | 0.2698 | LSB | | reported | `make linearity`, model on a slow ramp, nominal and five mismatch samples at tt |
| missing codes | tt, nominal and 5 mismatch samples | | 0 | 0 |  | | reported | `make linearity`, model on a slow ramp, nominal and five mismatch samples at tt |
| sine SNDR of the model at 2 V pp, codes stopped at 0 and 1023 past the full scale | tt, slow_cold, fast_hot | 30.98 | 32.96 | 35.51 | dB | | reported | `make amplitude`, model with parameters from block runs on the extracted blocks and whole core |
<!-- electrical table end -->

The run behind the table is the clean-clone CI run of this tree's benches, whose `.ci/run` took 31.6 minutes on 8 cores. The amplitude line comes from `make amplitude` on the same core (SNDR against amplitude below), and the DNL, INL and missing-code lines from `make linearity` on the whole core (Static linearity below).

The front-end transfer at balance misses its 0.25 LSB limit at every corner and is recorded as out of reach. What remains is the charge of the sampling switches' channels at the hold, which depends on the input and shrinks with switch width, while the tracking distortion row needs that width. The attempts and their figures are in the design notes.

## Curves

The plots below are drawn by `make datasheet` (`urbolt/datasheet.py`). The spectrum, delay and residual plots come from the clean-clone CI run behind the electrical table and from the 1024-frame transistor sine, all on the extracted whole core. The trim sits at its middle code in the delay and residual benches. The linearity plot is the record of `make linearity` on the whole core.

### Output spectrum

The spectrum holds the model's codes and the codes of the whole converter on transistors, both at slow_cold, which is the transistors' worst corner in the 128-frame records (the model's lowest SNDR is at fast_hot, 0.41 dB below its slow_cold figure). Both records are 1024 frames of a coherent 1.8 V peak-to-peak sine of 503 cycles (491.2 kHz). The transistor record comes from `make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128` on the extracted whole core, after calibration, and carries no device noise, because devices are silent in a transient run. It reads SNDR 59.16 dB, SFDR 63.23 dB, THD -63.07 dB and ENOB 9.54, with codes from 30 to 993, so it misses the 60 dB target of a transistor sine by 0.84 dB at this corner; the model, with the comparator's noise, reads 60.04 dB.

![output spectrum](datasheet_spectrum.png)

### Comparator delay against overdrive

The plot gives the delay from the clock edge to the latched decision of the extracted comparator against the input overdrive past its offset at the three corners, as the model bench measures it. Each point is the slower of the rising and falling decisions.

![comparator delay against overdrive](datasheet_delay.png)

### Front-end residual at balance

For each held input the `front_end` bench sets the DAC to the state of the last decision and reads the input that the comparator sees at balance. The plot gives its departure from a straight line. The dashed lines are the specification's limit.

![front-end residual at balance](datasheet_residual.png)

### Static linearity

`make linearity` runs the model on a slow ramp of about 19 frames a code with its noise off, nominal and on five seeded mismatch samples at tt, with the DAC weights, held transfer and comparator taken from block runs on the extracted blocks and the extracted whole core. The plot is the sample with the largest DNL (sample 5). The two DNL steps that stand out of the histogram's rounding (about 0.05 LSB at 19 hits a code) are -0.10 LSB at code 511, the MSB transition, in sample 5 and at code 255 in sample 3. The INL follows the front end's residual above, at most 0.33 LSB from the endpoints and 0.27 LSB from the best-fit line. No code is missing in any run.

![DNL and INL of the slow ramp](datasheet_linearity.png)

### SNDR against input amplitude

`make amplitude` runs the model at each corner on one set of block runs, with a coherent sine of 1024 frames and 503 cycles at each amplitude and the comparator's seeded noise on. The block runs simulate the drawn blocks and the extracted whole core. The levels on the left are in dB of the 1.8 V peak-to-peak test sine, and the right panel gives the same runs against amplitude near the full scale, up to the 1.9 and 2 V peak-to-peak sines. The dashed line is an ideal 10-bit converter whose full scale is 2 V peak-to-peak. Up to 1.8 V peak-to-peak the SNDR follows the input level at every corner. At 1.9 V peak-to-peak the codes reach 0 and 1023 at tt and fast_hot, whose full scale is below 0.95 V, and at 2 V peak-to-peak at every corner, where the SNDR falls to 31 to 36 dB. The table is written by `make amplitude` from the same runs, and the last column names the corners whose codes reached 0 or 1023.

![SNDR against input amplitude](datasheet_amplitude.png)

<!-- amplitude table begin -->
| amplitude (V pp) | level (dB of 1.8 V pp) | SNDR at tt (dB) | SNDR at slow_cold (dB) | SNDR at fast_hot (dB) | codes at 0 or 1023 |
|---|---|---|---|---|---|
| 0.0018 | -60.0 | 5.5 | 5.9 | 5.5 | none |
| 0.018 | -40.0 | 21.0 | 21.5 | 20.6 | none |
| 0.18 | -20.0 | 41.2 | 41.1 | 41.3 | none |
| 0.569 | -10.0 | 51.3 | 51.3 | 51.3 | none |
| 0.902 | -6.0 | 54.9 | 55.1 | 55.2 | none |
| 1.27 | -3.0 | 58.1 | 58.0 | 58.0 | none |
| 1.6 | -1.0 | 59.9 | 59.1 | 59.1 | none |
| 1.8 | +0.0 | 60.5 | 60.0 | 59.6 | none |
| 1.9 | +0.5 | 53.1 | 60.2 | 43.1 | tt, fast_hot |
| 2 | +0.9 | 33.0 | 35.5 | 31.0 | tt, slow_cold, fast_hot |
<!-- amplitude table end -->

### Device curves

The gm/ID curves that sized the preamplifier are in `doc/gmid/`, with the sizing table.
