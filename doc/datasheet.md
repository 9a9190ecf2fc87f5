# rxafe datasheet (draft)

rxafe is a 1 Gb/s differential optical receiver front end in SKY130. It takes the differential
current of a spatially modulated 850 nm photodiode and gives a limited CML signal to the
clock-and-data-recovery input of a very-short-reach link chip. The transimpedance amplifier (TIA)
is a dual negative feedback feed-forward common-gate (DNFFCG) stage, followed by four resistively
loaded CML limiting stages, a CML buffer into the CDR input, an offset-cancellation loop around
the whole chain and a mirror bias tree from one reference current. It is built from
nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 only, runs from one 1.8 V supply and has
no logic.

Every figure below is a transistor simulation in ngspice and names the run that made it. In
every chain bench the TIA is simulated from its drawn layout (Magic extraction, capacitance
only) and the other blocks are schematics with estimated wire loads. signoff's own table and
`values.csv` label such rows "on the schematic", because the configuration is of kind models,
although the runs' netlists hold the extracted TIA.

## Block diagram

```
           +-- offset loop: R_f -> integrator (C_f) -> driver -> pfet/NMOS-cap low-pass -> Gm_c --+
           |  senses OUTP/OUTN                                       sinks at the TIA outputs  |
           v                                                                                   |
 PD --> [ TIA, DNFFCG ] --> [LA1]->[LA2]->[LA3]->[LA4] --> [CML buffer] --> OUTP/OUTN --> CDR
 IREF, EN --> [ bias: PMOS mirror tree, one 50 uA leg per block ]
```

The offset loop senses the buffer outputs and sinks a differential correction current at the
TIA outputs. It cancels the offsets of the chain and the mean photocurrent, and sets the chain's
high-pass corner (63–139 kHz). A 40 fF MIM capacitor across the first LA stage's outputs sets
the chain's noise bandwidth.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| INP, INN | in | photodiode anodes; the photocurrent flows into INP and out of INN |
| OUTP, OUTN | out | limited CML data to the CDR input, 356–458 mV pp a side settled, common mode about VDD − 0.2 V |
| IREF | in | 50 µA pushed into the pin from the chip's reference, pin at about 0.6 V |
| EN | in | 1.8 V CMOS, high is on; low turns every bias off, the outputs go to VDD and the supply current falls below 0.1 µA |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71–1.89 V |
| temperature | 0–85 °C |
| reference current | 50 µA into IREF |
| photodiode | 830 fF to ground and 50 Ω in series on each side (bench model) |
| photocurrent | 10 µA mean, 20 µA pp, NRZ at 1 Gb/s (the specification's operating point) |
| output load | the CDR input: per side the gate of an nfet_01v8_lvt, W = 4 µm, L = 0.15 µm, and 30 fF of route |

The four locked corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, R and C high), ss_cold
(1.71 V, 0 °C, R and C high) and ff_cold (1.89 V, 0 °C, R and C low). The crossed corners are
in Corners (in `doc/`).

## Runs

| run | command | commit | verdict |
|---|---|---|---|
| R1 | `signoff run signoff/rxafe.toml -j 3` | b497263 | SIGNOFF OPEN: 16 of 18 rows met, the two model rows open (pending) |
| R2 | `signoff run signoff/tia.toml -j 3` | b497263 | SIGNOFF PASS |
| P1–P6 | `make plots`, the runs named under each curve (12 min 50 s on 3 cores) | 03d162f | every curve drawn, figures as R1 |
| O1 | `make overload`: `signoff sim sweeps/levels.toml eye_levels --corner tt --samples 0 --at ilow=0 --at ihigh=20u,...,1000u -j 3`, table in Input range: overload sweep (in `doc/`) | 7d3687a, same circuits | 270 µA pp passes, 280 µA pp fails |

R1 and R2 ran on 3 cores; R1 took 28 min, of which 21.5 min were its rows' simulations.

## Electrical characteristics

Min and max are over the four locked corners, typical is tt. "Extracted TIA" means the chain
with the TIA from its layout and the other blocks as schematics. Every row comes from R1. The
limits are the specification's, except those of the own rows, which the project set.

