# rxafe datasheet

rxafe is a 1 Gb/s differential optical receiver front end in SKY130. It takes the differential
current of a spatially modulated 850 nm photodiode and gives a limited CML signal to the
clock-and-data-recovery input of a very-short-reach link chip. The transimpedance amplifier (TIA)
is a dual negative feedback feed-forward common-gate (DNFFCG) stage, followed by four resistively
loaded CML limiting stages, a CML buffer into the CDR input, an offset-cancellation loop around
the whole chain and a mirror bias tree from one reference current. A RATE pin selects the 1 Gb/s
or the 1.25 Gb/s noise bandwidth, and a loss-of-signal detector drives the LOS pin. It is built
from nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 only, runs from one 1.8 V supply and
has no logic beyond a few CMOS gates on its enable, rate and LOS paths. A real-number SystemVerilog model of the chain (`model/rxafe.sv`, section Model) takes
its parameters from ngspice runs of the chain at a corner, for the chip's own simulations.

Every figure below names the run that made it and says whether it comes from transistors
(ngspice) or from the model (Icarus Verilog), and which blocks that run took from their layouts.
In every chain bench of C3, the run behind the tables, the TIA, the four LA stages, the buffer
and the bias tree are simulated from their drawn layouts (Magic extraction, capacitance only),
and the offset loop, the detector and the rate selector are schematics at drawable sizes with
estimated wire loads and the estimated sidewall of every resistor of 1.41 µm or less, as are the
routes between blocks ("four drawn blocks" below). Runs before C2 had the TIA alone
extracted ("extracted TIA"). signoff's own table and `values.csv` label such rows "on the
schematic", because the configuration is of kind models, although the runs' netlists hold the
extractions.

## Block diagram

```
           +-- offset loop: R_f -> integrator (C_f) -> driver -> pfet/NMOS-cap low-pass -> Gm_c --+
           |  senses OUTP/OUTN                                       sinks at the TIA outputs  |
           v                                                                                   |
 PD --> [ TIA, DNFFCG ] --> [LA1]->[LA2]->[LA3]->[LA4] --> [CML buffer] --> OUTP/OUTN --> CDR
                              |      |
                 RATE --> [ratesel] [los: preamplifier, coupling, rectifier and replica,
                                          filter, comparator with hysteresis] --> LOS
 IREF, EN --> [ bias: PMOS mirror tree, one 50 uA leg per block ]
```

The offset loop senses the buffer outputs and sinks a differential correction current at the
TIA outputs. It cancels the offsets of the chain and the mean photocurrent, and sets the chain's
high-pass corner (59–119 kHz in C3). A 40 fF capacitor across the first LA stage's outputs sets the
chain's noise bandwidth for 1 Gb/s. It is made of two 80 fF MIM capacitors whose inner plates an
nfet joins while RATE is low (`ratesel`); RATE high opens the switch for 1.25 Gb/s. The
loss-of-signal detector (`los`) senses the second LA stage's outputs through a small cascoded
preamplifier (4.4 fF a side), a coupling high-pass of 61–98 ns that keeps the stage's offset and the
offset loop's slow settling out, and a full-wave rectifier in weak inversion that shares its tail
with a replica. The replica's inputs sit on a poly tap string that the bias leg's own 50 µA
flows through, which sets the threshold and, through switches on LOS, the hysteresis. A 30
ns filter and a comparator follow, and LOS is the NAND of EN, the end of the offset loop's fast
acquisition and the comparator's output, so it is high while EN is low and until the loop has
settled after EN.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| INP, INN | in | photodiode anodes; the photocurrent flows into INP and out of INN |
| OUTP, OUTN | out | limited CML data to the CDR input, 356–458 mV pp a side settled, common mode about VDD − 0.2 V |
| IREF | in | 50 µA pushed into the pin from the chip's reference, pin at about 0.6 V |
| EN | in | 1.8 V CMOS, high is on; low turns every bias off, the outputs go to VDD, LOS goes high and the supply current falls to at most 5 µA (own row `off_current`) |
| RATE | in | 1.8 V CMOS; low is the 1 Gb/s setting (every locked row is read there), high the 1.25 Gb/s setting |
| LOS | out | 1.8 V CMOS; high is loss of signal (input under the assert level, EN low, or the offset loop still in its fast acquisition after EN), low is signal present |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71–1.89 V |
| temperature | 0–85 °C |
| reference current | 50 µA into IREF |
| photodiode | 830 fF to ground and 50 Ω in series on each side (bench model) |
| photocurrent | 10 µA mean, 20 µA pp, NRZ at 1 Gb/s (the specification's operating point) |
| output load | the CDR input: per side the gate of an nfet_01v8_lvt, W = 4 µm, L = 0.15 µm, and 30 fF of route |
| EN and RATE drive | through 1 kΩ, 100 ps edges |
| LOS load | the chip's logic input: the gates of a kit inverter (nfet_01v8_lvt W = 0.42 µm, pfet_01v8 W = 0.84 µm, L = 0.15 µm) and 20 fF of route |

The four locked corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, R and C high), ss_cold
(1.71 V, 0 °C, R and C high) and ff_cold (1.89 V, 0 °C, R and C low). The crossed corners are
in Corners (in `doc/`).

## Runs

