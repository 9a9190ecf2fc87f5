# Corners

The locked corners (tt; ss_hot 1.71 V, 85 °C, R and C high; ss_cold 1.71 V, 0 °C, R and C high;
ff_cold 1.89 V, 0 °C, R and C low) are judged in CI by `signoff/rxafe.toml`. The crossings that
they leave out are run once, outside CI, by `make crossed`, which is `signoff run -j 4
corners/crossed.toml` with its results in `build/signoff/corners/`. In both the TIA is extracted
from its layout and the other blocks are schematics.

## Crossed corners

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ff_hot_rchigh | ff | 1.71 V | 85 °C | high |
| ss_cold_rclow | ss | 1.71 V | 0 °C | low |
| ff_cold_rchigh | ff | 1.89 V | 0 °C | high |
| tt_1v71 | tt | 1.71 V | 27 °C | typical |
| tt_1v89 | tt | 1.89 V | 27 °C | typical |

Each block has its shortest bench, and the chain runs its PRBS7 eye at every crossing:

| bench | deck | what it shows |
|---|---|---|
| `tia_block` | `bench/blocks/tia_block.sp` | the TIA with the photodiode model into LA1: Z_T, bandwidth, R_in, power, operating point |
| `la_block` | `bench/blocks/la_block.sp` | four LA stages into the buffer and the CDR load: stage, LA and buffer gain and bandwidth, buffer swing |
| `ocl_loop`, `ocl_fast`, `ocl_cm` | `bench/ocl_loop.sp`, `rxmeas/loopbench.py` | the offset loop's gain, crossover (the chain's high-pass corner) and phase margins of its three loops |
| `bias_block` | `bench/blocks/bias_block.sp` | the bias legs against the 50 µA reference and their settling after EN |
| `eye` | `bench/eye.sp` | PRBS7 at 1 Gb/s and 20 µA pp: bit errors, opening and jitter |

The limits are the architecture's block budgets and the specification's chain rows.

### Results

From `make crossed` (extracted TIA, other blocks schematic), with the offset loop as mended below
and the noise-bandwidth capacitor across LA1's outputs. Its verdict is PASS. The three offset-loop
rows come from a second `make crossed` on commit 1958101, after the loop's second pole moved to
about 2 MHz and its fast-acquisition resistor doubled (design notes, offset loop), also PASS, as
does its jitter row (0.0003–0.0006 UI, 0.00056 UI at ff_hot_rchigh); the other rows below are from
the first run, and the second run's least and greatest value of each agrees with them to the
digits shown.

| row | limit | ff_hot_rchigh | ss_cold_rclow | ff_cold_rchigh | tt_1v71 | tt_1v89 | status |
|---|---|---|---|---|---|---|---|
| TIA Z_T, dBΩ | ≥ 61.6 | 68.61 | 65.49 | 68.62 | 67.21 | 67.38 | met |
| TIA bandwidth into LA1, MHz | ≥ 1300 | 1383 | 1903 | 1322 | 1676 | 1617 | met |
| TIA R_in, Ω | ≤ 50 | 24.5 | 16.0 | 16.7 | 17.5 | 15.1 | met |
| TIA power, mW | ≤ 10 | 4.00 | 4.65 | 5.13 | 4.26 | 5.45 | met |
| LA stage gain, dB | ≥ 7.96 | 8.58 | 8.25 | 9.69 | 8.96 | 9.10 | met |
| LA stage bandwidth, MHz | ≥ 4000 | 5559 | 6311 | 5855 | 5664 | 5700 | met |
| LA gain, dB | ≥ 30 | 34.31 | 32.91 | 38.73 | 35.79 | 36.39 | met |
| LA bandwidth, MHz | ≥ 1400 | 1460 | 1870 | 1551 | 1592 | 1601 | met |
| buffer bandwidth, MHz | ≥ 4000 | 10122 | 12768 | 10555 | 11188 | 11240 | met |
| buffer swing a side, mV pp | ≥ 300 | 470 | 335 | 468 | 399 | 411 | met |
| offset-loop phase margin, ° | ≥ 60 | 88.0 | 88.3 | 87.7 | 87.5 | 88.3 | met |
| offset-loop DC gain, dB | ≥ 54 | 65.3 | 62.9 | 72.0 | 67.2 | 67.2 | met |
| offset-loop crossover, kHz | 50–150 | 54.9 | 68.4 | 116.3 | 83.1 | 93.2 | met |
| fast-acquisition phase margin, ° | ≥ 45 | 97.4 | 90.1 | 78.9 | 90.9 | 92.7 | met |
| integrator common-mode phase margin, ° | ≥ 45 | 76.0 | 63.7 | 75.6 | 67.5 | 75.9 | met |
| worst bias leg, % | ≤ 2 | 0.52 | 0.80 | 0.72 | 0.24 | 0.76 | met |
| bias settling after EN, µs | ≤ 1 | 0.133 | 0.138 | 0.132 | 0.136 | 0.133 | met |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| eye opening, % | ≥ 60 | 100 | 100 | 100 | 100 | 100 | met |
| jitter, UI | ≤ 0.2 | 0.0006 | 0.0004 | 0.0004 | 0.0003 | 0.0004 | met |

