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

The comparator (preamp, StrongARM and SR latch) is drawn by `layout/sar_comparator.py` and extracted, and every converter bench simulates its extraction. The sampler, arrays, drivers and bias are schematics with estimated wire loads. The figures below come from one `signoff run signoff/urbolt.toml` on this tree, except the schematic columns, which come from `signoff sim signoff/urbolt.toml BENCH --corner CORNER --schematic`, and the sine, which comes from `make sine`. The same run's full table, with min, typ and max, is in the datasheet.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| rising steps of the eight DC codes | at least 7 of 7 | 7 | 7 | 7 | `converter`, extracted comparator |
| codes from their best-fit line, schematic | | 0.45 | 0.61 | 0.61 | `converter --schematic` |
| codes from their best-fit line, extracted | at most 2 LSB | 0.43 | 0.61 | 0.41 | `converter`, extracted comparator |
| codes with mismatch, worst of 5 samples | at most 2 LSB (project) | 0.55 | | | `converter_mismatch`, extracted comparator |
| gain error | reported | 4.46 % | 3.20 % | 5.62 % | `converter`, extracted comparator |
| comparator noise (uV rms) | at most 300 uV rms | 150 | 125 | 188 | `comparator_noise`, schematic `.noise` estimate |
| comparator delay at 1 mV, schematic | | 0.57 | 0.90 | 0.46 | `comparator_delay --schematic` (ns) |
| comparator delay at 1 mV, extracted (ns) | at most 4 ns | 1.55 | 3.55 | 1.18 | `comparator_delay`, extracted |
| comparator offset sigma | at most 4 mV | 2.87 | | | `comparator_offset`, 30 samples, extracted comparator with the kit's mismatch |
| kickback at the top plates, schematic | | 42.6 | 20.8 | 62.9 | `kickback --schematic` (uV) |
| kickback at the top plates, extracted (uV) | at most 500 uV | 44.9 | 30.2 | 55.2 | `kickback`, extracted |
| power at 1 MS/s | at most 0.55 mW | 0.186 | | | `power`, extracted comparator, register in the kit's cells written by Yosys `write_spice` |
| front-end transfer at balance | at most 0.25 LSB (project) | 0.33 | 0.34 | 0.43 | `front_end`, extracted comparator |
| sampler tracking HD3 at 491 kHz | at most -66 dBc (project) | -88.8 | -67.8 | -93.7 | `sampler`, schematic |
| sampler hold feedthrough | at most 0.05 % (project) | 0.0002 | 0.0021 | 0.0025 | `sampler`, schematic |
| sampler injection gain | at most 1.5 % (project) | 0.48 | 0.29 | 0.49 | `sampler`, schematic |
| DAC driver settling time constant (ns) | at most 3.4 ns (project) | 1.51 | 2.45 | 1.09 | `dac_driver`, schematic |
| preamp gain | at least 2.7 V/V (project) | 3.01 | 2.85 | 2.99 | `preamp`, schematic |
| preamp tail current | 54 to 66 uA (project) | 57.1 | 55.7 | 58.1 | `preamp`, schematic, at each corner's temperature (the row also runs -40, 27 and 125 C at every corner) |
| sine SNDR, 128 frames, no device noise | target 60 dB | 60.28 | 59.27 | 59.33 | `make sine`, transistors with the extracted comparator |
| sine HD3, 128 frames | | -65.5 | -63.3 | -63.2 | `make sine` (dBc) |
| sine SNDR, 1024 frames | target 60 dB | | 59.06 | | `make sine FRAMES=1024 SEGMENT=128` |
| SNDR of the model, 1024 frames with comparator noise | at least 56 dB | 59.97 | 59.20 | 59.09 | `model`, parameters from block runs with the extracted comparator |
| ENOB of the model | | 9.67 | 9.54 | 9.52 | `model` |
| model SNDR less transistor SNDR, 128 frames, no noise | aim within 1.5 dB | +0.17 | +0.11 | +0.50 | `make model-sine` against `make sine` |
| model against transistor codes at the eight inputs | at most 1 LSB | 0 | 0 | 0 | `agreement`, extracted comparator |
| register bench failures, unknown outputs after reset | 0 | 0, 0 | | | `logic`, RTL in Icarus around the model |
| register routing violations, derate | 0, at least 5 % | 0, 5 % | | | `flow`, stock OpenROAD flow on sky130hd |
| register setup / hold slack, slow corner (ns) | at least 0 | 1.71 / 0.88 | | | `flow`, ss_n40C_1v60, routed |
| register setup / hold slack, fast corner (ns) | at least 0 | 3.83 / 0.098 | | | `flow`, ff_n40C_1v95, routed |

