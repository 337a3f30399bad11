# Urbolt

Urbolt is a 10-bit, 1 MS/s differential successive-approximation converter macro on SKY130 for sensor-interface channels. The input is sampled on the top plates of two binary MIM capacitor arrays of about 8 pF each, and the same arrays subtract the DAC estimate by switching their bottom plates between VREF and VSS in the conventional complementary sequence, which holds the top-plate common mode at 0.9 V. A static preamplifier ahead of a StrongARM latch makes each decision, a NAND SR latch holds it, and a SystemVerilog register on sky130_fd_sc_hd runs the 16-cycle frame. The preamplifier is sized by gm/ID from our own sweep of the kit's devices.

The datasheet for users of the macro, with its pins, frame timing, electrical table and curves, is [doc/datasheet.md](doc/datasheet.md).

```
 VINP --1k--+--[ TG sampler ]--+ topp --------------------+
            |                  |                          |
            |          [ CDAC P: 512 256 ... 1, dummy ] [short]-[ preamp ]--[ StrongARM ]--[ SR latch ]-- q
            |                  |  bottom plates           |      ^    ^         ^
 VINN --1k--+--[ TG sampler ]--+ topn --------------------+      |   trim DAC   |
                       ^       [ CDAC N ]                       tail  ^      comp_clk
                       |          ^        ^                     |    |         |
                    sample    [ drivers VREF/VSS ]           [ mirror ]<-- IBIAS 20 uA
                       |          ^        ^                          |
     CLK, CAL --> [ SAR register, sky130_fd_sc_hd ] --> DOUT[9:0], DVALID, TRIM[5:0], cal_short
```

## Results