The limits are the architecture's block budgets, with the LA's share of the bandwidth split at
1.4 GHz instead of 1.7 GHz (design notes: the chain's noise bandwidth is set in LA1), and the
specification's chain rows.

### Failures and what was done

| corner | bench | failure | cause | done |
|---|---|---|---|---|
| ff_cold_rchigh | `ocl_loop` | crossover 218 kHz against 50–150 kHz, first `make crossed` (schematic) | the chain's gain is highest there and the triode-pfet R_f lowest | R_f in poly (design notes); 115 kHz; kept in CI as `offset_loop_corner` in `signoff/crossed.toml` |
| ff_cold_rchigh | `ocl_fast` | 17.6° of phase margin, 1.5 dB of gain margin (a nine-corner scratch run, schematic) | the fast-acquisition pfet follows the same overdrive as R_f | a switch and a poly resistor; 67.5°; kept in CI as `offset_loop_fast_stability` in `signoff/crossed.toml` |
| every crossing but ss_cold_rclow, and tt | `tia_block` | bandwidth into LA1 1030–1204 MHz against the 1.3 GHz budget, on the schematic TIA | the schematic's single-finger drain areas and 20 fF output wire loads, with LA1's input pair as the output pole | met once the extracted TIA replaced the schematic: 1322–1903 MHz |
| ff_hot_rchigh, ff_cold_rchigh, tt_1v71, tt_1v89 | `la_block` | LA bandwidth 1460–1601 MHz against the plan's 1.7 GHz, after the noise-bandwidth capacitor went into LA1 | the capacitor's pole is in the LA by design | the bandwidth split moved to TIA 1.3, LA 1.4, buffer 4 GHz (design notes); the chain's bandwidth row holds at 866 MHz at ss_cold |

The eye held at every crossing in every run. The chain's peaking over its whole sweep (own row
`chain_peaking` of `signoff/rxafe.toml`) is judged at the locked corners only: `make crossed` runs
block benches and the eye, not the chain's `ac`.

## Mismatch at the locked corners

From `signoff run signoff/rxafe.toml` (extracted TIA, other blocks schematic): the locked offset
row (30 samples at tt), the own row `offset_corners` (10 samples at each locked corner, the first
ten of the 30 at tt) and the own row `function_mismatch` (PRBS7 bit errors in 10 samples at
ff_cold, with the offset row's seeds there). The verdict is OPEN, on the model rows alone.

| corner | offset, mean − 3σ … mean + 3σ | correction `icorr_ua` over the samples | range `icorr_range_ua` | largest share `icorr_pct` | PRBS7 errors |
|---|---|---|---|---|---|
| tt, 30 samples | −2.08 … 3.56 mV | 8.5 … 34.6 µA | 76.9 … 82.6 µA | 42.6 % | |
| tt, first 10 | −1.62 … 3.45 mV | 9.2 … 28.7 µA | 77.0 … 82.6 µA | 36.5 % | |
| ss_hot | −1.53 … 3.51 mV | 9.8 … 24.7 µA | 75.4 … 80.3 µA | 32.1 % | |
| ss_cold | −1.61 … 3.17 mV | 10.6 … 25.0 µA | 74.1 … 79.7 µA | 33.0 % | |
| ff_cold | −1.71 … 3.56 mV | 7.4 … 33.3 µA | 79.0 … 85.0 µA | 41.2 % | 0 in each of 10 |

The `offset` bench reads each side of the correction pair across its degeneration resistor at the
end of the run, scaled by a replica of that resistor in the same run (four units, so half a unit's
mismatch). The range is the pair's current in two more operating points of the same sample, with
80 µA more and 80 µA less mean photocurrent, which drive the loop into its limit on each side
wherever that lies; the output then sits at its limited swing (335–489 mV). Every sample corrects in the positive direction, about 16 µA of it for the
mean photocurrent. The largest correction is 34.6 µA of 81.2 µA (tt, sample 13); among the ten
samples a corner it is 33.3 µA of 80.7 µA (ff_cold, sample 10).
