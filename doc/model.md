# Real-number model

The behavioural model is not built yet. This page holds the rules it must follow, so that the block runs it will take its parameters from are set up to suit it.

## Parameters

Every parameter comes from a block run at the same corner as the model run, made by the model's own `command` bench through the sign-off header and netlist.

| parameter | source run | note |
|---|---|---|
| input seen at balance | `front_end` | residual curve, see below |
| tracking of each side | `sampler` | Ron(V) for a first-order lag, or its measured harmonics |
| DAC weights with top-plate attenuation | `sar_cdac` with the full top-plate load | |
| comparator offset | `comparator_offset` search | |
| comparator noise | `comparator_noise` | an estimate from `.noise`, and reported as one |
| comparator delay against overdrive | `comparator_delay` at several overdrives | |

## Input seen at balance

The charge frozen on the top plates at the hold is returned to them in a way that depends on the input, so the input that the comparator sees at its last decision is not a straight copy of the held one. The preamp now holds its tail off while tracking, which leaves its own share at 0.006 to 0.008 LSB (`gate_charge`), and the rest is the sampling switches' channel charge at the hold, 0.33 to 0.43 LSB from a straight line over the three corners.

The `front_end` bench holds 37 inputs over +-0.9 V, sets the DAC to the state of each input's last decision and writes `front_end_residual.txt` in its run folder, with the input, the input seen at balance and its departure from the fitted line in LSB. The model applies that departure, interpolated in the input, as an input-dependent offset ahead of its DAC, and the gain and offset of the fitted line as the held transfer.