The comparator (preamp with its offset trim, shorting switch, StrongARM and SR latch), the two capacitor arrays and their drivers are drawn by klayout.db scripts in `layout/` and extracted, and every converter bench simulates their extraction. The sampler and the bias are still schematics, joined to the drawn blocks through estimates of the wires between blocks. The figures below come from one `signoff run signoff/urbolt.toml` on this tree, except the columns marked schematic, which come from `signoff sim` of the same bench with the blocks named left as schematics, and the rows that name `make sine`, `make calibration` or `make linearity`. The same run's full table, with min, typ and max, is in the datasheet.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| rising steps of the eight DC codes | at least 7 of 7 | 7 | 7 | 7 | `converter`, extracted |
| codes from their best-fit line, schematic arrays (LSB) | | 0.41 | 0.43 | 0.71 | `converter`, arrays and drivers as schematics, on the tree before the offset trim |
| codes from their best-fit line, drawn arrays (LSB) | at most 2 LSB | 0.46 | 0.45 | 0.42 | `converter`, extracted, after calibration (0.82, 0.46 and 0.71 before the trim) |
| codes with mismatch, worst of 5 samples | at most 2 LSB (project) | 0.66 | | | `converter_mismatch`, extracted, after calibration |
| gain error, schematic arrays | reported | 4.06 % | 2.90 % | 5.23 % | `converter`, arrays and drivers as schematics, on the tree before the offset trim |
| gain error, drawn arrays | reported | 4.83 % | 3.59 % | 6.12 % | `converter`, extracted, with the shorting switch |
| top-plate attenuation, schematic arrays | reported | 0.9673 | 0.9777 | 0.9522 | `front_end`, arrays and drivers as schematics, on the tree before the offset trim |
| top-plate attenuation, drawn arrays | reported | 0.9599 | 0.9709 | 0.9445 | `front_end`, extracted, with the shorting switch |
| comparator noise (uV rms) | at most 300 uV rms | 150 | 125 | 188 | `comparator_noise`, schematic `.noise` estimate at trim code 32 (163, 134 and 204 at codes 0 and 63) |
| comparator delay at 1 mV, schematic | | 0.57 | 0.91 | 0.46 | `comparator_delay --schematic` (ns) |
| comparator delay at 1 mV, extracted (ns) | at most 4 ns, and 3 ns (project) | 1.06 | 2.36 | 0.81 | `comparator_delay`, extracted |
| comparator offset sigma, untrimmed | at most 4 mV | 2.30 | | | `comparator_offset`, 30 samples at trim code 32, extracted comparator with the kit's mismatch |
| kickback at the top plates, schematic | | 51.9 | 23.9 | 66.2 | `kickback --schematic` (uV) |
| kickback at the top plates, extracted (uV) | at most 500 uV | 34.1 | 17.3 | 51.9 | `kickback`, extracted |
| power at 1 MS/s | at most 0.55 mW | 0.216 | | | `power`, extracted, register in the kit's cells written by Yosys `write_spice`, after calibration |
| front-end transfer at balance | at most 0.25 LSB (project) | 0.35 | 0.33 | 0.39 | `front_end`, extracted, schematic sampler |
| sampler tracking HD3 at 491 kHz | at most -66 dBc (project) | -89.0 | -67.4 | -93.4 | `sampler`, schematic sampler on the extracted arrays |
| sampler hold feedthrough | at most 0.05 % (project) | 0.00001 | 0.0004 | 0.0015 | `sampler`, schematic sampler on the extracted arrays |
| sampler injection gain | at most 1.5 % (project) | 0.47 | 0.29 | 0.48 | `sampler`, schematic sampler on the extracted arrays |
| DAC driver settling time constant (ns) | at most 3.4 ns (project) | 1.79 | 2.71 | 1.37 | `dac_driver`, extracted driver and array |
| array's worst bit against the bits below it (LSB) | at most 0.25 LSB (project) | 0.050 | 0.041 | 0.061 | `cdac`, extracted array alone |
| array's top plate to fixed nodes | at most 1.5 % (project) | 0.90 % | 0.74 % | 1.10 % | `cdac`, extracted array alone |
| preamp gain | at least 2.7 V/V (project) | 3.01 | 2.85 | 2.99 | `preamp`, schematic |
| preamp tail current | 54 to 66 uA (project) | 57.1 | 55.7 | 58.1 | `preamp`, schematic, at each corner's temperature (the row also runs -40, 27 and 125 C at every corner) |
| sine SNDR, 128 frames, no device noise, schematic arrays | target 60 dB | 60.28 | 59.27 | 59.33 | `make sine` on the last release's tree (first comparator drawing, schematic arrays) |
| sine SNDR, 128 frames, no device noise, drawn arrays | target 60 dB | 60.05 | 58.39 | 60.66 | `make sine FRAMES=128 SEGMENT=64`, extracted, after calibration |
| sine HD3, 128 frames, drawn arrays | | -64.3 | -61.3 | -66.0 | `make sine` (dBc) |
| sine SNDR, 1024 frames, drawn arrays | target 60 dB | | 59.09 | | `make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, extracted (59.06 dB on the last release's tree) |
| SNDR of the model, schematic arrays | at least 56 dB | 59.80 | 59.25 | 59.02 | `model`, block runs with the arrays and drivers as schematics, on the tree before the offset trim |
| SNDR of the model, drawn arrays, 1024 frames with comparator noise | at least 56 dB | 59.80 | 59.10 | 59.35 | `model`, parameters from block runs on the extracted blocks |
| ENOB of the model | | 9.64 | 9.53 | 9.57 | `model` |
| model against transistor codes at the eight inputs | at most 1 LSB | 0 | 0 | 0 | `agreement`, extracted |
| DNL, worst of nominal and 5 mismatch samples | reported | -0.11 / +0.05 | | | `make linearity`, model on a slow ramp |
| INL, best fit, worst of the same runs | reported | 0.36 | | | `make linearity` |
| register bench failures, unknown outputs after reset | 0 | 0, 0 | | | `logic`, RTL in Icarus around the model |
| register routing violations, derate | 0, at least 5 % | 0, 5 % | | | `flow`, stock OpenROAD flow on sky130hd |
| register setup / hold slack, slow corner (ns) | at least 0 | 1.41 / 0.88 | | | `flow`, ss_n40C_1v60, routed |
| register setup / hold slack, fast corner (ns) | at least 0 | 3.74 / 0.096 | | | `flow`, ff_n40C_1v95, routed |
| trim step per code (mV) | reported | 0.411 | 0.348 | 0.518 | `trim_range`, extracted |
| trim range each way, up / down (mV) | at least 10 (project) | 12.8 / 13.1 | 10.8 / 11.1 | 16.0 / 16.6 | `trim_range`, extracted |
| residual offset with 3 mV inserted, + / - (mV) | within 0.5 (project) | -0.01 / 0.28 | 0.24 / 0.26 | 0.38 / 0.22 | `trim_inserted`, extracted, seeded noise |
| residual offset over 30 mismatch samples, 3 sigma (mV) | within 0.5 (project) | -0.39 / +0.47 | | | `trim`, extracted, seeded noise |
| residual offset over 200 model draws, 3 sigma (mV) | | -0.39 / +0.40 | -0.39 / +0.32 | -0.50 / +0.46 | `make calibration`, model on block runs of the extracted blocks |
| shorting switch on-resistance, worst of -40, 27, 125 C (kohm) | at most 5 (project) | 0.81 | 4.04 | 0.47 | `short_switch`, schematic |
| shorting switch leakage, worst of -40, 27, 125 C (nA) | at most 0.5 (project) | 0.047 | 0.27 | 0.029 | `short_switch`, schematic |

The front-end transfer misses its 0.25 LSB target at every corner and is recorded as out of reach after three attempts, and the transistor sine misses its 60 dB target at slow_cold, both from the sampling switches' charge at the hold. The attempts, the sine runs, the linearity record, the crossing table and the schematic against extracted figures are in `doc/design_notes.md`, and open items are listed in `signoff/pending`. The review findings and the runs that cover them are in `doc/design_review.rst`.

The drawn comparator, with its offset trim and shorting switch, is 59.95 by 54.13 um, the array 115.6 by 123.6 um and the driver row 113.2 by 18.0 um. Each passes the kit's KLayout and Magic DRC and matches its schematic in LVS (`signoff run` on `signoff/comparator.toml`, `signoff/cdac.toml` and `signoff/dac_driver.toml`).

![drawn comparator](doc/sar_comparator.png)

![drawn capacitor array](doc/sar_cdac.png)

## Interface

| pin | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog core and register |
| VREF | supply | 1.0 V | DAC reference, driven through 10 ohm in the testbenches |
| IBIAS | input | 20 uA into the pin | sunk by the bias mirror's diode |
| VINP, VINN | input | 0.4 to 1.4 V each, 0.9 V common mode | differential full scale plus or minus 0.93 to 0.96 V over the corners |
| CLK | input | 16 MHz | 16 cycles a conversion |
| RST_N | input | active low | clears the register and parks the DAC at the start code |
| DOUT[9:0], DVALID | output | VDD logic | straight binary, about 512 at zero differential input, 0 and 1023 at and beyond the full scale |
| CAL | input | VDD logic | a rising edge requests an offset calibration, taken through two flip-flops |
| TRIM[5:0] | output | VDD logic | comparator trim code in use, offset binary, 32 the middle |

The full scale is VREF times the top-plate attenuation, over one plus the sampler's injection gain, measured as half the input span of 1024 codes on the line fitted to the eight DC codes (`full_scale_v` of `converter`, extracted whole core): 0.943 V at tt, 0.956 V at slow_cold and 0.931 V at fast_hot. A differential input beyond it reads 0 or 1023, so a 2 V peak-to-peak sine reaches both ends of the code range at every corner.

## Conversion frame

| cycles | operation |
|---|---|
| 0 to 3 | `sample` high, both top plates track, bottom plates at the start code (bit 9 at VREF) |
| 4 to 13 | one bit a cycle: the DAC settles in the high half, the latch decides in the low half |
| 14 | DOUT updated, DVALID high |
| 15 | spare |

The latch clock is `comp_clk` = CLK OR NOT decide, high for reset.

## Offset calibration

After reset, and after a rising CAL once the frame in progress is done, the register runs three calibration frames with `sample` low and DVALID low. In cycles 0 to 3 of each a low-threshold transmission gate shorts the two top plates, with the bottom plates at the start code. The first two frames search the 6-bit trim code of a current DAC in the preamp from its MSB, each bit by a majority of three decisions. The third adds half a trim step to the code c found and takes nine decisions to keep c or c + 1, whichever is nearer. Conversion then resumes with the code held on TRIM[5:0]. The step is about 0.41 mV at tt, and the range is more than 10 mV each way at every corner. The step grows with temperature, so the host should calibrate again after a temperature change, as the datasheet says.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, with the parents `sar_comparator` and `sar_analog`; `sar_cdac.sp` is generated by `cells/gen_cdac.py` |
| `layout/` | the klayout.db scripts that draw `sar_sampler`, `sar_cdac`, `sar_dac_driver`, `sar_comparator` and `sar_bias`, the assembly of the whole core `sar_analog.py`, their shared shapes and output module `drawing.py`, and the script for their pictures |
| `rtl/` | the register, its self-checking testbench, calibration testbench and reset test, and its Yosys script |
| `model/` | the real-number model of the analog core and the top that runs it with the register |
| `flow/` | the register's configuration and constraints for the stock OpenROAD flow on sky130hd |
| `benches/` | ngspice testbenches, their post-processing scripts and the co-simulation wrapper |
| `urbolt/` | Python: gm/ID sweep and sizing, waveform readers and measurements, the model and register benches, the datasheet's table and curves |
| `doc/` | datasheet, design review, design notes, the gm/ID sizing table and curves, the model page |
| `signoff/` | sign-off configurations (`urbolt.toml` for the converter, `core.toml` for the drawn core, and `sampler.toml`, `cdac.toml`, `dac_driver.toml`, `comparator.toml` and `bias.toml` for the drawn blocks), the locked limits, the open list and the recorded attempts of a row out of reach |
| `sine/`, `crossings/`, `linearity/` | configurations for the long transistor sine, the crossing corners and the model's slow ramp, run outside CI |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Running

The main job converts the eight DC inputs at the typical corner with the co-simulated register:

```
make convert
```

The tests (Python measurement tests, and the generated array netlist and sizing table against their generators):

```
make test
```

Both install the pinned Python packages of `requirements.txt` first.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws every block and assembles the core into `build/layout/`, whose extractions the benches then simulate |
| `make core-png`, `make layout-png`, `make cdac-png` | redraw `doc/sar_analog.png`, `doc/sar_comparator.png` and `doc/sar_cdac.png` from those layouts |
| `make sine CORNER=tt FRAMES=128` | the whole converter on transistors with a coherent 1.8 V pp sine, printing SNDR, SFDR, THD, HD3 and the code range; `SEGMENT=128` splits a longer record into segments that run at once |
| `make crossings BENCH=preamp` | one bench at every crossing corner of `crossings/urbolt.toml` (`-j2` runs two at once) |
| `make gmid` | reruns the device sweeps and rewrites the sizing table and curves in `doc/gmid/` |
| `make model-sine CORNER=tt` | the model with its noise off on the 128-frame record of `make sine`, compared with the transistor codes of that corner |
| `make model-mismatch` | the `model` bench at tt on five seeded mismatch samples, printing the SNDR of each |
| `make amplitude` | the model at every corner on one set of block runs a corner, from -60 dB of the 1.8 V pp sine up to 2 V pp, writing the datasheet's amplitude table and `doc/datasheet_amplitude.png` (`WORKERS=N` holds each corner to N runs at once) |
| `make linearity` | the model on a slow ramp at tt, nominal and on five seeded mismatch samples, printing DNL, INL and missing codes and drawing `doc/datasheet_linearity.png` |
| `make calibration` | the model's offset calibration over 200 seeded offsets at tt, slow_cold and fast_hot, and its drift from 27 C to -40 and 125 C, from block runs at each corner (`WORKERS=2` holds each corner to two ngspice runs at once, `SCHEMATIC=1` simulates the schematics) |
| `make logic` | the register's self-checking testbench, calibration testbench and reset test in Icarus |
| `make flow` | the register through the stock OpenROAD flow, printing routing violations and the slack at the slow and fast corners |
| `make datasheet` | writes the electrical table of `doc/datasheet.md` and its curves from the last `signoff run signoff/urbolt.toml`, the model's runs in it and the 1024-frame transistor sine |

## Tools

The project needs ngspice 45 with the Icarus co-simulation bridge, Icarus Verilog, Yosys, KLayout with its Python module (`PYTHON_EXE`), Magic and Netgen, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with the packages of `requirements.txt`, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off tool that judges the specification's rows and the drawn blocks. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Python packages, builds the register's co-simulation image and gate netlist and the layouts, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints the open list.