| figure | limit | min | typ | max | worst at | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 1 Gb/s, 20 µA pp (`function_tt`, `function`) | 0 | 0 | 0 | 0 | every corner | extracted TIA |
| chain −3 dB bandwidth with the photodiode model | ≥ 700 MHz | 866.2 | 1005.2 | 1201.8 | ss_cold | extracted TIA |
| midband transimpedance at 10 MHz | ≥ 80 dBΩ | 98.81 | 104.91 | 111.38 | ff_cold | extracted TIA |
| input-referred noise, output noise to 3 GHz over midband Z_T | ≤ 0.6 µA rms | 0.310 | 0.385 | 0.409 | ff_cold | extracted TIA |
| vertical eye opening, 1 Gb/s, 20 µA pp | ≥ 60 % | 100 | 100 | 100 | every corner | extracted TIA |
| deterministic jitter, 1 Gb/s, 20 µA pp | ≤ 0.2 UI | 0.00027 | 0.00027 | 0.00059 | ss_cold | extracted TIA |
| residual offset, mean ± 3σ of 30 mismatch samples (tt) | ±10 mV | −2.08 | 0.74 (mean) | 3.56 | tt | extracted TIA |
| power, running PRBS7 (row at tt) | ≤ 50 mW | 13.02 | 15.04 | 17.63 | ff_cold | extracted TIA |
| offset-loop phase margin | ≥ 60° | 73.5 | 85.3 | 87.8 | ss_cold | extracted TIA |
| TIA loop gain margin, broken at Vx | ≥ 6 dB | 38.3 | 41.6 | 46.4 | ff_cold | extracted TIA |
| bias start-up after EN | ≤ 1 µs | 0.186 | 0.474 | 0.732 | ss_cold | extracted TIA |
| eye opening at 1.25 Gb/s (stretch) | ≥ 50 % | 100 | 100 | 100 | every corner | extracted TIA |
| input-referred noise (stretch) | ≤ 0.45 µA rms | 0.310 | 0.385 | 0.409 | ff_cold | extracted TIA |
| model against transistors, PRBS7 eye opening (`model_agreement`) | ≤ 10 % | | | | | model, not yet run |
| model, PRBS31 eye opening (`eye_long_model`) | ≥ 60 % | | | | | model, not yet run |
| model, sensitivity at BER 1e-12 (`sensitivity_model`, stretch) | | | | | | model, not yet run |
| offset-loop phase margin, fast-acquisition mode (own row) | ≥ 45° | 69.9 | 74.3 | 78.8 | ss_cold | extracted TIA |
| offset-loop integrator common-mode phase margin (own row) | ≥ 45° | 59.6 | 72.2 | 76.9 | ss_cold | extracted TIA |
| residual offset, mean ± 3σ of 10 samples a corner (own row) | ±10 mV | −1.71 | −1.62 to 3.45 | 3.56 | ff_cold | extracted TIA |
| PRBS7 bit errors under mismatch, 10 samples at ff_cold (own row) | 0 | 0 | | 0 | | extracted TIA |

The power row is judged at tt alone; min and max are the eye bench's `power_mw` at ss_cold and
ff_cold in the same run. The 30 offset samples have a mean of 0.74 mV and σ of 0.94 mV. The
model rows wait for the model and its `model` bench (section Model below); they are listed in
`signoff/pending`, so R1 is OPEN and not signed off.

### Further figures of the same run

These are printed by the benches of R1, or read from the curves where marked, and judged by no
row.