The front-end transfer misses its 0.25 LSB target at every corner after three recorded attempts, and the transistor sine misses its 60 dB target by about 0.7 dB at slow_cold and fast_hot, both from the sampling switches' charge at the hold. The 1024-frame sine at slow_cold and the crossing table are in the design notes. Open items are listed in `signoff/pending`, and the design failures, attempts and CPU times of each bench in `doc/design_notes.md`. The review findings and the runs that cover them are in `doc/design_review.rst`.

The drawn comparator is 65.4 by 49.2 um. It passes the kit's KLayout and Magic DRC and matches its schematic in LVS (`signoff run signoff/comparator.toml`).

![drawn comparator](doc/sar_comparator.png)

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
| `layout/` | the klayout.db script that draws `sar_comparator`, and the script for its picture |
| `rtl/` | the register, its self-checking testbench and reset test, and its Yosys script |
| `model/` | the real-number model of the analog core and the top that runs it with the register |
| `flow/` | the register's configuration and constraints for the stock OpenROAD flow on sky130hd |
| `benches/` | ngspice testbenches, their post-processing scripts and the co-simulation wrapper |
| `urbolt/` | Python: gm/ID sweep and sizing, waveform readers and measurements, the model and register benches, the datasheet's table and curves |
| `doc/` | datasheet, design review, design notes, the gm/ID sizing table and curves, the model page |
| `signoff/` | sign-off configurations (`urbolt.toml` for the converter, `comparator.toml` for the drawn comparator), the locked limits and the open list |
| `sine/`, `crossings/` | configurations for the long transistor sine and the crossing corners, run outside CI |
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
| `make layout` | draws the comparator into `build/layout/sar_comparator.gds`, which every converter bench then simulates extracted |
| `make layout-png` | redraws `doc/sar_comparator.png` from that layout |
| `make sine CORNER=tt FRAMES=128` | the whole converter on transistors with a coherent 1.8 V pp sine, printing SNDR, SFDR, THD, HD3 and the code range; `SEGMENT=128` splits a longer record into segments that run at once |
| `make crossings BENCH=preamp` | one bench at every crossing corner of `crossings/urbolt.toml` (`-j2` runs two at once) |
| `make gmid` | reruns the device sweeps and rewrites the sizing table and curves in `doc/gmid/` |
| `make model-sine CORNER=tt` | the model with its noise off on the 128-frame record of `make sine`, compared with the transistor codes of that corner |
| `make model-mismatch` | the `model` bench at tt on five seeded mismatch samples, printing the SNDR of each |
| `make logic` | the register's self-checking testbench and reset test in Icarus |
| `make flow` | the register through the stock OpenROAD flow, printing routing violations and the slack at the slow and fast corners |
| `make datasheet` | writes the electrical table of `doc/datasheet.md` and its curves from the last `signoff run signoff/urbolt.toml`, the model's runs in it and the 1024-frame transistor sine |

## Tools

The project needs ngspice 45 with the Icarus co-simulation bridge, Icarus Verilog, Yosys, KLayout with its Python module (`PYTHON_EXE`), Magic and Netgen, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with the packages of `requirements.txt`, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off tool that judges the specification's rows and the drawn comparator. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Python packages, builds the register's co-simulation image and gate netlist and the comparator layout, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints the open list.