| run | command | commit | verdict |
|---|---|---|---|
| R4 | `signoff run signoff/tia.toml -j 4`, the TIA's bench with the offset loop's mean correction as 85 µA a side (40 µA in C3) | the commit after e8c3a49 | SIGNOFF PASS: zero DRC errors, LVS match, `tia_bandwidth` 1578–1669 MHz, the layout fault caught |
| C3 | `.ci/run` on a clean clone with an empty HOME: `make eye`, the tests, `signoff run` on every configuration (66 min 29 s on 8 cores, alone on the machine); four drawn blocks, the offset loop re-sized, the sidewall of every resistor of 1.41 µm or less in the schematics | 8be231d | 454 tests passed; SIGNOFF PASS for `bias`, `cmlbuf`, `crossed`, `la_stage`, `rxafe` (42 of 42 rows, 4 of 4 planted faults caught) and `tia` |
| C2 | `.ci/run` on a clean clone with an empty HOME: `make eye`, the tests, `signoff run` on every configuration (65 min 12 s on 8 cores, alone on the machine); four drawn blocks | b857ccd | 379 tests passed; SIGNOFF PASS for `bias`, `cmlbuf`, `crossed`, `la_stage`, `rxafe` (41 of 41 rows, 4 of 4 planted faults caught) and `tia` |
| C2b | `.ci/run` on a clean clone, as C2 (69 min 45 s on 8 cores) | d1511a7 (documents and device comments changed since b857ccd) | as C2, with the same value in every row of every configuration |
| X2 | `make crossed` (Corners, in `doc/`); four drawn blocks | 8565539 | three block budgets missed, on the pending list; every chain row met |
| C1 | `.ci/run` on a clean clone with an empty HOME: `make eye`, the tests, `signoff run` on every configuration (38 min 2 s on 8 cores) | 23eb628 | 373 tests passed; SIGNOFF PASS for `crossed`, `rxafe` (41 of 41 rows, 4 of 4 planted faults caught) and `tia` |
| R1 | `signoff run signoff/rxafe.toml -j 5` | sources of 23eb628 but `rxmeas/loopbench.py` | 39 of 41 rows met; `tia_loop` and `ocl_cm` gave no value, since that file still instantiated the top level with its old ports; all four planted faults caught (faults 406 s); 55 min on 5 cores beside L1 |
| R1b | `signoff sim signoff/rxafe.toml tia_loop` and `ocl_cm`, `--corner tt,ss_hot,ss_cold,ff_cold --samples 0` | 23eb628 | both rows met |
| R0 | `signoff run signoff/rxafe.toml -j 5`, before the rate setting and the detector | 1958101 | SIGNOFF PASS: 22 of 22 rows met, both planted faults caught |
| R2 | `signoff run signoff/tia.toml -j 2` | 1958101 | SIGNOFF PASS: zero DRC errors, LVS match, the layout fault caught |
| R3 | `signoff run signoff/crossed.toml -j 2` and `make crossed` | 1958101 | SIGNOFF PASS both (Corners, in `doc/`) |
| P1–P6 | `make plots`, the runs named under each curve (16 min on 3 cores) | 1958101 | every curve drawn, figures as R0 |
| P7, P8 | `make plot-rate`, `make plot-los` | 23eb628 | both curves drawn, figures as C1 |
| L2 | `make los-thresholds`: `signoff sim sweeps/levels.toml los_ramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at ramp=1,-1 -j 6` and `noise_n2` at the same corners (about 55 min on a shared machine), table in LOS thresholds in the chain (in `doc/`); four drawn blocks | 6bd9af7 | every corner asserts above 1.2 µA pp; ff_cold deasserts at 5.03 µA pp, 0.05 dB over the window (0.00 dB with noise) |
| L1 | `make los-thresholds`: `signoff sim sweeps/levels.toml los_ramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at ramp=1,-1 -j 3` (48 min), table in LOS thresholds in the chain (in `doc/`) | 23eb628 | every corner asserts above 1.2 µA pp and deasserts under 5 µA pp |
| M1 | `make los-mismatch`: `los_assert` and `los_deassert` under three fixed-seed samples at ss_cold and ff_cold (12 min on 6 cores), table in LOS under mismatch in the chain (in `doc/`) | 23eb628 | 12 of 12 samples pass: assert in 0.043–0.046 µs, deassert in 0.022–0.077 µs |
| N1 | `make light-on`: `signoff sim sweeps/levels.toml los_light_on --corner tt,ss_cold --samples 0 --out build/light_on -j 2` (19–24 min of CPU a corner, two at a time on a shared machine), table in Light returning after dark (in `doc/`); four drawn blocks | 478fab6 | LOS falls in 0.023 (tt) and 0.027 µs (ss_cold); every bit right from 0.255 and 0.486 µs through the end of the 2 µs record |
| O3 | `make overload-mismatch`: the noise bench and the sweep at 260, 350 and 450 µA pp under three fixed-seed samples and the nominal run at each locked corner, `-j 6` (about 65 min on a shared machine), table in Input range: overload sweep (in `doc/`); four drawn blocks | c1bbfbd (the offset loop as now; the detector's later change to drawable resistors is inside the detector and leaves N2's load as it was) | every corner at least 34.8 dB over its sensitivity |
| O1 | `make overload` (14.5 min), table in Input range: overload sweep (in `doc/`) | 1958101 | 270 µA pp passes, 280 µA pp fails |
| O2 | `make overload-mismatch`: the same at 20–280 µA pp under five fixed-seed samples at tt (31.5 min on 3 cores), same file | sources of 23eb628 but two later changes inside the detector (its coupling resistor and its ACQ comparator), which leave its input and the data path as they are | 250 µA pp passes in every sample; sample 2 fails at 260 µA pp |

C3 gives the figures of the tables below and the verdict. C2, the run before the offset loop was
re-sized and the narrow resistors got their sidewall, is kept in the last column of the main
tables, and C1, the run before the LA stages, the buffer and the bias tree were drawn, in the text; R1 ran on 5
cores beside L1 on 3, and R1 and R1b gave C1's value in every row. Figures marked R0 were not run again on 23eb628: at RATE low the
chain differs from R0's by the switch and the split plates of the noise-bandwidth capacitor, the
detector's 4.4 fF and 3 fF of branch route on each LA2 output and the bias tree's ninth leg, and the
rows that both runs hold moved by at most 1.5 % (bandwidth 1007 to 992 MHz at tt, C1).

## Electrical characteristics

Min and max are over the four locked corners, typical is tt. Every row comes from C3, with the
four drawn blocks extracted, the offset loop re-sized and every resistor of 1.41 µm or less in the
schematics carrying its sidewall, and RATE low unless the row says otherwise; the last column is
C2's typical and worst value (the four drawn blocks, the offset loop before it was re-sized, no
sidewall). The limits are the specification's, except those of the
own rows, which the project set.