| figure | min | typ | max | at the extreme | budget |
|---|---|---|---|---|---|
| settled output swing, differential | 713 mV | 812 mV | 917 mV | ff_cold, ss_hot | 600 mV (300 mV a side) |
| chain peaking from 10 MHz up | 0.0015 dB | 0.0072 dB | 0.0072 dB | ss_hot, tt | 1 dB |
| rise of Z_T near the offset loop's crossover, 0.4–0.8 MHz (P2) | 0.3 dB | 0.6 dB | 1.3 dB | ff_cold, ss_cold | 1 dB of peaking |
| offset-loop crossover, the chain's high-pass corner | 63.1 kHz | 87.8 kHz | 138.6 kHz | ff_cold, ss_cold | 50–150 kHz |
| offset-loop DC gain | 60.9 dB | 67.2 dB | 75.3 dB | ff_cold, ss_cold | ≥ 54 dB |
| TIA local loop phase margin | 52.1° | 53.8° | 60.9° | ss_cold, ff_cold | |
| output within 10 mV of balance after EN | 4.6 µs | 5.9 µs | 7.5 µs | ff_cold, ss_hot | ≤ 20 µs |
| supply current with EN low | 0.011 µA | 0.018 µA | 0.040 µA | ss_cold, ff_cold | ≤ 5 µA |
| TIA share of the input-referred noise | 0.291 µA | 0.359 µA | 0.375 µA | ss_cold, ff_cold | ≤ 0.45 µA |
| LA share (the buffer's is under 0.003 µA) | 0.050 µA | 0.068 µA | 0.083 µA | ss_cold, ff_cold | ≤ 0.15 µA with the buffer |
| offset-loop share | 0.037 µA | 0.043 µA | 0.048 µA | ss_cold, ff_cold | ≤ 0.1 µA |
| photodiode series resistance share | 0.088 µA | 0.114 µA | 0.133 µA | ss_cold, ff_cold | |
| correction range of the offset loop | 74.1 µA | 76.9–82.6 µA | 85.0 µA | ss_cold, ff_cold | ≥ 40 µA |
| largest share of the correction range used under mismatch | | 42.6 % | | tt, one of 30 samples | |

### The drawn TIA

R2 checks the drawn TIA alone: zero DRC errors in KLayout's deck and in Magic, an LVS match, and
the planted layout fault (the drains of one M4 and one M9 unit crossed) fails LVS. The cell is
334 × 106.5 µm (35,577 µm²).

| figure (extracted TIA alone, photodiode model, into one LA stage) | limit | min | typ | max | worst at | source |
|---|---|---|---|---|---|---|
| −3 dB bandwidth (`tia_bandwidth`) | ≥ 700 MHz | 1576.9 | 1660.8 | 1667.7 | ss_hot | extracted TIA, R2 |
| wiring capacitance mismatch of INP and INN (`tia_cin_match`) | ≤ 2 % | | 0.67 % | | | extracted TIA, R2 |
| differential transimpedance | | 65.9 dBΩ | 67.3 dBΩ | 68.4 dBΩ | ff_cold | extracted TIA, R2 |

The wiring capacitance is 57.95 fF on INP and 58.34 fF on INN.

![TIA layout](tia_layout.png)

*The drawn TIA, from `make layout-png` (layout, `layout/tia.tcl`).*

## Curves

Each curve is drawn by `make plots` from its own `signoff sim` run, whose command is printed
under the plot. The runs give the same figures as R1 at the same corners.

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
0.3 dB at ff_cold (759 kHz), 0.6 dB at tt (603 kHz), 0.7 dB at ss_hot (398 kHz) and 1.3 dB at
ss_cold (381 kHz). The `ac` bench's `peak_db` is taken from 10 MHz up and does not see this
rise, and at ss_cold it is above the architecture's 1 dB peaking budget; no row judges it.*

![Input-referred noise density](noise_density.png)

*Input-referred noise density onoise/|Z_T| at the four locked corners (`make plot-noise`, run
P3: `signoff sim signoff/rxafe.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0`;
extracted TIA, rest schematic). From 3 MHz to 300 MHz the density lies between 5.7 pA/√Hz
(ss_cold) and 7.8 pA/√Hz (ff_cold). It rises below the offset loop's corner, where Z_T falls,
and above the chain's bandwidth, where the TIA's e_n·ωC noise is divided by a falling Z_T. The plot checks each curve against ngspice's own input
noise and the integrated output noise against the run's `irn_ua`.*

![Offset samples](offset_samples.png)

*Residual offset at the buffer output in 30 mismatch samples at tt (`make plot-offset`, run P4:
`signoff sim signoff/rxafe.toml offset --corner tt --samples 30`; extracted TIA, rest
schematic), the samples and seeds of the locked offset row.*

![Start-up after EN](startup.png)

*Start-up at tt (`make plot-startup`, run P5: `signoff sim signoff/rxafe.toml startup --corner
tt --samples 0`; extracted TIA, rest schematic). VDD ramps in 1 µs and EN rises at 2 µs; the
output leaves the ±10 mV band as the blocks come up, and the offset loop brings it back within
the band 5.9 µs after EN. The supply current is 8.3 mA enabled and 0.018 µA after EN falls at
27 µs.*

![Eye below limiting](eye_small.png)

*PRBS7 at 1 Gb/s below limiting at tt, 1 µA pp and 3 µA pp around the 10 µA mean (`make
plot-levels`, run P6: `signoff sim sweeps/levels.toml eye_levels --corner tt --samples 0 --at
ilow=... --at ihigh=...`; extracted TIA, rest schematic). At 1 µA pp the output swings 175 mV,
the chain's linear 176 kΩ; at 3 µA pp 495 mV, 6 % compressed. Intersymbol interference closes the
eye by 0.8 % and 0.7 %, with 0.0031 and 0.0013 UI of DJ. The edges settle without overshoot,
since the TIA's pole pair is well damped (chain peaking 0.007 dB at tt).*

## Input range

The smallest photocurrent follows from the transistors' noise. With Gaussian noise of rms irn
at the decision point, a bit-error ratio of 1e-12 needs Q = 7.03, so the sensitivity is
2 · 7.03 · irn peak to peak. This is an estimate from `.noise` at the 10 µA mean, with the
decision at the eye centre and without ISI, which costs under 1 % of the eye at 1 µA pp (curve
above). The model's own sensitivity row will go beside it.

| corner | irn (R1) | sensitivity, 2 · 7.03 · irn |
|---|---|---|
| tt | 0.385 µA | 5.42 µA pp |
| ss_hot | 0.372 µA | 5.24 µA pp |
| ss_cold | 0.310 µA | 4.36 µA pp |
| ff_cold | 0.409 µA | 5.76 µA pp |

The largest photocurrent comes from the overload sweep (O1, Input range: overload sweep, in `doc/`): PRBS7 at
1 Gb/s on transistors at tt, a zero at 0 µA and a one at the amplitude, judged by zero bit
errors and DJ at most 0.2 UI.

| amplitude | bit errors | DJ | offset loop |
|---|---|---|---|
| 20–90 µA pp | 0 | ≤ 0.0003 UI | cancels the mean, correction 17.3–77.6 µA |
| 100 µA pp | 0 | 0.022 UI | at the end of its range, 79.2 µA |
| 200 µA pp | 0 | 0.154 UI | saturated, 124 mV left at the TIA output |
| 270 µA pp | 0 | 0.197 UI | saturated, 197 mV left at the TIA output |
| 280 µA pp | 0 | 0.202 UI (fails) | saturated |
| 1000 µA pp | 0 | 0.408 UI (fails) | saturated |

The overload limit is **270 µA pp at tt**: every amplitude up to it passes, and 280 µA pp fails
on jitter. Bit errors never set the limit. Up to 1000 µA pp every bit is right and the vertical
opening stays 100 % of the 812 mV swing, since the limiting stages switch fully at the sampling
instant.

What sets the limit is the offset loop's correction range. The loop must sink 1.73 times the
mean photocurrent, because the TIA passes about 0.87 of each input current to its output node
and the floating photodiode drives both halves. Between 90 and 100 µA pp (45–50 µA mean) the
correction reaches its end at 79.2 µA. Beyond it the rest of the mean stays at the TIA output as
a differential DC level, which moves the LA's threshold off the middle of the TIA output's edges.
Rising and falling crossings then move apart (pulse-width distortion), and the DJ grows with that
level, to 0.154 UI at 200 µA pp, past 0.2 UI between 270 and 280 µA pp, and to 0.36 UI at
500 µA pp and 0.41 UI at 1000 µA pp.

With the sensitivity of 5.4 µA pp at tt, the input range spans a ratio of about 50 (34 dB in
photocurrent). The sweep has no mismatch. Under mismatch a sample's own offset uses part of the
correction range (up to 43 % in the 30 offset samples at tt), so in such a sample the loop would
saturate at a lower amplitude and the jitter limit would move down. That case and the other
corners were not run.

## Model

This section is filled by the model's bench: the real-number SystemVerilog model of the chain
(`model/rxafe.sv`) and the `model` bench of `signoff/rxafe.toml`, which give the rows
`model_agreement`, `eye_long_model` and `sensitivity_model`, are not built yet.

## What was not run

- The model rows, which wait for the model.
- The input range at corners other than tt, and the sensitivity from a transient with noise:
  ngspice's devices are silent in transient, so the sensitivity is the `.noise` estimate above.
- Mismatch in the curves other than the offset samples; the eye under mismatch is the own row
  `function_mismatch` at ff_cold.
