# Urbolt

Urbolt is a 10-bit, 1 MS/s differential successive-approximation converter macro on SKY130 for sensor-interface channels. The input is sampled on the top plates of two binary MIM capacitor arrays of about 8 pF each, and the same arrays subtract the DAC estimate by switching their bottom plates between VREF and VSS in the conventional complementary sequence, which holds the top-plate common mode at 0.9 V. A static preamplifier ahead of a StrongARM latch makes each decision, a NAND SR latch holds it, and a SystemVerilog register on sky130_fd_sc_hd runs the 16-cycle frame. The preamplifier is sized by gm/ID from our own sweep of the kit's devices.

The datasheet for users of the macro, with its pins, frame timing, electrical table and curves, is [doc/datasheet.md](doc/datasheet.md).

```
 VINP --1k--+--[ TG sampler ]--+ topp --------------------+
            |                  |                          |
            |          [ CDAC P: 512 256 ... 1, dummy ]   +--[ preamp ]--[ StrongARM ]--[ SR latch ]-- q
            |                  |  bottom plates           |      ^              ^
 VINN --1k--+--[ TG sampler ]--+ topn --------------------+      |              |
                       ^       [ CDAC N ]                       tail         comp_clk
                       |          ^        ^                     |              |
                    sample    [ drivers VREF/VSS ]           [ mirror ]<-- IBIAS 20 uA
                       |          ^        ^
            CLK --> [ SAR register, sky130_fd_sc_hd ] --> DOUT[9:0], DVALID
```

## Results

