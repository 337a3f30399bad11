# Real-number model

The model `model/sar_adc_model.sv` is a SystemVerilog module with real-valued inputs that stands where `sar_analog` stands, so the register `rtl/sar_logic.sv` drives it exactly as it drives the transistors. Every measured number in it is read at run time from a parameter file, and the `model` and `agreement` benches write that file from block runs made at the same corner, through the sign-off header and netlist, with the drawn comparator, arrays and drivers extracted.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| `vinp`, `vinn` | input | real | input voltages at the source side of the sampling switches (V), each driven through the source's 1 kohm |
| `sample` | input | logic | high while the top plates track |
| `comp_clk` | input | logic | latch clock, high for reset, decides on its falling edge |
| `cal_short` | input | logic | shorting switch between the top plates, closed when high |
| `trim[5:0]` | input | logic | comparator offset trim code, offset binary, 32 the middle |
| `trim_half` | input | logic | adds half a trim step, for the last step of the calibration |
| `dp[9:0]`, `dn[9:0]` | input | logic | bottom-plate controls of the P and N arrays, 1 for VREF |
| `comp` | output | logic | the SR latch output, 1 when `top_p` was above `top_n` |

## Equations

While `sample` is high, each top plate follows its input through a first-order lag whose time constant depends on the plate voltage:

    dv/dt = (vin - v) / tau(v),    tau(v) = (1 kohm + Ron(v)) C

The model steps this every 1 ns with the exact solution for an input that is a straight ramp over the step, which is within a microvolt of the sine at 491 kHz. When `sample` falls, the tracked difference `x = vp - vn` becomes the held difference through the front end's transfer at balance:

    h = g x + b + r(x)

Here `g` and `b` are the fitted line and `r(x)` is the departure from it, interpolated between the measured holds and held constant past the outer ones. The DAC then moves the plate difference from its start code `s` (bit 9 at VREF, the rest at VSS) by its measured weights:

    d = h + VREF sum_k [ wp_k (dp_k - s_k) - wn_k (dn_k - s_k) ]

The drivers do not invert, so a control at 1 puts its bottom plates at VREF. At each falling edge of `comp_clk` the comparator decides on

    e = d - Vos + sigma n

where `Vos` is the comparator's threshold, `sigma` its noise and `n` a seeded unit Gaussian draw. The threshold is the untrimmed offset less the trim's shift at the code on `trim`:

    Vos = Voff - S(c) - trim_half Sh

`S(c)` is interpolated linearly in the code between the measured codes, and `Sh` is the measured half step. The decision is `e > 0`, and it reaches `comp` after the delay at overdrive `|e|`, interpolated in the log of the overdrive. Below the smallest measured overdrive the delay is extended in log(overdrive), as a regenerative latch behaves, along the line through the table's end points, and above the largest it is held. A delay of 31.25 ns or more (the low half of the clock) leaves the decision unresolved, and `comp` keeps its last value, as the SR latch does.

Gain error is not a parameter. It follows from `g` and the weights, and the `model` bench reports it.

## Parameters

| name in the file | meaning | source run |
|---|---|---|
| `vref` | reference (V) | the corner's `vref` |
| `tau_p`, `tau_n` | plate voltage (V) and tracking time constant (s), one line a point | `sampler`, the coherent sine on the sampler and arrays |
| `held_gain`, `held_offset` | fitted line of the held difference against the input (V/V, V) | `front_end`, the 37 holds at balance |
| `residual` | input difference (V) and departure from the line (V), one line a hold | `front_end`, the same holds |
| `weight_p`, `weight_n` | bit and its top-plate weight (V/V), attenuation included | `dac_weights`, the carries of each side |
| `offset` | systematic offset (V) | `comparator_offset`, the search with nominal matching |
| `noise` | rms noise (V) | `comparator_noise`, a `.noise` estimate, with nominal matching in a mismatch sample |
| `delay` | overdrive past the offset (V) and delay (s), one line a point | `comparator_delay` at overdrives of 0.1 to 100 mV |
| `trim_shift` | trim code and the offset shift there (V), one line a code, codes 0 and 63 at least | `comparator_offset` at codes 0, 32 and 63 |
| `trim_half_shift` | offset shift of `trim_half` (V) | `comparator_offset` at code 32 with `trim_half` high |

