# Laufold crossings record

The specification's ranges (supply 1.62 to 1.98 V, -20 to 85 C, the kit's process, resistor and capacitor
corners) cross in more ways than the four sign-off corners (tt; ss at 1.62 V, -20 C and 85 C with resistors and
capacitors high; ff at 1.98 V, 85 C with them low). Each block's shortest bench was run once, outside CI, at the
crossings that those corners leave out, from `signoff/crossings.toml` (`make crossings`):

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | -20 C | low |
| ss_hot_rc_low | ss | 1.62 V | 85 C | low |

Slow and cold at 1.62 V is the sign-off corner ss_cold itself. Every run below printed all of its figures and
no measure failed; nothing stopped working, so no crossing became a bench run of its own.

Runs: `signoff sim signoff/crossings.toml BENCH --out build/runs/crossings/BENCH`, 2026-12-22, at the commit
that added this record (the blocks as they stand after the clock generator's and the bias's repairs).

| bench | figure | ff_hot_1v62 | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|
| tgate | largest R_on, stage-1 input switch (kohm) | 8.95 | 4.91 | 19.07 | 14.17 |
| tgate | largest R_on, in-loop switch (kohm; plan at most 150) | 19.85 | 10.72 | 47.50 | 35.88 |
| tgate | stage-1 sampling time constant (ns; plan at most 20) | 0.90 | 0.49 | 1.91 | 1.42 |
| bitdrv | smallest break-before-make gap (ns) | 1.26 | 0.87 | 2.07 | 1.76 |
| bitdrv | reference or crossbar overlap (ns), logic errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| noc | smallest non-overlap (ns; plan at least 50) | 74.1 | 58.3 | 83.5 | 98.4 |
| noc | smallest early lead (ns) | 10.8 | 14.7 | 12.3 | 10.4 |
| noc | parked right, measure failures | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| bias | current into each OTA, each comparator (uA) | 0.635, 0.318 | 0.464, 0.232 | 0.565, 0.283 | 0.713, 0.357 |
| bias | start-up to 0.5 % (us; row bias_startup at most 3) | 1.89 | 2.19 | 1.94 | 1.92 |
| bias | BIAS_OK after PD falls (us) | 0.086 | 0.055 | 0.108 | 0.106 |
| bias | powered down (nA) | 2.77 | 3.80 | 0.065 | 0.144 |
| ota | DC gain (dB; row at least 55) | 65.5 | 68.0 | 66.2 | 65.8 |
| ota | phase margin, lowest load (deg; row at least 60) | 84.9 | 85.6 | 83.3 | 84.5 |
| ota | common-mode phase margin (deg; row at least 60) | 87.8 | 87.3 | 88.1 | 88.2 |
| ota | swing, P and N side (mV; plan +-300) | +325, -305 | +319, -293 | +312, -299 | +316, -296 |

The comparators, added on 2026-12-23 (`signoff sim signoff/crossings.toml cmp --corner C --out
build/runs/crossings/cmp_C`, one run each, the nominal sample: its offsets are the search's resolution, not
a mismatch figure), and the hold bench (`... hold ...`), at the commit that added those rows:

| bench | figure | ff_hot_1v62 | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|
| cmp | decision time at 1 mV, stage 1, later (ns) | 1.105, 1.003 | 0.622, 0.434 | 2.316, 2.112 | 1.628, 1.514 |
| cmp | slewing input after a full-scale decision: error against the sampled charge (mV; plan at most 4) | 0.125 | 0.125 | 0.625 | 0.375 |
| cmp | sampler lag, the model's tau(x) (ns) | 5.29 | 3.98 | 12.53 | 9.16 |
| cmp | current, stage 1 and later (uA) | 2.59, 1.47 | 1.99, 1.19 | 2.22, 1.24 | 2.85, 1.59 |
| cmp | leakage with no bias current, larger of the two (nA) | 73.8 | 171.0 | 38.6 | 51.1 |
| cmp | kickback on the held input, stage 1, later (mV) | 0.015, 0.005 | 0.032, 0.013 | 0.011, 0.003 | 0.013, 0.004 |
| cmp | measure failures, searches at a bound | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| hold | held decisions lost, wrong, changed while used (of 116) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