The comparator (preamp, StrongARM and SR latch), the two capacitor arrays and their drivers are drawn by klayout.db scripts in `layout/` and extracted, and every converter bench simulates their extraction. The sampler and the bias are still schematics, joined to the drawn blocks through estimates of the wires between blocks. The figures below come from one `signoff run signoff/urbolt.toml` on this tree, except the columns marked schematic, which come from `signoff sim` of the same bench with the blocks named left as schematics, and the sine, which comes from `make sine`. The same run's full table, with min, typ and max, is in the datasheet.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| rising steps of the eight DC codes | at least 7 of 7 | 7 | 7 | 7 | `converter`, extracted |
| codes from their best-fit line, schematic arrays (LSB) | | 0.41 | 0.43 | 0.71 | `converter`, arrays and drivers as schematics |
| codes from their best-fit line, drawn arrays (LSB) | at most 2 LSB | 0.82 | 0.46 | 0.71 | `converter`, extracted |
| codes with mismatch, worst of 5 samples | at most 2 LSB (project) | 0.61 | | | `converter_mismatch`, extracted |
| gain error, schematic arrays | reported | 4.06 % | 2.90 % | 5.23 % | `converter`, arrays and drivers as schematics |
| gain error, drawn arrays | reported | 4.72 % | 3.40 % | 6.01 % | `converter`, extracted |
| top-plate attenuation, schematic arrays | reported | 0.9673 | 0.9777 | 0.9522 | `front_end`, arrays and drivers as schematics |
| top-plate attenuation, drawn arrays | reported | 0.9608 | 0.9717 | 0.9455 | `front_end`, extracted |
| comparator noise (uV rms) | at most 300 uV rms | 150 | 125 | 188 | `comparator_noise`, schematic `.noise` estimate |
| comparator delay at 1 mV, schematic | | 0.57 | 0.90 | 0.46 | `comparator_delay --schematic` (ns) |
| comparator delay at 1 mV, extracted (ns) | at most 4 ns, and 3 ns (project) | 1.06 | 2.43 | 0.81 | `comparator_delay`, extracted |
| comparator offset sigma | at most 4 mV | 2.06 | | | `comparator_offset`, 30 samples, extracted comparator with the kit's mismatch |
| kickback at the top plates, schematic | | 52.2 | 21.8 | 65.7 | `kickback --schematic` (uV) |
| kickback at the top plates, extracted (uV) | at most 500 uV | 35.2 | 17.4 | 52.2 | `kickback`, extracted |
| power at 1 MS/s | at most 0.55 mW | 0.186 | | | `power`, extracted, register in the kit's cells written by Yosys `write_spice` |
| front-end transfer at balance | at most 0.25 LSB (project) | 0.37 | 0.33 | 0.39 | `front_end`, extracted, schematic sampler |
| sampler tracking HD3 at 491 kHz | at most -66 dBc (project) | -89.0 | -67.4 | -93.4 | `sampler`, schematic sampler on the extracted arrays |
| sampler hold feedthrough | at most 0.05 % (project) | 0.0001 | 0.0005 | 0.0014 | `sampler`, schematic sampler on the extracted arrays |
| sampler injection gain | at most 1.5 % (project) | 0.47 | 0.29 | 0.48 | `sampler`, schematic sampler on the extracted arrays |
| DAC driver settling time constant (ns) | at most 3.4 ns (project) | 1.79 | 2.71 | 1.37 | `dac_driver`, extracted driver and array |
| array's worst bit against the bits below it (LSB) | at most 0.25 LSB (project) | 0.050 | 0.041 | 0.061 | `cdac`, extracted array alone |
| array's top plate to fixed nodes | at most 1.5 % (project) | 0.90 % | 0.74 % | 1.10 % | `cdac`, extracted array alone |
| preamp gain | at least 2.7 V/V (project) | 3.01 | 2.85 | 2.99 | `preamp`, schematic |
| preamp tail current | 54 to 66 uA (project) | 57.1 | 55.7 | 58.1 | `preamp`, schematic, at each corner's temperature (the row also runs -40, 27 and 125 C at every corner) |
| sine SNDR, 128 frames, no device noise, schematic arrays | target 60 dB | 60.28 | 59.27 | 59.33 | `make sine` on the last release's tree (first comparator drawing, schematic arrays) |
| sine SNDR, 128 frames, no device noise, drawn arrays | target 60 dB | 59.97 | 58.65 | 59.80 | `make sine`, extracted |
| sine HD3, 128 frames, drawn arrays | | -65.4 | -62.3 | -63.6 | `make sine` (dBc) |
| sine SNDR, 1024 frames, drawn arrays | target 60 dB | | 59.09 | | `make sine CORNER=slow_cold FRAMES=1024 SEGMENT=128`, extracted (59.06 dB on the last release's tree) |
| SNDR of the model, schematic arrays | at least 56 dB | 59.80 | 59.25 | 59.02 | `model`, block runs with the arrays and drivers as schematics |
| SNDR of the model, drawn arrays, 1024 frames with comparator noise | at least 56 dB | 59.98 | 59.17 | 59.14 | `model`, parameters from block runs on the extracted blocks |
| ENOB of the model | | 9.67 | 9.54 | 9.53 | `model` |
| model against transistor codes at the eight inputs | at most 1 LSB | 0 | 0 | 0 | `agreement`, extracted |
| DNL, worst of nominal and 5 mismatch samples | reported | -0.11 / +0.05 | | | `make linearity`, model on a slow ramp |
| INL, best fit, worst of the same runs | reported | 0.36 | | | `make linearity` |
| register bench failures, unknown outputs after reset | 0 | 0, 0 | | | `logic`, RTL in Icarus around the model |
| register routing violations, derate | 0, at least 5 % | 0, 5 % | | | `flow`, stock OpenROAD flow on sky130hd |
| register setup / hold slack, slow corner (ns) | at least 0 | 1.71 / 0.88 | | | `flow`, ss_n40C_1v60, routed |
| register setup / hold slack, fast corner (ns) | at least 0 | 3.83 / 0.098 | | | `flow`, ff_n40C_1v95, routed |

The front-end transfer misses its 0.25 LSB target at every corner and is recorded as out of reach after three attempts, and the transistor sine misses its 60 dB target at every corner, both from the sampling switches' charge at the hold. The attempts, the sine runs, the linearity record, the crossing table and the schematic against extracted figures are in `doc/design_notes.md`, and open items are listed in `signoff/pending`. The review findings and the runs that cover them are in `doc/design_review.rst`.

The drawn comparator is 48.9 by 49.2 um, the array 115.6 by 123.6 um and the driver row 113.2 by 18.0 um. Each passes the kit's KLayout and Magic DRC and matches its schematic in LVS (`signoff run` on `signoff/comparator.toml`, `signoff/cdac.toml` and `signoff/dac_driver.toml`).

![drawn comparator](doc/sar_comparator.png)

![drawn capacitor array](doc/sar_cdac.png)

## Interface

| pin | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog core and register |
| VREF | supply | 1.0 V | DAC reference, driven through 10 ohm in the testbenches |
| IBIAS | input | 20 uA into the pin | sunk by the bias mirror's diode |
| VINP, VINN | input | 0.4 to 1.4 V each, 0.9 V common mode | 2 V peak-to-peak differential range |
| CLK | input | 16 MHz | 16 cycles a conversion |
| RST_N | input | active low | clears the register and parks the DAC at the start code |
| DOUT[9:0], DVALID | output | VDD logic | straight binary, 0 at -VREF and 1023 at +VREF |

## Conversion frame

| cycles | operation |
|---|---|
| 0 to 3 | `sample` high, both top plates track, bottom plates at the start code (bit 9 at VREF) |
| 4 to 13 | one bit a cycle: the DAC settles in the high half, the latch decides in the low half |
| 14 | DOUT updated, DVALID high |
| 15 | spare |

The latch clock is `comp_clk` = CLK OR NOT decide, high for reset.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, with the parents `sar_comparator` and `sar_analog`; `sar_cdac.sp` is generated by `cells/gen_cdac.py` |
| `layout/` | the klayout.db scripts that draw `sar_comparator`, `sar_cdac` and `sar_dac_driver`, their shared shapes and output module `drawing.py`, and the script for their pictures |
| `rtl/` | the register, its self-checking testbench and reset test, and its Yosys script |
| `model/` | the real-number model of the analog core and the top that runs it with the register |
| `flow/` | the register's configuration and constraints for the stock OpenROAD flow on sky130hd |
| `benches/` | ngspice testbenches, their post-processing scripts and the co-simulation wrapper |
| `urbolt/` | Python: gm/ID sweep and sizing, waveform readers and measurements, the model and register benches, the datasheet's table and curves |
| `doc/` | datasheet, design review, design notes, the gm/ID sizing table and curves, the model page |
| `signoff/` | sign-off configurations (`urbolt.toml` for the converter, `comparator.toml`, `cdac.toml` and `dac_driver.toml` for the drawn blocks), the locked limits, the open list and the recorded attempts of a row out of reach |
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
| `make layout` | draws the comparator, the array and the driver row into `build/layout/`, whose extractions every converter bench then simulates |
| `make layout-png`, `make cdac-png` | redraw `doc/sar_comparator.png` and `doc/sar_cdac.png` from those layouts |
| `make sine CORNER=tt FRAMES=128` | the whole converter on transistors with a coherent 1.8 V pp sine, printing SNDR, SFDR, THD, HD3 and the code range; `SEGMENT=128` splits a longer record into segments that run at once |
| `make crossings BENCH=preamp` | one bench at every crossing corner of `crossings/urbolt.toml` (`-j2` runs two at once) |
| `make gmid` | reruns the device sweeps and rewrites the sizing table and curves in `doc/gmid/` |
| `make model-sine CORNER=tt` | the model with its noise off on the 128-frame record of `make sine`, compared with the transistor codes of that corner |
| `make model-mismatch` | the `model` bench at tt on five seeded mismatch samples, printing the SNDR of each |
| `make linearity` | the model on a slow ramp at tt, nominal and on five seeded mismatch samples, printing DNL, INL and missing codes and drawing `doc/datasheet_linearity.png` |
| `make logic` | the register's self-checking testbench and reset test in Icarus |
| `make flow` | the register through the stock OpenROAD flow, printing routing violations and the slack at the slow and fast corners |
| `make datasheet` | writes the electrical table of `doc/datasheet.md` and its curves from the last `signoff run signoff/urbolt.toml`, the model's runs in it and the 1024-frame transistor sine |

## Tools

The project needs ngspice 45 with the Icarus co-simulation bridge, Icarus Verilog, Yosys, KLayout with its Python module (`PYTHON_EXE`), Magic and Netgen, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with the packages of `requirements.txt`, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off tool that judges the specification's rows and the drawn blocks. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Python packages, builds the register's co-simulation image and gate netlist and the three layouts, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints the open list.