A line starting with `#` is a comment. A missing, repeated or unknown name, a value that is not a number, a table that does not rise, a trim table without both end codes, a half step outside one mean step, or a missing file stops the model with `$fatal`, and so does an unknown trim line at a decision. `tests/cases/model_ideal.params` is an ideal core (binary weights without attenuation, no offset, noise or residual, 1 ns decisions, and a trim of 0.4 mV a step), which gives the ideal codes.

### How the block runs are read

The tracking time constant is fitted from the `sampler` bench's sine, not from its DC sweep of Ron, because the sweep is not written out and the fit gives `(1 kohm + Ron(v)) C` directly, with the plate capacitance of the corner. We fit `tau` as a fourth-order polynomial in the plate voltage to `(vin - v) = tau(v) dv/dt` over one period, and tabulate it from 0.4 to 1.4 V.

The DAC weights come from carries rather than from single steps. `benches/dac_weights.sp` samples one side's plate with bit k at VREF and the bits below it at VSS, then swaps them, which moves the plate difference by the lower bits' weight less bit k's, about one LSB. Each weight then follows from those below it, starting from bit 0. The plate stays within a few LSB of 0.9 V, where every close decision is made, while a single 0.5 V step of bit 9 reads the weight about 0.8 % high because the plate's parasitics are not linear over that swing. That error alone gives the MSB transition about 4 LSB too much and costs the model 6 dB. The runs go through the converter's own `sar_analog` wiring, so a fault in it or in `sar_cdac` shows in the weights.

The front end's held difference is taken from the `front_end` holds with the model's own weights. It is the plate difference at balance less what the measured weights put on the plates for the state the DAC is in. The `front_end` post script scales an ideal binary DAC by the attenuation of a bit 9 step instead, and using its `seen_v` with the measured weights would count the attenuation twice. The fitted line of this held difference is the held transfer, and the departure from it is `r(x)`, at most 0.61 mV at tt.

The delay deck is run once the offset search has finished, centred on the offset it found, so one decision sees the offset plus the overdrive and the other the offset less it, each after 50 mV of the other sign. Each decision is tabulated at its overdrive past the offset, which is the requested one to within the search's resolution. Where an input does not clear the offset, that decision keeps the sign of the one before it and has no edge, and it is left out. The two edges differ, so the table takes at each overdrive the slowest delay measured there or at any larger overdrive.

In a mismatch sample every block run draws its own devices and MIM units, so the weights, the held curve, the offset and the delays are the sample's. The noise deck is the exception. It times a copy of the latch on a 1 mV input, which a drawn offset can overturn, so its estimate is made with nominal matching.

## Running

Both benches run their blocks at the corner, at most three ngspice runs at once, each in its own folder under the run folder, then compile the model with the register and `model/sar_adc_model_top.sv` in Icarus:

```
signoff sim signoff/urbolt.toml model --corner tt
signoff sim signoff/urbolt.toml agreement --corner tt
```

