# rxafe: 1 Gb/s optical receiver front end in SKY130

rxafe takes the differential current of a spatially modulated photodiode at 850 nm and gives a
limited CML signal to the clock-and-data-recovery input of a very-short-reach link chip. It is
built from hand-written SPICE on the SKY130 kit (nfet_01v8_lvt, pfet_01v8, res_high_po,
cap_mim_m3_1), runs from one 1.8 V supply (1.71–1.89 V) over 0–85 °C, and is simulated in
ngspice.

```
           +-- offset loop: R_f -> integrator (C_f) -> driver -> pfet/NMOS-cap low-pass -> Gm_c --+
           |  senses OUTP/OUTN                                       sinks at the TIA outputs  |
           v                                                                                   |
 PD --> [ TIA, DNFFCG ] --> [LA1]->[LA2]->[LA3]->[LA4] --> [CML buffer] --> OUTP/OUTN --> CDR
 IREF, EN --> [ bias: PMOS mirror tree, one 50 uA leg per block ]
```

The transimpedance amplifier is a dual negative feedback feed-forward common-gate (DNFFCG) stage
after "A compact, low-power-consumption 5-Gbps OEIC receiver without equalizer fabricated in
0.18-µm CMOS technology" (IEICE Electronics Express), section 2.2: a gain-boosted local loop holds
the input node, so the input resistance is low without a large input pair. Four resistively loaded
CML stages limit the signal, a CML buffer drives the CDR load, and a slow loop senses the buffer
outputs and sinks a correction current at the TIA outputs to cancel the offset and the mean
photocurrent.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| INP, INN | in | photodiode anodes; the photocurrent flows into INP and out of INN, with 10 µA mean and 20 µA pp |
| OUTP, OUTN | out | limited CML data to the CDR input, about 400 mV pp per side, common mode about VDD − 0.2 V |
| IREF | in | 50 µA pushed into the pin from the chip's reference, pin at about 0.6 V |
| EN | in | 1.8 V CMOS, high is on; low turns every bias off, the outputs go to VDD and the supply current falls below 0.1 µA |

## Results

All figures come from one `signoff run signoff/rxafe.toml` of this tree, on the schematic of every
block (nothing is drawn yet), at the four locked corners: tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C,
R and C high), ss_cold (1.71 V, 0 °C, R and C high) and ff_cold (1.89 V, 0 °C, R and C low). The
verdict of that run is SIGNOFF OPEN: every transistor row is met, and the model rows wait for the
model (see `signoff/pending`).

| figure | limit | tt | worst, at |
|---|---|---|---|
| PRBS7 bit errors, 1 Gb/s, 20 µA pp | 0 | 0 | 0, every corner |
| chain −3 dB bandwidth with the photodiode model | ≥ 700 MHz | 986 MHz | 859 MHz, ss_hot |
| midband transimpedance | ≥ 80 dBΩ | 105.1 dBΩ | 98.9 dBΩ, ff_cold |
| input-referred noise, to 3 GHz | ≤ 0.6 µA (stretch 0.45) | 0.371 µA | 0.393 µA, ss_hot |
| vertical eye opening, 1 Gb/s | ≥ 60 % | 100 % | 100 %, every corner |
| deterministic jitter, 1 Gb/s | ≤ 0.2 UI | 0.0003 UI | 0.0004 UI, ff_cold |
| residual offset, mean + 3σ of 30 samples | ±10 mV | 3.17 mV (tt only) | |
| power, running PRBS7 | ≤ 50 mW | 15.1 mW (tt only) | |
| offset-loop phase margin | ≥ 60° | 85.3° | 73.4°, ss_cold |
| TIA loop gain margin, broken at Vx | ≥ 6 dB | 22.2 dB | 19.6 dB, ff_cold |
| bias start-up after EN | ≤ 1 µs | 0.47 µs | 0.74 µs, ss_cold |
| eye opening at 1.25 Gb/s (stretch) | ≥ 50 % | 100 % | 100 %, every corner |
| offset-loop phase margin, fast-acquisition mode (own row) | ≥ 45° | 74.3° | 70.1°, ss_cold |
| offset-loop integrator common-mode phase margin (own row) | ≥ 45° | 72.2° | 59.7°, ss_cold |
| residual offset, mean + 3σ of 10 samples a corner (own row) | ±10 mV | 3.42 mV | 3.54 mV, ff_cold |
| PRBS7 bit errors under mismatch, 10 samples at ff_cold (own row) | 0 | | 0 |

The same run prints figures that no row holds: the offset loop's DC gain is 60.9–75.3 dB and its
high-pass corner 63–138 kHz; the output is within 10 mV of balance 4.6–7.6 µs after EN (budget
20 µs); the supply current with EN low is 0.011–0.063 µA (budget 5 µA); the chain peaks by at most
0.007 dB; of the input-referred noise, the TIA gives 0.292–0.368 µA and the offset loop
0.039–0.049 µA. Under mismatch the offset loop uses at most 38 % of its correction range (31.9 of
84.1 µA, ff_cold), printed by the `offset` bench as `icorr_ua`, `icorr_range_ua` and `icorr_pct`.

The crossed corners (fast and hot at 1.71 V with high passives, slow and cold at 1.71 V with low
passives, fast and cold at 1.89 V with high passives, typical at 1.71 V and at 1.89 V) are run once
by `make crossed`, outside CI, and recorded in Corners (in `doc/`). The one crossed corner at which the
offset loop failed before its mend is kept in CI by `signoff/crossed.toml`.

## Commands

| command | what it does |
|---|---|
| `make eye` | the PRBS7 eye at 1 Gb/s, typical corner, plot in `build/eye/eye_tt.png` (needs matplotlib) |
| `make test` | the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make crossed` | each block's short bench and the PRBS7 eye at the crossed corners, outside CI (`corners/crossed.toml`, 4 cores, a few minutes) |
| `make tia-ac` | the TIA alone with the photodiode at typical: Z_T, R_in, the paper's damping figures and a fitted one |

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/rxafe.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`. It also needs
ngspice, GNU make, Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `tia`, `la_stage`, `la`, `cmlbuf`, `ocl`, `bias`, and the top `rxafe` |
| `bench/` | the signoff benches (plain ngspice decks), the photodiode and CDR-load models, the pattern includes and their generator; `bench/blocks/` holds block decks used while sizing and the short block benches of the crossed corners |
| `rxmeas/` | measurements: eye, jitter, loop gain, damping fit, start-up, noise split, and the command benches that open loops inside a block (`loopbench.py`) |
| `signoff/` | the configurations that CI runs, the locked limits and the pending list |
| `corners/` | the configuration of the crossed corners, run by `make crossed` |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | the design review table, the design notes and Corners |
