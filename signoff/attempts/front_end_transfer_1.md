# Front-end transfer at balance, attempt 1

Change: the preamp tail is pulled to VDD by a small pfet while `sample` is high and released a few nanoseconds after it falls, so the pair is off when the held charge is frozen and its gate charge is linear in the input.

Result (`signoff sim signoff/urbolt.toml front_end`, schematic sampler, arrays and comparator): 0.40 LSB at tt, 0.28 at slow_cold, 0.47 at fast_hot, against 0.25 LSB. The first cut, with the tail on at the hold, read about 0.7 LSB at tt.

Probes on the same circuit at tt: without the sampler's dummies 0.32, switch and dummy junction areas at zero 0.44, 1 pF on each sampler input 0.34, switches and dummies at half width 0.13 LSB.