| figure | limit | min | typ | max | worst at | source | C2: typ, worst |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, 1 Gb/s, 20 µA pp (`function_tt`, `function`) | 0 | 0 | 0 | 0 | every corner | four drawn blocks | 0, 0 |
| chain −3 dB bandwidth with the photodiode model | ≥ 700 MHz | 761.1 | 885.0 | 1044.4 | ss_hot | four drawn blocks | 884.8, 763.6 |
| midband transimpedance at 10 MHz | ≥ 80 dBΩ | 98.08 | 103.44 | 109.53 | ff_cold | four drawn blocks | 103.64, 98.35 |
| input-referred noise, output noise to 3 GHz over midband Z_T | ≤ 0.6 µA rms | 0.281 | 0.345 | 0.366 | ff_cold | four drawn blocks | 0.341, 0.360 |
| vertical eye opening, 1 Gb/s, 20 µA pp | ≥ 60 % | 100 | 100 | 100 | every corner | four drawn blocks | 100, 100 |
| deterministic jitter, 1 Gb/s, 20 µA pp | ≤ 0.2 UI | 0.00043 | 0.00043 | 0.00092 | ss_hot | four drawn blocks | 0.00047, 0.00094 |
| residual offset, mean ± 3σ of 30 mismatch samples (tt) | ±10 mV | −1.83 | 0.62 (mean) | 3.07 | tt | four drawn blocks | 0.95, 3.15 |
| power, running PRBS7 (row at tt) | ≤ 50 mW | 13.41 | 15.53 | 18.18 | ff_cold | four drawn blocks | 15.40, 18.05 |
| offset-loop phase margin | ≥ 60° | 84.5 | 87.5 | 88.3 | ss_cold | four drawn blocks | 88.3, 83.1 |
| TIA loop gain margin, broken at Vx | ≥ 6 dB | 38.3 | 41.6 | 46.4 | ff_cold | four drawn blocks | 41.6, 38.3 |
| bias start-up after EN | ≤ 1 µs | 0.152 | 0.405 | 0.613 | ss_cold | four drawn blocks | 0.468, 0.652 |
| eye opening at 1.25 Gb/s, RATE high (stretch) | ≥ 50 % | 100 | 100 | 100 | every corner | four drawn blocks | 100, 100 |
| input-referred noise (stretch) | ≤ 0.45 µA rms | 0.281 | 0.345 | 0.366 | ff_cold | four drawn blocks | 0.341, 0.360 |
| model against transistors, PRBS7 eye opening (`model_agreement`, row at tt) | ≤ 10 % | | 3.39 | | tt | model beside four drawn blocks | 3.35 |
| model, PRBS31 eye opening over 100,000 bits with noise (`eye_long_model`, row at tt) | ≥ 60 % | | 98.9 | | tt | model | 98.9 |
| model, sensitivity at BER 1e-12 (`sensitivity_model`, stretch) | | 4.97 µA | 6.00 µA | 6.14 µA | ff_cold | model | 5.93, 6.03 |
| offset-loop phase margin, fast-acquisition mode (own row) | ≥ 45° | 80.8 | 91.6 | 91.6 | ss_cold | four drawn blocks | 95.9, 84.9 |
| offset-loop integrator common-mode phase margin (own row) | ≥ 45° | 65.0 | 77.3 | 81.7 | ss_cold | four drawn blocks | 72.2, 59.7 |
| chain peaking over 1 kHz–20 GHz (own row `chain_peaking`) | ≤ 1 dB | 0.27 | 0.41 | 0.77 | ss_cold | four drawn blocks | 0.38, 0.76 |
| residual offset, mean ± 3σ of 10 samples a corner (own row) | ±10 mV | −2.40 | | 3.03 | ff_cold | four drawn blocks | 3.10 |
| PRBS7 bit errors under mismatch, 10 samples at ff_cold (own row) | 0 | 0 | | 0 | | four drawn blocks | 0 |
| model's output noise rms against the `noise` deck's (own row `model_noise`, at tt) | ≤ 10 % | | 1.53 | | tt | model beside four drawn blocks | 1.58 |
| model's opening at 1 µA pp against the transistors' (own row `model_linear`, at tt) | ≤ 10 % | | 0.70 | | tt | model beside four drawn blocks | 0.92 |
| model's DJ at 1 µA pp against the transistors' (own row `model_linear_dj`, at tt) | ≤ 0.05 UI | | 0.0014 | | tt | model beside four drawn blocks | 0.0028 |
| supply current with EN low (own row `off_current`) | ≤ 5 µA | 0.035 | 0.040 | 0.067 | ss_hot | four drawn blocks | 0.039, 0.064 |

The power row is judged at tt alone; min and max are the eye bench's `power_mw` at ss_cold and
ff_cold in the same run. The 30 offset samples have a mean of 0.62 mV and σ of 0.82 mV. The
model rows are judged at tt, and the run has the `model` bench at tt for them; the stretch row of
the model's sensitivity runs it at every corner. The drawn LA stages take 11 % of the chain's
bandwidth (885 against 999 MHz at tt with the schematic stage, `signoff sim`), so the bandwidth
row keeps 9 % at ss_hot and the noise falls with it (design notes, LA stage, buffer and bias
layout).

### 1.25 Gb/s setting (RATE high)

The own rows of the rate setting, from C3, at the four locked corners.

| figure | limit | min | typ | max | worst at | source | C2: typ, worst |
|---|---|---|---|---|---|---|---|
| chain −3 dB bandwidth (`rate_bandwidth`) | ≥ 875 MHz | 924.8 | 1026.4 | 1167.1 | ss_cold | four drawn blocks | 1024.5, 925.7 |
| bandwidth over that of the 1 Gb/s setting (`rate_ratio`) | ≥ 1.1 | 1.117 | 1.160 | 1.224 | ff_cold | four drawn blocks | 1.158, 1.115 |
| chain peaking over 1 kHz–20 GHz (`rate_peaking`) | ≤ 1 dB | 0.27 | 0.41 | 0.77 | ss_cold | four drawn blocks | 0.38, 0.76 |
| input-referred noise to 3 GHz (`rate_noise`) | ≤ 0.6 µA rms | 0.331 | 0.397 | 0.404 | ff_cold | four drawn blocks | 0.392, 0.397 |
| PRBS7 bit errors, 1.25 Gb/s, 20 µA pp (`rate_function`) | 0 | 0 | 0 | 0 | every corner | four drawn blocks | 0, 0 |
| vertical eye opening, 1.25 Gb/s (`rate_eye`) | ≥ 60 % | 100 | 100 | 100 | every corner | four drawn blocks | 100, 100 |
| deterministic jitter, 1.25 Gb/s (`rate_jitter`) | ≤ 0.2 UI | 0.00049 | 0.00075 | 0.00075 | tt | four drawn blocks | 0.00081, 0.00081 |
| PRBS7 bit errors at 1 Gb/s with RATE toggled twice, outside 5 UI after each edge (`rate_toggle`, tt and ff_cold) | 0 | 0 | 0 | 0 | both | four drawn blocks | 0, 0 |

| corner | bandwidth, RATE low / high | ratio | noise, RATE low / high | sensitivity 2 · 7.03 · irn, RATE low / high |
|---|---|---|---|---|
| tt | 885.0 / 1026.4 MHz | 1.160 | 0.345 / 0.397 µA | 4.85 / 5.58 µA pp |
| ss_hot | 761.1 / 931.4 MHz | 1.224 | 0.335 / 0.397 µA | 4.71 / 5.58 µA pp |
| ss_cold | 769.4 / 924.8 MHz | 1.202 | 0.281 / 0.331 µA | 3.95 / 4.65 µA pp |
| ff_cold | 1044.4 / 1167.1 MHz | 1.117 | 0.366 / 0.404 µA | 5.14 / 5.68 µA pp |

The midband transimpedance is the same in both settings (103.44 dBΩ at tt). The rate selector
alone (`bench/blocks/ratesel_ac.sp`, not in CI) has 71–123 Ω on and 73–97 fF a side in the 1 Gb/s
setting, and leaves 6.9–9.2 fF a side in the 1.25 Gb/s setting, over the plan's 4 fF; that budget
is on the pending list (design notes, Rate setting). In the mode-change bench the output is fully
limited at 20 µA pp, so a RATE edge leaves no visible mark on the eye (C1: 406–410 mV of margin
around both edges at tt; C2 prints an opening of 812 mV at tt and 713 mV at ff_cold outside the
excluded bits).

### Loss-of-signal detector

LOS is judged in the chain by one deck an event, each from its own operating point with PRBS7 at
1 Gb/s about the 10 µA mean, and by the detector alone on its block bench. Every row is from C3,
at the four locked corners; the chain decks have the four drawn blocks extracted, and the detector
is a schematic.

