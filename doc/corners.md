# Corners

The locked corners (tt; ss_hot 1.71 V, 85 °C, R and C high; ss_cold 1.71 V, 0 °C, R and C high;
ff_cold 1.89 V, 0 °C, R and C low) are judged in CI by `signoff/rxafe.toml`. The crossings that
they leave out are run once, outside CI, by `make crossed`, which is `signoff run -j 4
corners/crossed.toml` with its results in `build/signoff/corners/`. Every block is the schematic in
both.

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

From `make crossed` (schematic), with the offset loop as mended below. Its verdict is FAIL, on
the TIA's bandwidth row alone.

| row | limit | ff_hot_rchigh | ss_cold_rclow | ff_cold_rchigh | tt_1v71 | tt_1v89 | status |
|---|---|---|---|---|---|---|---|
| TIA Z_T, dBΩ | ≥ 61.6 | 68.68 | 65.69 | 68.77 | 67.37 | 67.52 | met |
| TIA bandwidth into LA1, MHz | ≥ 1300 | 1030 | 1409 | 1040 | 1204 | 1192 | missed at four crossings |
| TIA R_in, Ω | ≤ 50 | 26.2 | 14.4 | 17.5 | 16.6 | 14.4 | met |
| TIA power, mW | ≤ 10 | 4.02 | 4.77 | 5.22 | 4.33 | 5.53 | met |
| LA stage gain, dB | ≥ 7.96 | 8.58 | 8.25 | 9.69 | 8.96 | 9.11 | met |
| LA stage bandwidth, MHz | ≥ 4000 | 5559 | 6311 | 5855 | 5664 | 5700 | met |
| LA gain, dB | ≥ 30 | 34.31 | 32.91 | 38.73 | 35.79 | 36.39 | met |
| LA bandwidth, MHz | ≥ 1700 | 2310 | 2632 | 2421 | 2353 | 2366 | met |
| buffer bandwidth, MHz | ≥ 4000 | 10122 | 12768 | 10550 | 11188 | 11240 | met |
| buffer swing a side, mV pp | ≥ 300 | 470 | 335 | 468 | 399 | 411 | met |
| offset-loop phase margin, ° | ≥ 60 | 85.5 | 86.2 | 84.0 | 84.3 | 85.8 | met |
| offset-loop DC gain, dB | ≥ 54 | 65.3 | 62.8 | 72.0 | 67.2 | 67.2 | met |
| offset-loop crossover, kHz | 50–150 | 54.6 | 68.2 | 115.3 | 82.6 | 92.9 | met |
| fast-acquisition phase margin, ° | ≥ 45 | 78.8 | 69.9 | 67.7 | 73.3 | 74.0 | met |
| integrator common-mode phase margin, ° | ≥ 45 | 75.9 | 63.6 | 75.5 | 67.5 | 75.9 | met |
| worst bias leg, % | ≤ 2 | 0.52 | 0.80 | 0.72 | 0.24 | 0.76 | met |
| bias settling after EN, µs | ≤ 1 | 0.134 | 0.138 | 0.132 | 0.136 | 0.133 | met |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| eye opening, % | ≥ 60 | 100 | 100 | 100 | 100 | 100 | met |
| jitter, UI | ≤ 0.2 | 0.0005 | 0.0003 | 0.0004 | 0.0003 | 0.0003 | met |

The TIA's operating point stays sane at every crossing: its output level is 1.24–1.47 V (lowest at
ff_hot_rchigh, 466 mV below VDD) and M4 keeps 0.68–1.06 V from drain to source.

### Failures and what was done

| corner | bench | failure | cause | done |
|---|---|---|---|---|
| ff_cold_rchigh | `ocl_loop` | crossover 218 kHz against 50–150 kHz, first `make crossed` | the chain's gain is highest there and the triode-pfet R_f lowest | R_f in poly (design notes); 115 kHz; kept in CI as `offset_loop_corner` in `signoff/crossed.toml` |
| ff_cold_rchigh | `ocl_fast` | 17.6° of phase margin, 1.5 dB of gain margin (a nine-corner scratch run) | the fast-acquisition pfet follows the same overdrive as R_f | a switch and a poly resistor; 67.7°; kept in CI as `offset_loop_fast_stability` in `signoff/crossed.toml` |
| every crossing but ss_cold_rclow, and tt | `tia_block` | bandwidth into LA1 1030–1204 MHz against the 1.3 GHz budget | LA1's input pair with its Miller capacitance is the TIA's output pole: without LA1 the same bench reads 1796 MHz at tt | open; the TIA is not changed here |

The TIA reads 1197 MHz into LA1 at tt (`signoff sim corners/crossed.toml tia_block --corner
tt_1v71 --at vdd=1.8`, which is the tt corner), so its miss is not a crossing effect. The chain's
bandwidth row holds at the locked corners (859 MHz at ss_hot) and the eye holds at every crossing.
Before the offset-loop mend the TIA, LA, buffer and bias rows read exactly as above, the eye
rows held at every crossing, and the offset loop had 80.2–83.7° of phase margin at the same DC
gain.

## Mismatch at the locked corners

From `signoff run signoff/rxafe.toml` (schematic): the locked offset row (30 samples at tt), the
own row `offset_corners` (10 samples at each locked corner, the first ten of the 30 at tt) and the
own row `function_mismatch` (PRBS7 bit errors in 10 samples at ff_cold, with the offset row's seeds
there). The verdict is OPEN, on the model rows alone.

| corner | offset, mean − 3σ … mean + 3σ | correction `icorr_ua` over the samples | range `icorr_range_ua` | largest share `icorr_pct` | PRBS7 errors |
|---|---|---|---|---|---|
| tt, 30 samples | −1.79 … 3.17 mV | 2.4 … 29.3 µA | 76.8 … 82.7 µA | 35.8 % | |
| tt, first 10 | −1.34 … 3.42 mV | 2.4 … 29.3 µA | 76.8 … 82.7 µA | 35.8 % | |
| ss_hot | −1.28 … 3.49 mV | 3.5 … 26.4 µA | 75.3 … 80.2 µA | 33.2 % | |
| ss_cold | −1.26 … 3.13 mV | 3.5 … 27.3 µA | 73.8 … 79.7 µA | 34.6 % | |
| ff_cold | −1.46 … 3.54 mV | 0.3 … 31.9 µA | 78.7 … 85.1 µA | 38.0 % | 0 in each of 10 |

The `offset` bench reads each side of the correction pair across its degeneration resistor at the
end of the run, scaled by a replica of that resistor in the same run (four units, so half a unit's
mismatch). The range is the pair's current in two more operating points of the same sample, with
80 µA more and 80 µA less mean photocurrent, which drive the loop into its limit on each side
wherever that lies; the output then sits at its limited swing (330–463 mV). Every sample corrects
in the positive direction, about 16 µA of it for the mean photocurrent. The largest correction is
31.9 µA of 84.1 µA (ff_cold, sample 7).
