# Corners

The locked corners (tt; ss_hot 1.71 V, 85 °C, R and C high; ss_cold 1.71 V, 0 °C, R and C high;
ff_cold 1.89 V, 0 °C, R and C low) are judged in CI by `signoff/rxafe.toml`. The crossings that
they leave out are run once, outside CI, by `make crossed`, which is `signoff run -j 4
corners/crossed.toml`. Every block is the schematic in both.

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
| `ocl_loop` | `bench/ocl_loop.sp` | the offset loop's gain, phase margin and crossover (the chain's high-pass corner) |
| `bias_block` | `bench/blocks/bias_block.sp` | the bias legs against the 50 µA reference and their settling after EN |
| `eye` | `bench/eye.sp` | PRBS7 at 1 Gb/s and 20 µA pp: bit errors, opening and jitter |

### Results

From `make crossed` (schematic). The limits are the architecture's block budgets and the
specification's chain rows.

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
| offset-loop phase margin, ° | ≥ 60 | 83.1 | 83.7 | 80.2 | 80.8 | 82.0 | met |
| offset-loop DC gain, dB | ≥ 54 | 65.3 | 62.8 | 72.0 | 67.2 | 67.2 | met |
| offset-loop crossover, kHz | 50–150 | 73.4 | 60.2 | 217.8 | 91.6 | 135.6 | missed at ff_cold_rchigh |
| worst bias leg, % | ≤ 2 | 0.52 | 0.80 | 0.72 | 0.24 | 0.76 | met |
| bias settling after EN, µs | ≤ 1 | 0.134 | 0.138 | 0.132 | 0.136 | 0.133 | met |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| eye opening, % | ≥ 60 | 100 | 100 | 99.999 | 100 | 100 | met |
| jitter, UI | ≤ 0.2 | 0.0006 | 0.0003 | 0.0006 | 0.0003 | 0.0004 | met |

The TIA's operating point stays sane at every crossing: its output level is 1.24–1.47 V (lowest
at ff_hot_rchigh, 466 mV below VDD) and M4 keeps 0.68–1.06 V from drain to source.

The run's verdict is FAIL: the two missed rows, and the lock check, because the locked limits of
the drawn TIA are not in this tree yet.

### Misses

- **TIA bandwidth into LA1.** It misses the 1.3 GHz budget at tt too (1197 MHz, `signoff sim
  corners/crossed.toml tia_block --corner tt_1v71 --at vdd=1.8`, which is the tt corner), so it is
  not a crossing effect. Without LA1 as its load the same bench reads 1796 MHz at tt: LA1's input
  pair, with its Miller capacitance, is the TIA's output pole. The chain's bandwidth row holds at
  every locked and crossed corner through the eye, and the TIA is not changed here.
- **Offset-loop crossover at ff_cold_rchigh.** See the design notes.