| figure | limit | min | typ | max | worst at | source |
|---|---|---|---|---|---|---|
| deassert time, PRBS7 at 5 µA pp from no modulation (`los_deassert_time`) | ≤ 0.5 µs | 0.026 | 0.037 | 0.088 | ff_cold | four drawn blocks |
| LOS rising again through a 31-bit run after it (`los_hold_run`) | 0 | 0 | 0 | 0 | every corner | four drawn blocks |
| assert time, 20 to 1.2 µA pp (`los_assert_time`) | ≤ 0.5 µs | 0.044 | 0.046 | 0.052 | ss_hot | four drawn blocks |
| assert time at light off, mean and modulation to zero (`los_light_off_time`) | ≤ 0.5 µs | 0.129 | 0.163 | 0.195 | ss_cold | four drawn blocks |
| LOS falling after either assert (`los_assert_hold`, `los_light_off_hold`) | 0 | 0 | 0 | 0 | every corner | four drawn blocks |
| LOS falling from the supply ramp through EN rising at the 10 µA mean (`los_startup`) | 0 | 0 | 0 | 0 | every corner | four drawn blocks |
| hysteresis on the block bench, 1010 ramp (`los_hysteresis`) | 2–6 dB | 3.12 | 3.16 | 3.24 | ff_cold | schematic |
| hysteresis in 30 mismatch samples at tt (`los_hysteresis_mismatch`) | 2–6 dB | 2.89 | | 3.38 | tt sample 19 | schematic |
| detector power, its bias leg excluded (`los_power`) | ≤ 0.5 mW | 0.261 | 0.284 | 0.308 | ff_cold | schematic |

Thresholds in the chain, input-referred, from slow PRBS7 ramps at the four locked corners (L2,
`make los-thresholds`, on the four drawn blocks with the re-sized offset loop and the detector at
drawable sizes; the table is LOS thresholds in the chain, in `doc/`). The detector's lag on the 6 dB/µs ramp
moves each level by about 0.2–0.3 dB, the deassert level up and the assert level down, so the
hysteresis reads high by about twice that. The noise term σ is the chain's noise at N2 from `.noise`
(bench `noise_n2`), weighted by the detector's own band and referred to the input by a 1 Gb/s
signal's gain to N2; a level A without noise is reached at 2·√((A/2)² − σ²) with it. On the block
bench's 1010 pattern the detector's own levels at its input are given beside them (the block bench
of this design, schematic, scratch runs at the four corners).

| corner | assert, without / with noise | deassert, without / with noise | hysteresis | σ | margin at 1.2 µA pp, with noise | margin at 5 µA pp, with noise | block bench, assert / deassert at its input |
|---|---|---|---|---|---|---|---|
| tt | 2.86 / 2.81 µA pp | 3.75 / 3.71 µA pp | 2.35 dB | 0.261 µA | 7.39 dB | 2.59 dB | 48.9 / 70.4 mV pp |
| ss_hot | 2.99 / 2.95 µA pp | 3.73 / 3.69 µA pp | 1.90 dB | 0.259 µA | 7.81 dB | 2.63 dB | 63.3 / 91.9 mV pp |
| ss_cold | 2.01 / 1.96 µA pp | 2.58 / 2.54 µA pp | 2.18 dB | 0.225 µA | 4.25 dB | 5.88 dB | 49.1 / 71.1 mV pp |
| ff_cold | 3.58 / 3.54 µA pp | 5.03 / 5.00 µA pp | 2.95 dB | 0.283 µA | 9.40 dB | **0.00 dB** | 43.9 / 62.8 mV pp |

At 85 °C with fast transistors and low R and C, at 1.71 V and at 1.89 V, LOS fails to deassert at
5 µA pp: the deassert level there is over the window.

