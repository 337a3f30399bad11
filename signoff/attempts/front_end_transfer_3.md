# Front-end transfer at balance, attempt 3

Change: as attempt 2, with the preamp's tail released after the sampling switches have opened at every corner (three-inverter delay from `sample`).

Result (`signoff run signoff/urbolt.toml`, schematic sampler and arrays, extracted comparator): 0.33 LSB at tt, 0.34 at slow_cold, 0.43 at fast_hot, against 0.25 LSB.

Analysis: the departure is largest at the ends of the range and opposite in sign to the middle, the shape of a channel charge that loses slope where each switch device stops conducting at the hold. Most of it is the main switches' channel charge. Half-width switches cut it threefold (0.13 LSB), but double the on-resistance and miss the tracking row at slow_cold, where the present widths leave -67.8 dBc against -66 dBc.
