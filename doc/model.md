# Real-number model

The behavioural model is not built yet. This page holds the rules it must follow, so that the block runs it will take its parameters from are set up to suit it.

## Parameters

Every parameter comes from a block run at the same corner as the model run, made by the model's own `command` bench through the sign-off header and netlist.

| parameter | source run | note |
|---|---|---|
| input transfer (gain, offset, cubic term) | sampler, both arrays and the biased preamp, from input to balanced decision | see below |
| Ron(V) of each side | `sampler` | first-order lag while tracking |
| DAC weights with top-plate attenuation | `sar_cdac` with the full top-plate load | |
| comparator offset | `comparator_offset` search | |
| comparator noise | `comparator_noise` | an estimate from `.noise`, and reported as one |
| comparator delay against overdrive | `comparator_delay` at several overdrives | |

## Input transfer at balance

The preamp pair loads the top plates with about 140 fF of gate a side. At a held full-scale input one device carries the whole tail and the other is off, while at the last decisions the pair is balanced, so the gate charge on the top plates changes nonlinearly between the hold and the decision. A held-voltage transfer, Ron(V) and constant DAC weights cannot show this.

The `gate_charge` bench measures the charge alone, on the biased preamp with a slow ramp of the held difference: 5.3 fC at tt after a straight-line fit, or 1.29 mV (0.66 LSB) differential on the 8.19 pF array of that corner, and 0.78 LSB at fast_hot where the array is smallest (schematic). The model's input transfer must therefore be fitted from the input to the balanced decision with the biased preamp connected: sample, switch the DAC back near balance, and record the residual on a fine input grid. The term is added to the noise and linearity budget next to the sampler's tracking distortion.