Every locked corner asserts above 1.2 µA pp with at least 4.25 dB to spare with noise. **At ff_cold
the deassert level sits on the 5 µA pp edge of the window**: 5.03 µA pp on the ramp without noise
(0.05 dB over, the ramp's lag included) and 5.00 µA pp with it, against the 0.5 dB margin asked of a
level with noise. It is on the pending list (`los_deassert_margin`); the locked row at 5 µA pp,
`los_deassert_time`, is judged by its own chain deck and holds at every locked corner (table above).
Against L1 (the TIA alone extracted, 23eb628: 2.50 / 3.35, 2.68 / 3.35, 1.68 / 2.28 and 3.43 /
4.70 µA pp) every level rose by 0.4–1.6 dB with the drawn LA stages and the wider correction pair.
A tap string 1.7–2.1 dB lower was tried on the block bench only (design notes, Loss-of-signal detector).
The hysteresis in the chain is smaller than on the block bench: the rectifier works in weak
inversion, where its reading follows the mean of exp(v/nU_T) rather than of v², and a PRBS waveform
with the chain's intersymbol interference maps the two replica levels onto amplitudes closer
together than a square 1010 pattern does. At ss_hot it reads 1.90 dB with the lag included, under
the 2 dB that the plan asks of the block bench.

Under mismatch (M1, on commit 23eb628 with the TIA alone extracted, three fixed-seed samples at ss_cold and at ff_cold, the corners of the
highest and lowest gain to LA2) every sample asserts at 1.2 µA pp within 0.046 µs and deasserts at
5 µA pp within 0.077 µs (ff_cold, sample 3), with no edge back.

Light returning after dark (N1, outside CI, `doc/light_on.md`): from the dark operating point
(EN high, the offset loop settled without light), PRBS7 at 20 µA pp about the 10 µA mean comes on
at once. **LOS falls for good in 0.023 µs at tt and 0.027 µs at ss_cold, and every bit is right
from 0.255 µs (tt) and 0.486 µs (ss_cold) on** through the end of the 2 µs record (sign of the
differential output at the eye centre of the record's last two PRBS7 periods), in this noiseless
transient. The reason for the second time: the offset loop's fast acquisition follows EN only, so
ACQ stays high and the main path through R_f takes the mean photocurrent's offset alone. At the
TIA outputs the offset is 22.8 mV at tt and 25.2 mV at ss_cold, about the signal's half swing, so
the zeros start at the decision threshold and are right once the loop has moved 0.1–0.5 mV. The
loop senses the limited buffer output, so it slews rather than settles: the offset falls by
1.5–1.6 mV/µs and is still 19.9 and 22.4 mV at the end of the record, where the buffer output's
zeros reach −148 and −206 mV against +406 and +437 mV for the ones. The eye is one-sided for well
over the 2 µs simulated. With the chain's noise, which the transient does not carry, the zeros'
margin at the end of the record is 2.8 mV (tt) and 2.6 mV (ss_cold) at the TIA outputs,
1.2 and 1.0 µA at the input against 0.345 and 0.281 µA rms: a bit-error ratio near 1e-4. At the same slew
the margin reaches Q = 7.03 about 3.5–4 µs after the light comes on (an estimate from N1's slew
and O3's noise, not simulated). Each corner costs 19–24 min of CPU for 2 µs of the chain at the
LOS decks' 20 ps step cap.

Each LOS deck sets a 20 ps step cap of its own and simulates 0.61 µs (deassert) or 0.71 µs (the
two asserts). In C1 each took 175–253 s at a corner with the other benches beside it on 8 cores,
and alone at tt, with an earlier cut of the detector, 2 min 20 s to 2 min 34 s, two at a time. The
four drawn blocks make every chain transient about twice as long, and C3's whole spec check took
50.9 min (C2's 51.5 min) against C1's 29.6 min.

LOS is held high while EN is low and after EN rises until the offset loop's fast acquisition is
over (ACQ above VDD − 0.35 V, 1.30–1.54 V). With EN low the detector draws 0.00006–0.002 µA
(scratch deck of the detector alone) and the whole chip 0.035–0.067 µA at the four locked corners
(C3, `off_current`). At 85 °C with typical or fast transistors the EN-low supply current is over
0.1 µA.

### Further figures of the same run

These are printed by the benches of C3 (four drawn blocks) and judged by no row.

| figure | min | typ | max | at the extreme | budget |
|---|---|---|---|---|---|
| settled output swing, differential | 712 mV | 811 mV | 916 mV | ff_cold, ss_hot | 600 mV (300 mV a side) |
| chain peaking from 10 MHz up | 0.0033 dB | 0.0107 dB | 0.0108 dB | ss_hot, ff_cold | 1 dB |
| offset-loop crossover, the chain's high-pass corner | 58.7 kHz | 75.2 kHz | 119.2 kHz | ff_cold, ss_cold | 50–150 kHz |
| offset-loop DC gain | 65.1 dB | 70.6 dB | 78.2 dB | ff_cold, ss_cold | ≥ 54 dB |
| TIA local loop phase margin | 52.2° | 53.7° | 60.4° | ss_cold, ff_cold | |
| output within 10 mV of balance after EN | 1.25 µs | 1.25 µs | 6.05 µs | tt, ss_cold | ≤ 20 µs |
| TIA share of the input-referred noise | 0.260 µA | 0.318 µA | 0.332 µA | ss_cold, ff_cold | ≤ 0.45 µA |
| LA share (the buffer's is under 0.003 µA) | 0.049 µA | 0.064 µA | 0.075 µA | ss_cold, ff_cold | ≤ 0.15 µA with the buffer |
| offset-loop share | 0.053 µA | 0.063 µA | 0.070 µA | ss_cold, ff_cold | ≤ 0.1 µA |
| photodiode series resistance share | 0.077 µA | 0.099 µA | 0.114 µA | ss_cold, ff_cold | |
| correction range of the offset loop, over the mismatch samples | 156.6 µA | 160.8–173.3 µA | 178.6 µA | ss_cold, ff_cold | ≥ 150 µA (own row on `ocl_range`) |
| largest share of the correction range used under mismatch | | 18.9 % (tt) | 20.5 % | ff_cold, one of 10 samples | |
| power, running PRBS7 at 1.25 Gb/s with RATE high | 13.42 mW | 15.53 mW | 18.18 mW | ss_cold, ff_cold | |

The offset loop's share of the noise rose from 0.036–0.047 µA (C2) with the wider correction pair,
inside its 0.1 µA budget; its DC gain rose by 4.6 dB with the pair's transconductance, and C_f
takes it back at the crossover.

### The drawn blocks

Four leaf blocks are drawn: the TIA, the LA stage (four instances), the CML buffer and the bias
tree. Each is a Magic Tcl script under `layout/` that places the kit's device generators, with
the geometry the scripts share in `layout/geom.tcl`, and each has a configuration of kind analog
with its locked limits. In C3, as in C2, each gives SIGNOFF PASS: zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, and its row on the extracted block alone at the four
locked corners; the TIA's planted layout fault (the drains of one M4 and one M9 unit crossed)
fails LVS. Every cell keeps the TIA's outline for a later top level: the signal axis at y = 0,
VSS straps on metal1 at ±40.96 µm and VDD straps on metal2 at ±43.96 µm across the whole width,
inputs on the left edge and outputs on the right, the bias pins of the LA stage and the buffer
on the bottom edge and the bias tree's eight legs on its top edge.

| block | size | area | DRC errors (KLayout, Magic) | LVS | matching |
|---|---|---|---|---|---|
| `tia` | 334 × 106.5 µm | 35,577 µm² | 0, 0 | match | every P/N transistor pair a cross-quad with dummies over two rows mirrored about the axis; resistor pairs two units a side, cross-coupled, with dummies |
| `la_stage` | 22.2 × 89.9 µm | 1,996 µm² | 0, 0 | match | input pair a cross-quad with dummies; each load between two dummies, OUTP's above the axis and OUTN's mirrored below; the tail units in a row over the loads; OUTP/OUTN routes mirrored |
| `cmlbuf` | 51.0 × 89.9 µm | 4,590 µm² | 0, 0 | match | as the LA stage's first floorplan: pair cross-quad, loads between dummies over the pair, tail units beside it |
| `bias` | 123.5 × 90.7 µm | 11,199 µm² | 0, 0 | match | the nine mirror pfets interdigitated in one row with dummies (D A B … I I … B A D, I the reference), each cascode unit over its mirror unit, the NMOS reference diode and its mirror interleaved (D A B A B C B A B A D) |

| row (extracted block alone) | limit | min | typ | max | worst at | source |
|---|---|---|---|---|---|---|
| TIA −3 dB bandwidth with the photodiode model, into one schematic LA stage (`tia_bandwidth`) | ≥ 700 MHz | 1578.3 | 1669.3 | 1669.3 | ss_hot | extracted TIA, R4: `signoff run signoff/tia.toml` with the 85 µA sink (C3 with 40 µA: 1585, 1671) |
| wiring capacitance mismatch of INP and INN (`tia_cin_match`) | ≤ 2 % | | 0.67 % | | | extracted TIA, C2 |
| LA stage −3 dB bandwidth, driven by a schematic stage, into one and 7 fF (`la_stage_bandwidth`) | ≥ 4000 MHz | 4152.6 | 5074.8 | 6305.9 | ss_hot | extracted stage, C2 |
| LA stage gain in the same bench | | 2.51 | 2.75 | 3.12 | ff_cold | extracted stage, C2 |
| buffer settled swing a side into the CDR input, driven by a switched schematic stage (`cmlbuf_swing`) | ≥ 300 mV pp | 363.2 | 413.7 | 466.9 | ff_cold | extracted buffer, C2 |
| largest bias leg error against IREF, each leg into 1.3 kΩ and a local diode (`bias_leg_error`) | ≤ 3 % | 0.18 | 0.29 | 0.78 | ss_cold | extracted bias tree, C2 |
| bias legs' settling to 2 % after EN | | 0.150 µs | 0.153 µs | 0.158 µs | ss_cold | extracted bias tree, C2 |

The TIA's wiring capacitance is 57.95 fF on INP and 58.34 fF on INN. Each LA stage output carries
7.9 fF of extracted wiring (3.2 fF of it to VSS and 2.65 fF to the tail) and each input 5.3 fF,
against the 3 fF that the schematic assumed before it was drawn; in the chain that costs about
11 % of the bandwidth (design notes, LA stage, buffer and bias layout). The bias bench keeps a
1 MΩ shunt on IREF from the block deck, which takes about 1.2 % of the reference; the legs are
still judged against 50 µA.

![TIA layout](tia_layout.png)

*The drawn TIA, from `make layout-png` (layout, `layout/tia.tcl`).*

![LA stage layout](la_stage_layout.png) ![buffer layout](cmlbuf_layout.png)

*The LA stage (left) and the buffer (right), from `make layout-png` (layouts, `layout/la_stage.tcl`, `layout/cmlbuf.tcl`).*

![bias tree layout](bias_layout.png)

*The bias tree, from `make layout-png` (layout, `layout/bias.tcl`).*

## Curves

Each curve is drawn by `make plots` from its own `signoff sim` run, whose command is printed
under the plot. The runs P1–P6 were made on 1958101, before the rate setting and the detector,
and give the same figures as R0 at the same corners; P7 and P8 were made on 23eb628 and give the
same figures as C1. Every curve is from the extracted TIA with the other blocks schematic; none
was drawn again on the four drawn blocks, whose figures are in the tables above (C2). With them
the chain's curves lie about 11 % lower in bandwidth.

![Transimpedance in both rate settings](zt_rate.png)

*Chain transimpedance with RATE low (solid, 1 Gb/s) and high (dashed, 1.25 Gb/s) at the four
locked corners (`make plot-rate`, run P7: `signoff sim signoff/rxafe.toml rate_ac --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`; extracted TIA, rest schematic). The two settings share
the midband and the offset loop's high-pass; above about 300 MHz the noise-bandwidth capacitor
takes the 1 Gb/s curve down first. The ratio of the bandwidths is 1.120 at ff_cold, where the
LA's own poles are highest, to 1.266 at ss_hot.*

![LOS hysteresis loop](los_hysteresis.png)

*The detector alone on its block bench at the four locked corners (`make plot-los`, run P8:
`signoff sim signoff/rxafe.toml los_block --corner tt,ss_hot,ss_cold,ff_cold --samples 0`;
schematic): LOS against the amplitude of a 1 Gb/s 1010 pattern at its input, from a 650 Ω source a
side, on the rising ramp (solid) and the falling ramp (dashed). The levels follow the poly tap
string, which the bias leg's current flows through, and the rectifier's gain; they sit highest at
ss_hot, where the preamplifier's gm is lowest, and the hysteresis stays at 3.10–3.21 dB.*

![PRBS7 eye at 1 Gb/s](eye_1g.png)

*PRBS7 at 1 Gb/s and 20 µA pp at tt and at ff_cold (`make plot-eye`, run P1: `signoff sim
signoff/rxafe.toml eye --corner tt,ss_hot,ss_cold,ff_cold --samples 0`; extracted TIA, rest
schematic). The eye is fully open at every corner, so the corners differ in the opening in mV,
which is the settled swing: 812 mV at tt, 917 at ss_hot, 878 at ss_cold and 713 at ff_cold,
where the low load resistors give the smallest swing. ff_cold is shown as the worst corner for
that reason. DJ is largest at ss_cold (0.0006 UI) but stays under 0.001 UI at every corner.*

![Transimpedance against frequency](zt_corners.png)

*Chain transimpedance with the photodiode model at 10 µA mean at the four locked corners
(`make plot-ac`, run P2: `signoff sim signoff/rxafe.toml ac --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`; extracted TIA, rest schematic). The low-frequency roll-off is the offset loop's
high-pass. Where it meets the loop's second pole the response rises above its 10 MHz value by
0.24 dB at ff_cold, 0.44 dB at tt, 0.52 dB at ss_hot and 0.91 dB at ss_cold (`peak_all_db` of
R0, held to 1 dB by the own row `chain_peaking`). An earlier draft of this curve showed 1.3 dB
at ss_cold, which moved the loop's second pole (design notes, offset loop).*

![Input-referred noise density](noise_density.png)

*Input-referred noise density onoise/|Z_T| at the four locked corners (`make plot-noise`, run
P3: `signoff sim signoff/rxafe.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0`;
extracted TIA, rest schematic). From 10 MHz to 300 MHz the density lies between 5.7 pA/√Hz
(ss_cold) and 7.3 pA/√Hz (ss_hot, at 300 MHz). Below 10 MHz it rises with the offset loop's
noise, which its second pole (about 2 MHz) filters: 6.8–9.0 pA/√Hz at 3 MHz and 9.0–11.2 pA/√Hz
at 1 MHz. It rises further below the loop's corner, where Z_T falls, and above the chain's
bandwidth, where the TIA's e_n·ωC noise is divided by a falling Z_T. The plot checks each curve against ngspice's own input
noise and the integrated output noise against the run's `irn_ua`.*

![Offset samples](offset_samples.png)

*Residual offset at the buffer output in 30 mismatch samples at tt (`make plot-offset`, run P4:
`signoff sim signoff/rxafe.toml offset --corner tt --samples 30`; extracted TIA, rest
schematic), the samples and seeds of the locked offset row.*

![Start-up after EN](startup.png)

*Start-up at tt (`make plot-startup`, run P5: `signoff sim signoff/rxafe.toml startup --corner
tt --samples 0`; extracted TIA, rest schematic). VDD ramps in 1 µs and EN rises at 2 µs; the
output leaves the ±10 mV band as the blocks come up, and the offset loop brings it back within
the band 2.7 µs after EN. The supply current is 8.3 mA enabled and 0.018 µA after EN falls at
27 µs.*

![Eye below limiting](eye_small.png)

*PRBS7 at 1 Gb/s below limiting at tt, 1 µA pp and 3 µA pp around the 10 µA mean (`make
plot-levels`, run P6: `signoff sim sweeps/levels.toml eye_levels --corner tt --samples 0 --at
ilow=... --at ihigh=...`; extracted TIA, rest schematic). At 1 µA pp the output swings 175 mV,
the chain's linear 176 kΩ; at 3 µA pp 495 mV, 6 % compressed. Intersymbol interference closes the
eye by 0.9 % and 0.7 %, with 0.0034 and 0.0016 UI of DJ. The edges settle without overshoot,
since the TIA's pole pair is well damped (chain peaking from 10 MHz up 0.015 dB at tt). The
model's eye at 1 µA pp opens 171.4 mV against these transistors' 173.6 mV (section Model).*

## Input range

The smallest photocurrent follows from the transistors' noise. With Gaussian noise of rms irn
at the decision point, a bit-error ratio of 1e-12 needs Q = 7.03, so the sensitivity is
2 · 7.03 · irn peak to peak. This is an estimate from `.noise` at the 10 µA mean, with the
decision at the eye centre and without ISI, which costs under 1 % of the eye at 1 µA pp (curve
above). Beside it, the model's sensitivity (`sens_uapp`): the amplitude at which Q = 7.03 on the
model's linear signal before the first limiter, with its noise and ISI, from PRBS7 runs of 5,096
bits. It is taken where the noise band is wider than the chain's and is the conservative figure
(section Model). The model has no RATE pin yet, so its figure is for the 1 Gb/s setting.

| corner | irn, RATE low / high (C3) | sensitivity, 2 · 7.03 · irn, RATE low / high | sensitivity, Q = 7.03 (model, C3) | C2: 2 · 7.03 · irn, model |
|---|---|---|---|---|
| tt | 0.345 / 0.397 µA | 4.85 / 5.58 µA pp | 6.00 µA pp | 4.79, 5.93 µA pp |
| ss_hot | 0.335 / 0.397 µA | 4.71 / 5.58 µA pp | 5.88 µA pp | 4.68, 5.83 µA pp |
| ss_cold | 0.281 / 0.331 µA | 3.95 / 4.65 µA pp | 4.97 µA pp | 3.91, 4.92 µA pp |
| ff_cold | 0.366 / 0.404 µA | 5.14 / 5.68 µA pp | 6.14 µA pp | 5.06, 6.03 µA pp |

C3 and C2 have the four drawn blocks extracted; C3's wider correction pair adds 0.002–0.006 µA of noise.

The largest photocurrent comes from the overload sweep under mismatch at every locked corner (O3,
`make overload-mismatch`, Input range: overload sweep, in `doc/`): PRBS7 at 1 Gb/s on transistors
(the four drawn blocks extracted, the offset loop, detector and selector schematic), a zero at 0 µA
and a one at 260, 350 or 450 µA pp, three fixed-seed mismatch samples and the nominal run at each
amplitude, judged by zero bit errors and DJ at most 0.2 UI. The input range is the overload, the
largest amplitude at which every run passes, over the sensitivity 2 · 7.03 · irn at the same corner,
irn from the noise bench of the same run.

| corner | irn (O3) | sensitivity | overload, every sample | input range | what limits it |
|---|---|---|---|---|---|
| tt | 0.345 µA | 4.85 µA pp | 350 µA pp | 37.2 dB | 450 µA pp fails on DJ, 0.232–0.254 UI in every run |
| ss_hot | 0.335 µA | 4.71 µA pp | 260 µA pp | 34.8 dB | 350 µA pp fails on DJ, 0.218–0.241 UI in every run |
| ss_cold | 0.281 µA | 3.95 µA pp | 260 µA pp | 36.4 dB | 350 µA pp fails on DJ, 0.201–0.219 UI in every run |
| ff_cold | 0.366 µA | 5.14 µA pp | ≥ 450 µA pp | ≥ 38.8 dB | every amplitude of the sweep passes |

**The input range is at least 34.8 dB at every locked corner**, over the 34 dB required (the 17 dB
optical of 1000BASE-SX). The 40 dB aimed at tt is not reached: it is 485 µA pp there, and 450 µA pp
already fails. The grid is coarse, so each overload is a lower bound: at ss_hot the true overload lies
between 260 and 350 µA pp. Bit errors never set the limit; every run has zero errors and the
vertical opening stays at least 99.8 % of the swing, since the limiting stages switch fully at the
sampling instant.

What sets the limit is the offset loop's correction range. The loop must sink 1.73 times the
mean photocurrent, because the TIA passes about 0.87 of each input current to its output node
and the floating photodiode drives both halves. The correction reaches its end at 163–169 µA at tt
(the `ocl_range` bench reads 155–171 µA over the corners), at about 195 µA pp. Beyond it the rest of
the mean stays at the TIA output as a differential DC level (67–85 mV at 260 µA pp, 142–152 mV at
350 µA pp at tt), which moves the LA's threshold off the middle of the TIA output's edges. Rising and
falling crossings then move apart (pulse-width distortion), and the DJ grows with that level: at tt
0.07–0.09 UI at 260 µA pp, 0.15–0.17 UI at 350 µA pp, 0.23–0.25 UI at 450 µA pp. A 40 dB range at tt
would need about 420 µA of correction. The slow corners lose most: the chain's gain to the TIA
output and the jitter per millivolt of level are highest there.

Before the correction range was widened from 79 to 155–171 µA (design notes, Offset loop: sidewall,
correction range and drawable sizes), the overload was 270 µA pp at tt without mismatch (O1, its
table kept in the same file) and 250 µA pp under five samples (O2), with the TIA alone extracted;
at ss_cold 200 µA pp read 0.22 UI of DJ without mismatch.

## Model

`model/rxafe.sv` is a real-number SystemVerilog model of the whole chain for the chip's own
simulations, run in Icarus Verilog (`iverilog -g2012`). It samples its pins 32 times a unit
interval in its own loop and reads like the block diagram:

```
i = (INP - INN)/2 + noise
  -> front end  K (1 + s/wz) / ((1 + s/(Q wp) + s^2/wp^2)(1 + s/wr))   TIA with photodiode and LA1's input
  -> high-pass  first order at the offset loop's crossover              -> fe_out, linear
  -> LA1..LA4   u = L tanh(A x / L) into a single pole
  -> buffer     the same, then OUTP/OUTN = VCM +/- y/2
```

### Pins and parameters

| pin | type | function |
|---|---|---|
| INP, INN | `input real` | current into each pin, A; the photocurrent flows into INP and out of INN |
| EN | `input logic` | high: chain on; its rise starts the model at the operating point of the input then present |
| OUTP, OUTN | `output real` | volts; with EN low both sit at VDD = VCM + L_buf/2 |

Every parameter but `UI_S` (1 ns) and `SEED` must be set; the model stops with `$fatal` naming a
parameter that is not. At time 0 it prints the noise bandwidth of its own linear path and the
noise current a sample that follows from it, σ = IRN_A·√((f_s/2)/ENBW).

| parameter | meaning | tt (R0) |
|---|---|---|
| `FE_ZT_OHM` | front end's DC transimpedance | 2309.5 Ω (67.27 dBΩ) |
| `FE_FZ_HZ` | its zero (negative: right half-plane) | −11.16 GHz |
| `FE_FP_HZ`, `FE_Q` | its pole pair | 2.411 GHz, 1.224 |
| `FE_FR_HZ` | its real pole | 1.078 GHz |
| `HP_F_HZ` | offset loop's high-pass corner | 88.1 kHz |
| `LA1_GAIN`, `LA1_FP_HZ`, `LA1_LIM_V` | first stage, with the 40 fF noise-bandwidth capacitor | 2.824, 2.148 GHz, 0.592 V |
| `LA2_*` | second stage | 2.831, 5.559 GHz, 0.603 V |
| `LA3_*` | third stage | 2.831, 5.495 GHz, 0.603 V |
| `LA4_*` | fourth stage, into the buffer | 2.831, 7.247 GHz, 0.603 V |
| `BUF_GAIN`, `BUF_FP_HZ`, `BUF_LIM_V`, `BUF_VCM_V` | buffer into the CDR load | 1.191, 11.21 GHz, 0.427 V, 1.597 V |
| `IRN_A` | input-referred noise current, rms | 0.386 µA |

The parameters come from ngspice runs of the chain at the corner (extracted TIA, rest schematic),
made by the `model` bench in the same run: one `.ac` of the whole chain with the offset loop
open above DC gives each block's transfer between its own nodes, fitted from 10 MHz to 3 GHz
(front end within 0.25 dB, stages within 0.16 dB at tt); the operating point gives each stage's
fully switched swing; `ocl_loop` gives the high-pass corner and the `noise` deck the noise
(design notes, Model).

### Using it in a chip simulation

`make model CORNER=tt` (or `ss_hot`, `ss_cold`, `ff_cold`) runs the `model` bench at that corner,
about 3 min on 3 cores, and writes `build/model/rxafe_params_tt.svh`, a generated file of
`localparam` lines whose first lines name the run. Include it inside the module that
instantiates the model and pass each value by name, as `model/rxafe_tb.sv` does:

```systemverilog
`include "rxafe_params_tt.svh"
rxafe #(.UI_S(UI_S), .FE_ZT_OHM(FE_ZT_OHM), .FE_FZ_HZ(FE_FZ_HZ), .FE_FP_HZ(FE_FP_HZ),
        .FE_Q(FE_Q), .FE_FR_HZ(FE_FR_HZ), .HP_F_HZ(HP_F_HZ), /* LA1..LA4, BUF */ .IRN_A(IRN_A),
        .SEED(SEED)) u_rxafe (.INP(ipd), .INN(-ipd), .EN(en), .OUTP(outp), .OUTN(outn));
```

Compile with `iverilog -g2012 -I build/model model/rxafe.sv your_bench.sv`. `rxmeas/svmodel.py`
builds and runs the model's own bench on a bit file from Python. The model does not hold: the
start-up after EN (it starts at its operating point), the offset loop's correction range (its
high-pass is linear, so it does not show the overload of section Input range), mismatch offset,
supply and temperature within a run (one parameter set a corner), and noise colour (its input
noise is white with the `noise` deck's total).

### Against the transistors (R0, `model` bench)

The tables below are R0's, on 1958101; C1 gives 2.85 % for the eye, 1.28 % and 0.0021 UI for
the linear opening and DJ and 2.78 % for the noise at tt, and 99.2 % for the long run.

| figure | model | transistors | difference | corner |
|---|---|---|---|---|
| PRBS7 eye opening, 1 Gb/s, 20 µA pp (`eye_error_pct`) | 788.6 mV | 811.7 mV | 2.84 % | tt |
| the same at the other corners | 887.3 / 852.4 / 672.4 mV | 916.5 / 878.0 / 712.9 mV | 3.19 / 2.92 / 5.67 % | ss_hot / ss_cold / ff_cold |
| PRBS7 eye opening at 1 µA pp, linear (`lin_error_pct`) | 171.4 mV | 173.6 mV | 1.26 % | tt |
| DJ at 1 µA pp (`lin_dj_error_ui`) | 0.0014 UI | 0.0034 UI | 0.0020 UI | tt |
| output noise rms (`noise_error_pct`) | 65.9 mV | 67.8 mV (`noise` deck, to 3 GHz) | 2.87 % | tt |
| −3 dB bandwidth of the fitted chain | 1012.6 MHz | 1007.5 MHz | 0.5 % | tt |

At 1 µA pp the transistor output swings 0.22 of its limited swing at tt (`lin_swing_ratio`),
so the linear comparison tests gain and poles, not the limiter's shape (review finding S3).
The model's limited eye is 2.8–5.7 % smaller than the transistors'. Its limits are the fully
switched swings taken from the operating point (twice the balanced load drop), which are 1–2 %
under the swing the transistors settle at (tt: 795.9 against 811.7 mV); and where the chain's gain
is lowest, at ff_cold, its tanh stages are not yet fully switched at 20 µA pp while the CML pairs
are (the model settles at 672.8 mV, 95.6 % of its 704.1 mV). The front-end fit is poorest at
ss_hot, 1.09 dB over 10 MHz–3 GHz, where the fitted chain's bandwidth is 851 MHz against the
transistors' 874 MHz.

### Long runs and sensitivity

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| PRBS31 from the all-ones state, 100,000 bits with noise: opening (`eye_long_pct`) | 99.17 % | 99.18 % | 99.88 % | 97.28 % |
| bit errors in that run | 0 | 0 | 0 | 0 |
| sensitivity, Q = 7.03 on `fe_out` (`sens_uapp`) | 6.49 µA pp | 6.36 µA pp | 5.34 µA pp | 6.58 µA pp |
| transistor estimate 2 · 7.03 · irn (`sens_tr_uapp`) | 5.42 µA pp | 5.24 µA pp | 4.36 µA pp | 5.76 µA pp |
| model's noise bandwidth: chain / front end alone | 1198 / 1701 MHz | 992 / 1457 MHz | 1032 / 1544 MHz | 1424 / 1856 MHz |

Q is taken on the linear signal before the first limiter (review finding S1), where the front
end alone passes the noise over a wider band than the whole chain: the model's sensitivity is
√(ENBW_front end / ENBW_chain) ≈ 1.1–1.2 times the transistor estimate, which divides the
chain's own output noise by its transimpedance. The decision circuit sees the chain's narrower
band, so the transistor estimate is the nearer figure for the link budget, and the model's is
the conservative one.

The model runs 590–650 bits a second in R0 (100,000 bits in 150–170 s of `vvp`, with the
other benches running beside it) against 0.6–0.7 bits a second for the transistor eye
(143 bits in 200–240 s of ngspice), 830–1000 times faster. Alone at tt (`signoff sim
signoff/rxafe.toml model --corner tt --samples 0` on commit d2fa4af) it runs 922 bits a second
against the transistor eye's 1.35, and the whole `model` bench, its ngspice decks, its fits and
its model runs, takes 2 min 58 s on 3 cores.


## What was not run

- The input range on a finer grid than 260, 350 and 450 µA pp, or with more than three mismatch
  samples a corner (O3), and the sensitivity from a transistor transient with noise: ngspice's devices are silent in transient, so the transistors' sensitivity is the
  `.noise` estimate above and the model's comes from its own injected noise.
- The model against the transistors at the corners other than tt is printed by the `model`
  bench in R0 and reported above, but judged by no row; C1 runs it at tt for its rows. The
  model's parameters and comparison above are R0's; C1's own-row figures at tt are in the
  Electrical characteristics.
- The model has no RATE or LOS pin yet: it describes the 1 Gb/s setting and has no detector.
- LOS with RATE high: every LOS deck and the thresholds run with RATE low.
- Light returning after dark (N1) at ss_hot and ff_cold, under mismatch, and beyond 2 µs after the
  light comes on: the time until the offset loop has taken the mean photocurrent's offset, and the
  jitter while it does, were not measured.
- The chain's peaking over its whole sweep at the crossed corners is not part of `make crossed`,
  which runs block benches and the eye; on the four drawn blocks `ac` and `rate_ac` were run once
  at the crossings by a scratch configuration (Corners, in `doc/`) before the offset loop was
  re-sized, and every figure held; they were not run there again.
- The curves P1–P6 and the model's tables were not drawn again on 23eb628, nor any curve on the
  four drawn blocks (b857ccd).
- On the four drawn blocks these were not run again: `make los-mismatch` (M1), `make overload`
  (O1, the nominal sweep at tt before the correction range was widened), `make crossed` with the
  re-sized offset loop (X2 is on b857ccd's loop; only `ocl_loop` and `ocl_fast` were run at the
  crossed corners, design notes) and the plots. Their figures are from the runs named with them.
- The drawn blocks' rows are simulated without mismatch: each block's configuration runs its row
  at the four locked corners; the chain's mismatch rows (offset, function) do run on the
  extractions in C3.
- The drawn TIA's five 1.41 µm bias resistors carry no sidewall in any chain bench: Magic's
  extraction has no resistor body, and the project's own extraction that adds it is not built yet
  (pending list, `tia_sidewall`).
