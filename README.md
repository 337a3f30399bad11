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

trim_residual where: {'tt, 3sigma of 30 samples': 0.40148347596609496}
## Results

Every block is drawn by a klayout.db script in `layout/` and extracted: the sampler, the two capacitor arrays and their driver rows, the comparator (preamp with its offset trim, shorting switch, StrongARM and SR latch) and the bias. `layout/sar_analog.py` assembles them into the analog core, and the converter benches simulate one extraction of the whole core with its real wires. The block benches simulate their own block's extraction. The columns tt, slow_cold and fast_hot below come from the clean-clone CI run of `signoff run` on this tree (`signoff/urbolt.toml` and the configurations of the drawn blocks and core), except the rows that name a make target. The column with estimated wires gives the same figure from the last release, where the sampler and the bias were schematics and the wires between blocks were estimates. The same run's full table, with min, typ and max, is in the datasheet.

| figure | limit | tt | slow_cold | fast_hot | estimated wires, tt / slow_cold / fast_hot | source |
|---|---|---|---|---|---|---|
| rising steps of the eight DC codes | at least 7 of 7 | 7 | 7 | 7 | 7 / 7 / 7 | `converter`, whole core |
| codes from their best-fit line (LSB) | at most 2 LSB | 0.46 | 0.58 | 0.61 | 0.46 / 0.45 / 0.42 | `converter`, whole core, after calibration |
| codes with mismatch, worst of 5 samples (LSB) | at most 2 LSB (project) | 0.46 | | | 0.66 | `converter_mismatch`, whole core, after calibration |
| gain error | reported | 6.07 % | 4.62 % | 7.43 % | 4.83 / 3.59 / 6.12 % | `converter`, whole core |
| differential full scale (V) | at least 0.92 (project budget) | 0.943 | 0.956 | 0.931 | 0.954 / 0.965 / 0.942 | `converter` (`full_scale_v`), whole core |
| top-plate attenuation | reported | 0.9471 | 0.9601 | 0.9294 | 0.9599 / 0.9709 / 0.9445 | `front_end`, whole core |
| comparator noise (uV rms) | at most 300 uV rms | 150 | 125 | 188 | 150 / 125 / 188 | `comparator_noise`, schematic `.noise` estimate at trim code 32 |
| comparator delay at 1 mV (ns) | at most 4 ns, and 3 ns (project) | 1.06 | 2.38 | 0.81 | 1.06 / 2.36 / 0.81 | `comparator_delay`, extracted comparator |
| comparator offset sigma, untrimmed (mV) | at most 4 mV | 2.48 | | | 2.30 | `comparator_offset`, 30 samples at trim code 32, extracted comparator with the kit's mismatch |
| kickback at the top plates (uV) | at most 500 uV | 32.4 | 15.2 | 45.0 | 34.1 / 17.3 / 51.9 | `kickback`, whole core |
| power at 1 MS/s (mW) | at most 0.55 mW | 0.217 | | | 0.216 | `power`, whole core, register in the kit's cells written by Yosys `write_spice`, after calibration |
| front-end transfer at balance (LSB) | at most 0.25 LSB (project) | 0.20 | 0.25 | 0.33 | 0.35 / 0.33 / 0.39 | `front_end`, whole core |
| sampler tracking HD3 at 491 kHz (dBc) | at most -66 dBc (project) | -89.1 | -67.3 | -93.4 | -89.0 / -67.4 / -93.4 | `sampler`, extracted sampler on the extracted arrays |
| sampler hold feedthrough (%) | at most 0.05 % (project) | 0.0010 | 0.0064 | 0.0029 | 0.00001 / 0.0004 / 0.0015 | `sampler`, extracted sampler |
| sampler injection gain (%) | at most 1.5 % (project) | 0.21 | 0.14 | 0.10 | 0.47 / 0.29 / 0.48 | `sampler`, extracted sampler |
| sampler wells' lead over the gates (ns) | at least 0 (project) | 1.24 | 1.78 | 0.97 | | `sampler_wells` in `signoff/sampler.toml`, extracted sampler |
| bias tail over IBIAS at 0.2 V, -40 to 125 C | 2.7 to 3.3 (project) | 2.814 to 2.832 | 2.811 to 2.829 | 2.818 to 2.835 | | `bias` in `signoff/bias.toml`, extracted bias |
| worst coupling difference to the top plates (fF) | at most 0.5 fF (project) | 0.074 | | | | `core_coupling` in `signoff/core.toml`, extracted core |
| DAC driver settling time constant (ns) | at most 3.4 ns (project) | 1.79 | 2.71 | 1.37 | 1.79 / 2.71 / 1.37 | `dac_driver`, extracted driver and array |
| array's worst bit against the bits below it (LSB) | at most 0.25 LSB (project) | 0.050 | 0.041 | 0.061 | | `cdac`, extracted array alone |
| array's top plate to fixed nodes | at most 1.5 % (project) | 0.90 % | 0.74 % | 1.10 % | | `cdac`, extracted array alone |
| preamp gain | at least 2.7 V/V (project) | 3.01 | 2.85 | 2.99 | 3.01 / 2.85 / 2.99 | `preamp`, schematic preamp on the extracted bias |
| preamp tail current (uA) | 54 to 66 uA (project) | 57.1 | 55.7 | 58.1 | 57.1 / 55.7 / 58.1 | `preamp`, at each corner's temperature (the row also runs -40, 27 and 125 C at every corner) |
| sine SNDR, 128 frames, no device noise (dB) | target 60 dB | 60.12 | 59.29 | 60.99 | 60.05 / 58.39 / 60.66 | `make sine FRAMES=128 SEGMENT=64`, whole core, after calibration |
| sine HD3, 128 frames (dBc) | | -66.6 | -63.0 | -68.4 | -64.3 / -61.3 / -66.0 | `make sine`, whole core |
| sine lowest / highest code, 128 frames | none at 0 or 1023 | 24 / 1000 | 30 / 993 | 17 / 1006 | 29 / 994, 35 / 988, 23 / 1000 | `make sine`, whole core |
| sine SNDR, 1024 frames (dB) | target 60 dB | | 59.16 | | 59.09 at slow_cold | `make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, whole core, after calibration, codes 30 to 993 |
| SNDR of the model, 1024 frames with comparator noise (dB) | at least 56 dB | 60.48 | 60.04 | 59.63 | 59.80 / 59.10 / 59.35 | `model`, parameters from block runs on the extracted blocks and core |
| SNDR of the model at a 2.0 V pp input (dB) | reported | 32.96 | 35.51 | 30.98 | 34.98 / 37.96 / 32.78 | `make amplitude`, model; the input clips beyond the full scale |
| model against transistor codes at the eight inputs | at most 1 LSB | 0 | 0 | 0 | 0 / 0 / 0 | `agreement`, whole core |
| DNL, worst of nominal and 5 mismatch samples | reported | -0.10 / +0.06 | | | -0.11 / +0.05 | `make linearity`, model on a slow ramp, whole core |
| INL, best fit, worst of the same runs | reported | 0.27 | | | 0.36 | `make linearity`, whole core |
| register bench failures, unknown outputs after reset | 0 | 0, 0 | | | | `logic`, RTL in Icarus around the model |
| register routing violations, derate | 0, at least 5 % | 0, 5 % | | | | `flow`, stock OpenROAD flow on sky130hd |
| register setup / hold slack, slow corner (ns) | at least 0 | 1.41 / 0.88 | | | | `flow`, ss_n40C_1v60, routed |
| register setup / hold slack, fast corner (ns) | at least 0 | 3.74 / 0.096 | | | | `flow`, ff_n40C_1v95, routed |
| trim range each way, up / down (mV) | at least 10 (project) | 12.8 / 13.2 | 10.9 / 11.2 | 16.1 / 16.6 | 12.8 / 13.1, 10.8 / 11.1, 16.0 / 16.6 | `trim_range`, extracted comparator, sampler and bias |
| residual offset with 3 mV inserted, + / - (mV) | within 0.5 (project) | -0.07 / -0.15 | -0.15 / -0.05 | -0.22 / 0.13 | | `trim_inserted`, extracted blocks, seeded noise |
| residual offset over 30 mismatch samples, 3 sigma (mV) | within 0.5 (project) | -0.34 / +0.40 | | | -0.39 / +0.47 | `trim`, extracted blocks, seeded noise |
| residual offset over 200 model draws, 3 sigma (mV) | | -0.39 / +0.40 | -0.39 / +0.32 | -0.50 / +0.46 | | `make calibration` on the last release's blocks |
| shorting switch on-resistance, worst of -40, 27, 125 C (kohm) | at most 5 (project) | 0.81 | 4.04 | 0.47 | | `short_switch`, schematic switch |
| shorting switch leakage, worst of -40, 27, 125 C (nA) | at most 0.5 (project) | 0.047 | 0.267 | 0.029 | | `short_switch`, schematic switch |

The front-end transfer misses its 0.25 LSB target at fast_hot and is recorded as out of reach after three attempts, from the sampling switches' charge at the hold. The attempts, the sine runs, the linearity record, the crossing table and the schematic against extracted figures are in `doc/design_notes.md`, and open items are listed in `signoff/pending`. The review findings and the runs that cover them are in `doc/design_review.rst`.

sign-off marks a row "met on the schematic" when any cell its bench holds is simulated from its netlist. On the whole core that is left for the rows whose benches hold the comparator's noise estimate, which the specification takes from the schematic `.noise` (noise, the model's SNDR and its agreement, and the trim rows, whose seeded noise is sized from it), the power bench, which holds the register as the kit's standard cells, and the shorting switch's own bench.

The core is 339.4 by 153.6 um. The drawn comparator is 59.95 by 54.13 um, the array 115.6 by 123.6 um, the driver row 113.2 by 18.0 um, the sampler 57.3 by 38.9 um and the bias 25.0 by 17.0 um. Each passes the kit's KLayout and Magic DRC and matches its schematic in LVS (`signoff run` on `signoff/core.toml`, `comparator.toml`, `cdac.toml`, `dac_driver.toml`, `sampler.toml` and `bias.toml`).

![drawn analog core](doc/sar_analog.png)

![drawn comparator](doc/sar_comparator.png)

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
