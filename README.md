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
                              |      |
                 RATE --> [ratesel] [los: preamplifier, coupling, rectifier and replica,
                                          filter, comparator with hysteresis] --> LOS
 IREF, EN --> [ bias: PMOS mirror tree, one 50 uA leg per block ]
```

The transimpedance amplifier is a dual negative feedback feed-forward common-gate (DNFFCG) stage
after "A compact, low-power-consumption 5-Gbps OEIC receiver without equalizer fabricated in
0.18-µm CMOS technology" (IEICE Electronics Express), section 2.2: a gain-boosted local loop holds
the input node, so the input resistance is low without a large input pair. Four resistively loaded
CML stages limit the signal, a CML buffer drives the CDR load, and a slow loop senses the buffer
outputs and sinks a correction current at the TIA outputs to cancel the offset and the mean
photocurrent. A capacitor across the first LA stage's outputs sets the noise bandwidth for 1 Gb/s;
the RATE pin takes it out for 1.25 Gb/s (`ratesel`). A loss-of-signal detector on the second LA
stage's outputs drives the LOS pin (`los`): a small preamplifier, a coupling high-pass of 61–98 ns that
keeps offsets and the offset loop's slow settling out, a full-wave rectifier against a replica
whose inputs carry the threshold, a 30 ns filter and a comparator with hysteresis (3.1–3.2 dB on the
detector's block bench).

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| INP, INN | in | photodiode anodes; the photocurrent flows into INP and out of INN, with 10 µA mean and 20 µA pp |
| OUTP, OUTN | out | limited CML data to the CDR input, about 400 mV pp per side, common mode about VDD − 0.2 V |
| IREF | in | 50 µA pushed into the pin from the chip's reference, pin at about 0.6 V |
| EN | in | 1.8 V CMOS, high is on; low turns every bias off, the outputs go to VDD, LOS goes high and the supply current falls to at most 5 µA (own row `off_current`) |
| RATE | in | 1.8 V CMOS; low selects the 1 Gb/s setting, high the 1.25 Gb/s setting, which takes the noise-bandwidth capacitor off LA1's outputs |
| LOS | out | 1.8 V CMOS, loss of signal; high while the input is under the assert level, while EN is low and until the offset loop's fast acquisition after EN is over; low while a signal over the deassert level is present |

## Results

The datasheet (`doc/datasheet.md`) has every figure with its minimum, typical and maximum over
the corners, the curves, the input range, the detector's thresholds and the model. The table
below is its summary. Every transistor figure comes from the clean-clone CI run on commit 8be231d
(the datasheet's run C3, `.ci/run`, which runs `signoff run` on every configuration). In every
chain bench of that run the TIA, the four LA stages, the buffer and the bias tree are simulated
from their layouts (Magic's extraction, capacitance only), and the offset loop, the detector and
the rate selector are schematics at sizes the kit's generators draw, with estimated wire loads and
the estimated sidewall of every resistor of 1.41 µm or less, as are the routes between blocks.
The corners are the four locked ones: tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, R and C high),
ss_cold (1.71 V, 0 °C, R and C high) and ff_cold (1.89 V, 0 °C, R and C low). signoff's own
table labels each row of a configuration of kind models "on the schematic", although the
netlists hold the four extractions. Every locked row is read with RATE low. Rows marked model
come from the real-number model in Icarus Verilog, with parameters from ngspice runs of the same
chain at the same corner. The last column gives the run before (C2, commit b857ccd, before the
offset loop was re-sized and the resistors' sidewall was simulated).

| figure | limit | tt | worst, at | source | C2: tt, worst |
|---|---|---|---|---|---|
| PRBS7 bit errors, 1 Gb/s, 20 µA pp | 0 | 0 | 0, every corner | transistors | 0, 0 |
| chain −3 dB bandwidth with the photodiode model | ≥ 700 MHz | 885 MHz | 761 MHz, ss_hot | transistors | 885, 764 MHz |
| midband transimpedance | ≥ 80 dBΩ | 103.4 dBΩ | 98.1 dBΩ, ff_cold | transistors | 103.6, 98.4 dBΩ |
| input-referred noise, to 3 GHz | ≤ 0.6 µA (stretch 0.45) | 0.345 µA | 0.366 µA, ff_cold | transistors | 0.341, 0.360 µA |
| vertical eye opening, 1 Gb/s | ≥ 60 % | 100 % | 100 %, every corner | transistors | 100, 100 % |
| deterministic jitter, 1 Gb/s | ≤ 0.2 UI | 0.0004 UI | 0.0009 UI, ss_hot | transistors | 0.0005, 0.0009 UI |
| residual offset, mean + 3σ of 30 samples | ±10 mV | 3.07 mV (tt only) | | transistors | 3.15 mV |
| power, running PRBS7 | ≤ 50 mW | 15.5 mW (tt only) | | transistors | 15.4 mW |
| offset-loop phase margin | ≥ 60° | 87.5° | 84.5°, ss_cold | transistors | 88.3°, 83.1° |
| TIA loop gain margin, broken at Vx | ≥ 6 dB | 41.6 dB | 38.3 dB, ff_cold | transistors | 41.6, 38.3 dB |
| bias start-up after EN | ≤ 1 µs | 0.41 µs | 0.61 µs, ss_cold | transistors | 0.47, 0.65 µs |
| eye opening at 1.25 Gb/s, RATE high (stretch) | ≥ 50 % | 100 % | 100 %, every corner | transistors | 100, 100 % |
| model's PRBS7 eye opening against the transistors' (`model_agreement`) | ≤ 10 % | 3.39 % (tt only) | | model and transistors | 3.35 % |
| model's PRBS31 eye opening, 100,000 bits with noise (`eye_long_model`) | ≥ 60 % | 98.9 % (tt only) | | model | 98.9 % |
| model's sensitivity at BER 1e-12 (stretch, no limit) | | 6.00 µA pp | 6.14 µA pp, ff_cold | model | 5.93, 6.03 µA pp |
| offset-loop phase margin, fast-acquisition mode (own row) | ≥ 45° | 91.6° | 80.8°, ss_cold | transistors | 95.9°, 84.9° |
| offset-loop integrator common-mode phase margin (own row) | ≥ 45° | 77.3° | 65.0°, ss_cold | transistors | 72.2°, 59.7° |
| chain peaking over 1 kHz–20 GHz (own row) | ≤ 1 dB | 0.41 dB | 0.77 dB, ss_cold | transistors | 0.38, 0.76 dB |
| residual offset, mean + 3σ of 10 samples a corner (own row) | ±10 mV | | 3.03 mV, ff_cold | transistors | 3.10 mV |
| PRBS7 bit errors under mismatch, 10 samples at ff_cold (own row) | 0 | | 0 | transistors | 0 |
| model's output noise rms against the `noise` deck's (own row) | ≤ 10 % | 1.53 % (tt only) | | model and transistors | 1.58 % |
| model's opening at 1 µA pp against the transistors' (own row) | ≤ 10 % | 0.70 % (tt only) | | model and transistors | 0.92 % |
| model's DJ at 1 µA pp against the transistors' (own row) | ≤ 0.05 UI | 0.0014 UI (tt only) | | model and transistors | 0.0028 UI |
| supply current with EN low (own row) | ≤ 5 µA | 0.040 µA | 0.067 µA, ss_hot | transistors | 0.039, 0.064 µA |

The drawn LA stages cost the chain 11 % of its bandwidth (885 against 999 MHz at tt with the
schematic stage, `signoff sim`): each stage output carries 7.9 fF of wiring and each input 5.3 fF,
against the 3 fF estimated before (design notes, LA stage, buffer and bias layout). Every row
holds, with 9 % to spare on the bandwidth at ss_hot; the bandwidth budget of 850 MHz is no longer
met there. The noise falls with the bandwidth.

The offset loop is sized with the sidewall of its poly resistors (0.47 pF a side on the old
4.6 MΩ R_f, which took its phase margin to 66° and the chain's peaking to 2.5 dB at ss_cold): R_f
is 2.32 MΩ in 24 units of 96 µm, C_f 34.2 pF in 19 MIM units, and its correction range 155–171 µA
over the corners (`ocl_range`, own row `offset_correction_budget` ≥ 150 µA), from 79 µA. The
input range under three mismatch samples (`make overload-mismatch`, O3) is 37.2 dB at tt (350 µA
pp over 4.85 µA pp), 34.8 dB at ss_hot, 36.4 dB at ss_cold and at least 38.8 dB at ff_cold, over
the 34 dB required at every corner; the 40 dB aimed at tt is not reached, since the DJ passes
0.2 UI at 450 µA pp once the correction is saturated (datasheet, Input range; design notes,
Offset loop: sidewall, correction range and drawable sizes).

### 1.25 Gb/s setting

RATE high takes the noise-bandwidth capacitor off LA1's outputs. Own rows, C3, every locked
corner, transistors with the four drawn blocks extracted:

| figure | limit | tt | worst, at | C2: tt, worst |
|---|---|---|---|---|
| chain −3 dB bandwidth | ≥ 875 MHz | 1026 MHz | 925 MHz, ss_cold | 1024, 926 MHz |
| bandwidth over the 1 Gb/s setting's | ≥ 1.1 | 1.160 | 1.117, ff_cold | 1.158, 1.115 |
| chain peaking over 1 kHz–20 GHz | ≤ 1 dB | 0.41 dB | 0.77 dB, ss_cold | 0.38, 0.76 dB |
| input-referred noise, to 3 GHz | ≤ 0.6 µA | 0.397 µA | 0.404 µA, ff_cold | 0.392, 0.397 µA |
| PRBS7 at 1.25 Gb/s, 20 µA pp: bit errors, opening, DJ | 0, ≥ 60 %, ≤ 0.2 UI | 0, 100 %, 0.0008 UI | 0, 100 %, 0.0008 UI (tt) | DJ 0.0008, 0.0008 UI |
| PRBS7 at 1 Gb/s with RATE toggled twice: errors outside 5 UI after each edge (tt, ff_cold) | 0 | 0 | 0 | 0 |

The sensitivity 2 · 7.03 · irn is 4.85 µA pp at tt (3.95–5.14 over the corners) at RATE low and
5.58 µA pp (4.65–5.68) at RATE high. The rate selector leaves 6.9–9.2 fF a side on LA1's outputs
when off, over the plan's 4 fF; that budget is on the pending list. The RATE-high bandwidth keeps
6 % over its row at ss_cold, and 878 MHz at the crossed corner ff_cold_rchigh (Corners, in `doc/`).

### Loss-of-signal detector

Own rows, C3, every locked corner; the hysteresis and power rows are the detector alone on its
block bench (schematic), the times come from one chain deck an event (transistors, four drawn
blocks extracted):

| figure | limit | tt | worst, at |
|---|---|---|---|
| deassert time at 5 µA pp, and no rise through a 31-bit run | ≤ 0.5 µs, 0 edges | 0.037 µs, 0 | 0.088 µs, ff_cold |
| assert time, 20 to 1.2 µA pp | ≤ 0.5 µs | 0.046 µs | 0.052 µs, ss_hot |
| assert time at light off | ≤ 0.5 µs | 0.163 µs | 0.195 µs, ss_cold |
| LOS falling through the start-up at the 10 µA mean | 0 | 0 | 0, every corner |
| hysteresis, block bench | 2–6 dB | 3.16 dB | 3.12 dB, ff_cold |
| hysteresis, 30 mismatch samples at tt | 2–6 dB | | 2.89 dB, sample 19 |
| power | ≤ 0.5 mW | 0.284 mW | 0.308 mW, ff_cold |

Input-referred thresholds in the chain from slow PRBS7 ramps at the four locked corners, with the
chain's noise at N2 from `.noise` added in power (`make los-thresholds`, L2 on commit 6bd9af7, the
four drawn blocks extracted): assert 2.86 and deassert 3.75 µA pp at tt without noise (2.81 and 3.71
with it); 2.99/3.73 at ss_hot, 2.01/2.58 at ss_cold and 3.58/5.03 at ff_cold. Every locked corner
asserts over 1.2 µA pp with at least 4.25 dB to spare with noise, but **at ff_cold the deassert
level sits on the 5 µA pp edge** (0.05 dB over without noise, 0.00 dB with it, against the 0.5 dB
asked of a noisy margin): it is on the pending list with a lower tap string tried on the block bench
(design notes, Loss-of-signal detector). The locked row at 5 µA pp is its own chain deck, which
deasserts at every locked corner (table above). At 85 °C with fast transistors and low R and C, at
1.71 V and at 1.89 V, LOS fails to deassert at 5 µA pp: the deassert level there is over the window.
The hysteresis in the chain is 1.9–3.0 dB, with the ramp's lag in it; at ss_hot it is under the
block bench's 2 dB (datasheet, Loss-of-signal detector). Under three mismatch samples at ss_cold and
at ff_cold every sample asserted at 1.2 µA pp and deasserted at 5 µA pp within 0.08 µs
(`make los-mismatch`, M1 on 23eb628 with the TIA alone extracted, not run again).

Light returning after dark (`make light-on`, N1, outside CI): from the dark operating point, PRBS7
at 20 µA pp about the 10 µA mean at once. LOS falls in 0.023 µs at tt and 0.027 µs at ss_cold, and
every bit is right from 0.255 and 0.486 µs on in the noiseless transient. The offset loop's fast
acquisition follows EN only, so its main path alone takes the mean photocurrent's offset (about the
signal's half swing at the TIA outputs) at 1.5–1.6 mV/µs: the eye stays one-sided for microseconds,
and the zeros reach a 1e-12 margin with the chain's noise only about 3.5–4 µs after the light comes
on (an estimate, datasheet, Loss-of-signal detector).

### The drawn blocks

Four leaf blocks are drawn, each by a short Magic Tcl script under `layout/` that places the kit's
device generators and wires them by explicit rectangles, with the geometry they share in
`layout/geom.tcl`. Each has its own configuration of kind analog with its locked limits, and
each gives SIGNOFF PASS in CI (C3): zero DRC errors in the kit's KLayout deck and in Magic's
full rules, an LVS match in netgen, and its one row on the extracted block alone at the four
locked corners. Every cell keeps the TIA's outline: the signal axis at y = 0, VSS straps on
metal1 at ±40.96 µm and VDD straps on metal2 at ±43.96 µm across the whole width, so that cells
placed side by side join their supplies, inputs on the left edge and outputs on the right.

| block | size | area | DRC errors (KLayout, Magic) | LVS | matching | locked row (extracted block alone) | limit | tt | worst, at |
|---|---|---|---|---|---|---|---|---|---|
| `tia` | 334 × 106.5 µm | 35,577 µm² | 0, 0 | match | every P/N pair a cross-quad with dummies, resistor pairs cross-coupled over two rows | `tia_bandwidth`, with the photodiode model, into one LA stage | ≥ 700 MHz | 1669 MHz | 1578 MHz, ss_hot |
| `la_stage` | 22.2 × 89.9 µm | 1,996 µm² | 0, 0 | match | input pair a cross-quad with dummies, loads mirrored about the axis between dummies, tail units over them, OUTP/OUTN mirrored | `la_stage_bandwidth`, driven by a schematic stage, into one and 7 fF | ≥ 4000 MHz | 5075 MHz | 4153 MHz, ss_hot |
| `cmlbuf` | 51.0 × 89.9 µm | 4,590 µm² | 0, 0 | match | as `la_stage`, tail units beside the pair | `cmlbuf_swing`, a side, into the CDR input, driven by a switched schematic stage | ≥ 300 mV pp | 413.7 mV | 363.2 mV, ff_cold |
| `bias` | 123.5 × 90.7 µm | 11,199 µm² | 0, 0 | match | the nine mirror pfets interdigitated in one row with dummies (D A B … I I … B A D), cascodes above them likewise, the NMOS reference and its mirror interleaved | `bias_leg_error`, every leg into its 1.3 kΩ and a block's local diode | ≤ 3 % | 0.29 % | 0.78 %, ss_cold |

![TIA layout](doc/tia_layout.png)
![LA stage layout](doc/la_stage_layout.png)
![buffer layout](doc/cmlbuf_layout.png)
![bias tree layout](doc/bias_layout.png)

The TIA's planted layout fault (the drains of one M4 and one M9 unit crossed) fails LVS in C3. The
TIA's own bench takes the offset loop's mean correction as a sink of 85 µA a side, half the
re-sized loop's tail (40 µA before); its rows below are from `signoff run signoff/tia.toml` on the
commit after C3 that made that change (SIGNOFF PASS), and C3 read 1671 and 1585 MHz with 40 µA.
Its own table, the extracted TIA alone with the photodiode model into one schematic LA stage:

| figure | limit | tt | worst, at |
|---|---|---|---|
| −3 dB bandwidth (`tia_bandwidth`) | ≥ 700 MHz | 1669 MHz | 1578 MHz, ss_hot |
| wiring capacitance on INP and INN (own row `tia_cin_match`) | equal within 2 % | 57.95 and 58.34 fF, 0.67 % | |

### Corners and mismatch outside the locked set

The crossed corners (fast and hot at 1.71 V with high passives, slow and cold at 1.71 V with low
passives, fast and cold at 1.89 V with high passives, typical at 1.71 V and at 1.89 V) are run
once by `make crossed`, outside CI, with the four drawn blocks extracted, and recorded in Corners
(in `doc/`, run X2 on commit 8565539): the eye and the offset loop hold at every crossing, and so
do the chain's bandwidth in both settings and its peaking (a scratch run of `ac` and `rate_ac`
there). Three block budgets that the schematics met are missed with the drawn blocks and stand on
the pending list: the TIA's bandwidth into LA1 (1191 MHz against 1.3 GHz at ff_cold_rchigh with the
re-sized loop's 85 µA sink, a scratch `signoff sim corners/crossed.toml tia_block`), the
four LA stages' bandwidth (1184–1386 MHz against 1.4 GHz) and one stage's gain at ss_cold_rclow
(7.81 against 7.96 dB). The one crossed corner at which the offset loop failed before its mend
(ff_cold_rchigh) is kept in CI by `signoff/crossed.toml`, which gives SIGNOFF PASS.

## Commands

| command | what it does |
|---|---|
| `make test` | the measurement tests, then the layouts, then `signoff run` on every configuration in `signoff/` |
| `make eye` | the nominal PRBS7 eye at 1 Gb/s, typical corner, plot in `build/eye/eye_tt.png`; it builds what it uses (the venv, the pattern includes, the layouts) |
| `make layout` | every drawn block from its script `layout/BLOCK.tcl`: `build/layout/BLOCK.gds`; `make layout-BLOCK` draws one |
| `make layout-png` | the picture of every drawn block, `doc/BLOCK_layout.png`, with KLayout's Python module (`PYTHON_EXE`) |
| `make crossed` | each block's short bench and the PRBS7 eye at the crossed corners, outside CI (`corners/crossed.toml`, about 15 min on 4 cores) |
| `make model CORNER=tt` | the `model` bench at one corner (`tt`, `ss_hot`, `ss_cold` or `ff_cold`), about 3 min on 3 cores: the model's parameters in `build/model/rxafe_params_CORNER.svh`, to include beside `model/rxafe.sv` (datasheet, Model) |
| `make tia-ac` | the TIA alone with the photodiode at typical: Z_T, R_in, the paper's damping figures and a fitted one |
| `make plots` | the datasheet's curves in `doc/`, each drawn by `rxmeas/plots.py` from its own `signoff sim` run in `build/plots/` (the four drawn blocks extracted; the committed curves are from runs with the TIA alone extracted), 16 min on 3 cores before the LA stages, the buffer and the bias tree were drawn; `make plot-eye`, `plot-ac`, `plot-rate`, `plot-los`, `plot-noise`, `plot-offset`, `plot-startup` and `plot-levels` make one each |
| `make overload` | the largest PRBS7 amplitude at 1 Gb/s at tt, outside CI (`sweeps/levels.toml`), table in `doc/input_range.md`, about 15 min on 3 cores |
| `make overload-mismatch` | the input range at every locked corner, outside CI: the sweep at 260, 350 and 450 µA pp under three fixed-seed mismatch samples and without mismatch, and the noise bench, at each corner; its section of `doc/input_range.md` gives each corner's sweep, overload, sensitivity (2 · 7.03 · irn) and input range against 34 dB (40 dB aimed at tt). 48 eye runs of 5–9 CPU min, some 6 CPU hours, about 1 h on 6 cores; `OVERLOAD_CORNERS`, `OVERLOAD_MISMATCH_AMPLITUDES` and `OVERLOAD_SAMPLES` change it |
| `make los-mismatch` | the chain's 1.2 and 5 µA pp LOS decks under three fixed-seed mismatch samples at ss_cold and ff_cold, outside CI, table in `doc/los_mismatch.md` |
| `make light-on` | the chain from its dark operating point as the light comes on (PRBS7 at 20 µA pp about the 10 µA mean) at tt and ss_cold, outside CI: LOS fall time, the time until the data are right for good and its cause, table in `doc/light_on.md` |
| `make los-thresholds` | the chain's LOS assert and deassert levels at the four locked corners from slow PRBS7 amplitude ramps, and the chain's noise at N2 (`noise_n2`) at the same corners, outside CI; table in `doc/los_thresholds.md` with each level and both margins with and without the noise; about 50 min on 3 cores |

The times given for `make model`, `make overload` and `make los-thresholds` were measured with
the TIA alone extracted; that of `make overload-mismatch` is estimated from the eye time below.
With the four drawn blocks each chain transient runs about twice as long: the PRBS7 eye at tt
took 4 min 56 s beside three more eye runs, against 2 min 31 s for the same deck with the TIA alone extracted (design notes, LA stage,
buffer and bias layout).

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/rxafe.limits.toml` and in one file for each drawn block (`tia`, `la_stage`, `cmlbuf`,
`bias`); the locked limits of the offset loop, the detector and the rate selector
(`signoff/ocl.limits.toml`, `los.limits.toml`, `ratesel.limits.toml`) wait for those blocks'
layouts and stand on the pending list. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`. It also needs ngspice, Magic, netgen, KLayout, GNU make, Python 3 with its venv
module, Icarus Verilog (`iverilog`, `vvp`) for the model, and the SKY130 kit under `$PDK_ROOT`.
Every make target runs Python from `build/venv`,
which `make venv` creates and fills from `requirements.txt` (NumPy, pytest, matplotlib).
`.ci/run` installs make, the venv module and Icarus Verilog where they are missing, then runs
the main command, `make eye`, as a new user would on a clean clone, and then `make test`.
On a clean clone of commit 8be231d with an empty HOME and only the system's paths, `.ci/run`
took 66 min 29 s on 8 cores, alone on the machine, against the 30 min aimed at (65 min 12 s on
b857ccd, 34 min 19 s before the LA stages, the buffer and the bias tree were drawn): `make eye`,
then 454 tests passed, and `bias`, `cmlbuf`, `crossed`, `la_stage`, `rxafe` (42 of 42 rows met,
4 of 4 planted faults caught) and `tia` each gave SIGNOFF PASS, with `signoff/pending` holding
only rows with their reasons. The `rxafe` spec check took 50.9 min of it (51.5 min on b857ccd) and
its faults 6.6 min: every chain transient is slower on the extracted netlists. The detector's
block bench ran 38 times (four corners, 30 mismatch samples at tt and the planted fault at four
corners) in 2,345 s of ngspice time, summed from each run's log (one thread each), 61.7 s a run:
down from about 3,380 s, but over the 1,700 s budget of review F4, and on the pending list
(`los_block_cpu`). Earlier clean-clone runs on b857ccd (C2) and d1511a7 (C2b) took 65 min 12 s
and 69 min 45 s.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `tia`, `la_stage`, `la`, `ratesel`, `cmlbuf`, `ocl`, `los`, `bias`, and the top `rxafe` |
| `bench/` | the signoff benches (plain ngspice decks), the photodiode, CDR-load and logic-load models, the pattern includes and their generator; `bench/blocks/` holds block decks used while sizing and the short block benches of the crossed corners |
| `rxmeas/` | measurements: eye, jitter, loop gain, damping fit, start-up, noise split, wiring capacitance of a net, Q factor, the model's fits, errors outside a mode change, the detector's levels and LOS times; the command benches that open loops inside a block by net (`loopbench.py`), that run a drawn cell beside schematic copies of itself (`cellbench.py`) and the model bench (`modelbench.py`), the model's driver (`svmodel.py`) and the datasheet's plots (`plots.py`) |
| `model/` | the real-number SystemVerilog model of the chain (`rxafe.sv`) and its bench (`rxafe_tb.sv`) |
| `layout/` | one Magic Tcl script a drawn block (`tia`, `la_stage`, `cmlbuf`, `bias`), the geometry they share (`geom.tcl`) and the script that draws their pictures |
| `signoff/` | the configurations that CI runs (`rxafe`, the drawn blocks `tia`, `la_stage`, `cmlbuf` and `bias`, the crossed corner `crossed`), the locked limits and the pending list |
| `corners/` | the configuration of the crossed corners, run by `make crossed` |
| `sweeps/` | the configuration of the eye at set photocurrent levels, for the overload sweeps and the eyes below limiting, and of the chain's LOS threshold ramps |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | the datasheet and its curves, the input range's overload table, the design review table, the design notes and Corners |
