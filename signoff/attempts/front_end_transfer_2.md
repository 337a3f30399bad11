# Front-end transfer at balance, attempt 2

Change: the sampler's wells are switched (each switch's body follows its input while tracking and returns to its rail before the gates open), with the nfet at 16 um, the pfet at 100 um and the nfet dummy at 0.75 of half width.

Result (`signoff sim signoff/urbolt.toml front_end --corner tt`, schematic sampler and arrays, extracted comparator): 0.36 LSB at tt, against 0.25 LSB.
