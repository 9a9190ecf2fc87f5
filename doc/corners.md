# Corners

The locked corners (tt; ss_hot 1.71 V, 85 °C, R and C high; ss_cold 1.71 V, 0 °C, R and C high;
ff_cold 1.89 V, 0 °C, R and C low) are judged in CI by `signoff/rxafe.toml`. The crossings that
they leave out are run once, outside CI, by `make crossed`, which is `signoff run -j 4
corners/crossed.toml` with its results in `build/signoff/corners/`. In both the TIA, the LA
stages, the buffer and the bias tree are extracted from their layouts (capacitance only) and the
offset loop, the detector and the rate selector are schematics.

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

From `make crossed` on commit 8565539 (run X2: the TIA, the LA stages, the buffer and the bias tree
extracted, the other blocks schematic; 13.5 min on 4 cores beside another run). Its verdict was
FAIL on three block budgets, which now stand on the pending list as `corners:spec:…` rows, so that
the same run reads OPEN; every chain row holds. The run before the LA stages, the buffer and the
bias tree were drawn (X1, extracted TIA only) is in the last column, as the least and greatest
value over the five crossings.

| row | limit | ff_hot_rchigh | ss_cold_rclow | ff_cold_rchigh | tt_1v71 | tt_1v89 | status | X1 |
|---|---|---|---|---|---|---|---|---|
| TIA Z_T, dBΩ | ≥ 61.6 | 68.61 | 65.49 | 68.62 | 67.21 | 67.38 | met | 65.49–68.62 |
| TIA bandwidth into LA1, MHz | ≥ 1300 | 1246 | 1791 | 1190 | 1538 | 1470 | missed, pending | 1322–1903 |
| TIA R_in, Ω | ≤ 50 | 24.5 | 16.0 | 16.7 | 17.5 | 15.1 | met | 15.1–24.5 |
| TIA power, mW | ≤ 10 | 4.00 | 4.65 | 5.13 | 4.26 | 5.45 | met | 4.00–5.45 |
| LA stage gain, dB | ≥ 7.96 | 8.91 | 7.81 | 9.76 | 8.66 | 8.77 | missed, pending | 8.25–9.69 |
| LA stage bandwidth, MHz | ≥ 4000 | 4191 | 5324 | 4391 | 4646 | 4687 | met | 5559–6311 |
| LA gain, dB | ≥ 30 | 35.68 | 31.18 | 39.05 | 34.66 | 35.09 | met | 32.91–38.73 |
| LA bandwidth, MHz | ≥ 1400 | 1184 | 1638 | 1252 | 1373 | 1386 | missed, pending | 1460–1870 |
| buffer bandwidth, MHz | ≥ 4000 | 10198 | 12934 | 10700 | 11295 | 11334 | met | 10122–12768 |
| buffer swing a side, mV pp | ≥ 300 | 474 | 332 | 470 | 399 | 410 | met | 335–470 |
| offset-loop phase margin, ° | ≥ 60 | 87.7 | 88.7 | 87.6 | 87.8 | 88.5 | met | 87.5–88.3 |
| offset-loop DC gain, dB | ≥ 54 | 66.6 | 61.0 | 72.3 | 66.0 | 65.8 | met | 62.9–72.0 |
| offset-loop crossover, kHz | 50–150 | 63.4 | 55.3 | 119.5 | 72.2 | 80.0 | met | 54.9–116.3 |
| fast-acquisition phase margin, ° | ≥ 45 | 95.5 | 90.9 | 77.4 | 92.7 | 97.0 | met | 78.9–97.4 |
| integrator common-mode phase margin, ° | ≥ 45 | 76.0 | 63.6 | 75.6 | 67.5 | 75.9 | met | 63.7–76.0 |
| worst bias leg, % | ≤ 2 | 0.53 | 0.78 | 0.74 | 0.22 | 0.78 | met | 0.24–0.80 |
| bias settling after EN, µs | ≤ 1 | 0.152 | 0.158 | 0.150 | 0.155 | 0.152 | met | 0.132–0.138 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met | 0 |
| eye opening, % | ≥ 60 | 100 | 100 | 100 | 100 | 100 | met | 100 |
| jitter, UI | ≤ 0.2 | 0.0009 | 0.0005 | 0.0008 | 0.0005 | 0.0005 | met | 0.0003–0.0006 |

X1 is the table of this page before the drawn blocks (`make crossed`, extracted TIA, with the
offset-loop rows from its second run on commit 1958101). The chain's `ac` and `rate_ac` benches
were also run once at the crossings, outside `make crossed`, with the same extractions (scratch
configuration with the crossed corners and those two benches, `signoff sim`, same commit):

| figure | ff_hot_rchigh | ss_cold_rclow | ff_cold_rchigh | tt_1v71 | tt_1v89 | row at the locked corners |
|---|---|---|---|---|---|---|
| chain bandwidth, RATE low, MHz | 748.0 | 1081.4 | 758.4 | 892.2 | 879.2 | ≥ 700 |
| chain peaking over the whole sweep, dB | 0.41 | 0.23 | 0.72 | 0.37 | 0.40 | ≤ 1 |
| chain bandwidth, RATE high, MHz | 879.5 | 1236.2 | 878.2 | 1036.7 | 1014.8 | ≥ 875 |
| ratio of the two settings' bandwidths | 1.176 | 1.143 | 1.158 | 1.162 | 1.154 | ≥ 1.1 |

The chain holds every one of these at the crossings, but with little to spare at RATE high: 878
MHz at ff_cold_rchigh against the 875 MHz that the locked corners are held to.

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
| ff_hot_rchigh, ff_cold_rchigh | `tia_block` | TIA bandwidth into LA1 1246 and 1190 MHz against 1.3 GHz, X2 | LA1's extracted input wiring, 5.3 fF a side, 1.07 fF of it to OUTN, which the stage's gain multiplies | LA layout restacked first (design notes, LA stage, buffer and bias layout), which took the input wiring from 7.5 to 5.3 fF; the rest is listed as pending; the chain's bandwidth holds at 748 MHz there |
| every crossing but ss_cold_rclow | `la_block` | LA bandwidth 1184–1386 MHz against 1.4 GHz, X2 | the drawn stages' wiring, 7.9 fF on each output and 5.3 fF on each input, beside the noise-bandwidth capacitor on LA1 | the same restack (the first layout gave the chain 742 MHz at ss_hot, the restacked one 764 MHz); listed as pending |
| ss_cold_rclow | `la_block` | LA stage gain 7.81 dB against 7.96 dB, X2 | the pair's 4.5 µm fingers, drawn for the cross-quad; the schematic with them reads 7.83 dB there, with the 9 µm fingers before 8.24 dB (scratch run), since the kit's model bins them apart | listed as pending; a longer load or wider fingers would cost the stage's 4 GHz row at ss_hot (4153 MHz), and the four stages keep 31.2 dB against their 30 dB |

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