`model` converts 1024 frames of a 1.8 V pp differential sine at 503/1024 MHz with the noise on and a fixed seed (the sample's seed in a mismatch run). It prints SNDR, SFDR, THD, HD3, ENOB and the gain error of the fundamental, and the comparator noise estimate it used. Its run folder keeps `model.params`, `model_codes.txt` (one code a line, frame order) and `delay_overdrive.txt`. `--at frames=N --at cycles=M --at noise=0` changes the record and turns the noise off, and `--at workers=N` sets how many block runs go at once (also in `agreement`).

`agreement` also runs the converter deck with the co-simulated register and the converter's post script, then the model at the same eight DC inputs, and prints both sets of codes and their largest difference. The model's noise is off there, because the transistors are noise-free in a transient.

| target | what it does |
|---|---|
| `make model-sine CORNER=tt` | the model without noise on the 128-frame, 63-cycle record of `make sine`, with both sets of figures side by side |
| `make model-mismatch` | the `model` bench on five seeded mismatch samples at tt, printing each SNDR |
| `make linearity` | the `linearity` bench of `linearity/urbolt.toml` (`python3 -m urbolt.model ramp`) nominal and on five seeded mismatch samples at tt, then DNL, INL and missing codes of each run with `urbolt/linearity.py` |

The ramp runs the same block runs as `model`, then converts 20480 frames of a differential input rising from -1.0 to +1.0 V with the noise off, about 19 frames a code. The histogram leaves out codes 0 and 1023, which take the overrange, and a record with fewer than 16 hits a code is refused.

The model also runs on its own with a parameter file:

```
iverilog -g2012 -o build/model/top.vvp rtl/sar_logic.sv model/sar_adc_model.sv model/sar_adc_model_top.sv
vvp -n build/model/top.vvp +model_params=tests/cases/model_ideal.params +frames=1024 +cycles=503 +codes=build/model/codes.txt
```

| plusarg | module | meaning |
|---|---|---|
| `+model_params=PATH` | model | parameter file, required |
| `+model_seed=N` | model | noise seed, 1 by default |
| `+model_noise=0` | model | noise off |
| `+codes=PATH` | top | codes out, one a line |
| `+trim_code=PATH` | top | stop after calibration and write the trim code instead of converting |
| `+frames=N +cycles=M` | top | coherent sine of M periods in N frames |
| `+amplitude=A` | top | sine peak differential amplitude (V), 0.9 by default |
| `+inputs=PATH` | top | DC differential inputs instead, one a line, one a frame |
| `+ramp_from=V +ramp_to=V +frames=N` | top | a ramp of the differential input instead, over N frames |

## Trim and calibration

The comparator's offset is trimmed by a 6-bit current DAC in the preamp, and the register searches its code with the top plates shorted. The model carries both. While `cal_short` is high the plates are equal, so the comparator sees its threshold alone. The plates meet at once rather than through the switch, because at most 5 kohm on 8 pF a side is a time constant of about 20 ns against the 250 ns that the switch is closed, which leaves far less than a tenth of a trim step. The `trim` bench checks that on the transistors. A hold while the plates are shorted also reads zero.

The trim shift is measured, not assumed. The block runs repeat the offset search of `comparator_offset` at codes 0 and 63 and at code 32 with `trim_half` high, beside the untrimmed search at code 32, each through the deck's `trim_code` and `trim_half` parameters. The shift at a code is the offset at code 32 less the offset there, so it rises with the code, and a run whose shifts do not rise fails. The four searches are one deck with other parameter values, so in a mismatch sample they run on the same draw and the sample's own offset cancels from the shifts. The `model` and `agreement` benches print the mean step (`trim_step_uv`), the half step and the two ends of the range, and `agreement` also prints the trim code that the model's calibration found.

After reset the register runs three calibration frames before it converts, so the top starts a DC input schedule at conversion frame 0, 3 us after the first clock edge, and a ramp starts there too. A sine runs from time zero as before. The top stops with `$fatal` if the first conversion frame does not start at 3.02 us, or if the plates were not shorted three times. Codes are still taken at `DVALID`.

### Calibration record

`make calibration` runs the `model` bench with `--at frames=0`, which stops at the parameter file, at tt, slow_cold and fast_hot, and at tt with `--at temp=-40` and `--at temp=125` (`python3 -m urbolt.calibration blocks`). Sign-off then exits with 1 because the sine rows print nothing, so each run is accepted only when those are its only complaints and its parameter file names the expected corner and temperature. `python3 -m urbolt.calibration record` then compiles the model and runs the register's calibration alone (`+trim_code`) for each draw. Each corner gets the same 200 offsets, drawn from a Gaussian of 2.87 mV sigma (the extracted untrimmed offset at tt) with generator seed 1 and added to the corner's own untrimmed offset. Every draw runs with the comparator noise of that corner and its own noise seed. Six named cases follow: 3 mV inserted each way on the nominal offset, offsets a quarter step inside each end of the range, and offsets one step past each end. The residual is the threshold left at the code found, `Voff - S(c)`. The record prints its mean, sigma, the 3 sigma span about the mean, the worst draw, and the counts beyond 0.5 mV and at an end code, and writes each draw to `residuals_<corner>.csv`.

For the drift, the codes found at tt and 27 C are read at -40 and 125 C with those temperatures' untrimmed offset and shift per code, and with each draw's mismatch part held. Each draw's residual is taken as straight in temperature between 27 C and each end. The drift alone is printed as its 3 sigma span at each end and per degree. The largest cooling and heating over which the 3 sigma span of the residual stays within 0.5 mV are printed, and the smaller is the temperature change after which the host must calibrate again. Where the span is past 0.5 mV already at 27 C, the record says that there is no such change.

| command | what it does |
|---|---|
| `make calibration` | the five block runs and the record, on the extracted comparator |
| `make calibration SCHEMATIC=1 WORKERS=2` | the same on the schematics, two ngspice runs at once |
| `python3 -m urbolt.calibration record FOLDER` | the record alone, from block runs already in FOLDER |
