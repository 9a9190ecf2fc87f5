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
stage's outputs drives the LOS pin (`los`): a small preamplifier, a 100 ns coupling high-pass that
keeps offsets and the offset loop's slow settling out, a full-wave rectifier against a replica
whose inputs carry the threshold, a 30 ns filter and a comparator with 3 dB of hysteresis.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| INP, INN | in | photodiode anodes; the photocurrent flows into INP and out of INN, with 10 µA mean and 20 µA pp |
| OUTP, OUTN | out | limited CML data to the CDR input, about 400 mV pp per side, common mode about VDD − 0.2 V |
| IREF | in | 50 µA pushed into the pin from the chip's reference, pin at about 0.6 V |
| EN | in | 1.8 V CMOS, high is on; low turns every bias off, the outputs go to VDD, LOS goes high and the supply current falls below 0.1 µA |
| RATE | in | 1.8 V CMOS; low selects the 1 Gb/s setting, high the 1.25 Gb/s setting, which takes the noise-bandwidth capacitor off LA1's outputs |
| LOS | out | 1.8 V CMOS, loss of signal; high while the input is under the assert level, while EN is low and until the offset loop's fast acquisition after EN is over; low while a signal over the deassert level is present |

## Results

The datasheet (`doc/datasheet.md`) has every figure with its minimum, typical and maximum over
the corners, the curves, the input range and the model. The table below is its summary. Every
figure comes from one `signoff run signoff/rxafe.toml -j 5` on commit 1958101 (the datasheet's
run R1), with the TIA extracted from its layout (capacitance only) and the other blocks as
schematics with estimated wire loads, at the four locked corners: tt (1.8 V, 27 °C), ss_hot
(1.71 V, 85 °C, R and C high), ss_cold (1.71 V, 0 °C, R and C high) and ff_cold (1.89 V, 0 °C, R
and C low). The run's netlists hold Magic's extraction of the TIA in every bench, although
signoff's own table and `values.csv` for a configuration of kind models label each row "on the
schematic". The verdict of that run is SIGNOFF PASS: 22 of 22 rows met and both planted circuit
faults caught. Rows marked model come from the real-number model in Icarus Verilog, with
parameters from ngspice runs of the same chain at the same corner.

| figure | limit | tt | worst, at | source |
|---|---|---|---|---|
| PRBS7 bit errors, 1 Gb/s, 20 µA pp | 0 | 0 | 0, every corner | transistors |
| chain −3 dB bandwidth with the photodiode model | ≥ 700 MHz | 1007 MHz | 867 MHz, ss_cold | transistors |
| midband transimpedance | ≥ 80 dBΩ | 104.9 dBΩ | 98.8 dBΩ, ff_cold | transistors |
| input-referred noise, to 3 GHz | ≤ 0.6 µA (stretch 0.45) | 0.386 µA | 0.410 µA, ff_cold | transistors |
| vertical eye opening, 1 Gb/s | ≥ 60 % | 100 % | 100 %, every corner | transistors |
| deterministic jitter, 1 Gb/s | ≤ 0.2 UI | 0.0003 UI | 0.0006 UI, ss_cold | transistors |
| residual offset, mean + 3σ of 30 samples | ±10 mV | 3.56 mV (tt only) | | transistors |
| power, running PRBS7 | ≤ 50 mW | 15.0 mW (tt only) | | transistors |
| offset-loop phase margin | ≥ 60° | 88.0° | 81.7°, ss_cold | transistors |
| TIA loop gain margin, broken at Vx | ≥ 6 dB | 41.6 dB | 38.3 dB, ff_cold | transistors |
| bias start-up after EN | ≤ 1 µs | 0.46 µs | 0.63 µs, ss_cold | transistors |
| eye opening at 1.25 Gb/s (stretch) | ≥ 50 % | 100 % | 100 %, every corner | transistors |
| model's PRBS7 eye opening against the transistors' (`model_agreement`) | ≤ 10 % | 2.84 % (tt only) | | model and transistors |
| model's PRBS31 eye opening, 100,000 bits with noise (`eye_long_model`) | ≥ 60 % | 99.2 % (tt only) | | model |
| model's sensitivity at BER 1e-12 (stretch, no limit) | | 6.49 µA pp | 6.58 µA pp, ff_cold | model |
| offset-loop phase margin, fast-acquisition mode (own row) | ≥ 45° | 92.8° | 80.6°, ss_cold | transistors |
| offset-loop integrator common-mode phase margin (own row) | ≥ 45° | 72.2° | 59.7°, ss_cold | transistors |
| chain peaking over 1 kHz–20 GHz (own row) | ≤ 1 dB | 0.44 dB | 0.91 dB, ss_cold | transistors |
| residual offset, mean + 3σ of 10 samples a corner (own row) | ±10 mV | 3.45 mV | 3.56 mV, ff_cold | transistors |
| PRBS7 bit errors under mismatch, 10 samples at ff_cold (own row) | 0 | | 0 | transistors |
| model's output noise rms against the `noise` deck's (own row) | ≤ 10 % | 2.87 % (tt only) | | model and transistors |
| model's opening at 1 µA pp against the transistors' (own row) | ≤ 10 % | 1.26 % (tt only) | | model and transistors |
| model's DJ at 1 µA pp against the transistors' (own row) | ≤ 0.05 UI | 0.0020 UI (tt only) | | model and transistors |

The sensitivity from the transistors' noise, 2 · 7.03 · irn, is 5.42 µA pp at tt and 4.36–5.76
µA pp over the corners; the model's, taken on the TIA output where the noise band is wider, is
1.1–1.2 times that. The overload limit at tt is in the datasheet's input range. The run also
prints figures that no row holds: the offset loop's DC gain is 60.9–75.3 dB and its high-pass
corner 63–146 kHz; the TIA's local loop has 52–61° of phase margin beside its gain margin; the
output is within 10 mV of balance 0.8–5.5 µs after EN (budget 20 µs); the supply current with EN
low is 0.010–0.039 µA (budget 5 µA); of the input-referred noise, the TIA gives 0.291–0.375 µA and
the offset loop 0.038–0.050 µA. Under mismatch the offset loop uses at most 43 % of its correction
range (34.6 of 81.2 µA, tt, one of 30 samples), printed by the `offset` bench as `icorr_ua`,
`icorr_range_ua` and `icorr_pct`; Corners (in `doc/`) has the table per corner.

### The drawn TIA

![TIA layout](doc/tia_layout.png)

The TIA is drawn by `layout/tia.tcl` from the kit's device generators in Magic: 334 × 106.5 µm,
35,577 µm². Each P/N transistor pair is a cross-quad with dummies, each resistor pair is two units
a side cross-coupled over the two rows with dummies, and the halves mirror about the horizontal
axis, so INP and INN see the same routes. `signoff run signoff/tia.toml` gives SIGNOFF PASS: zero
DRC errors in the KLayout deck and in Magic, an LVS match, and the planted layout fault (the drains
of one M4 and one M9 unit crossed) fails LVS.

| figure (extracted TIA alone, photodiode model, into one LA stage) | limit | tt | worst, at |
|---|---|---|---|
| −3 dB bandwidth (`tia_bandwidth`) | ≥ 700 MHz | 1661 MHz | 1577 MHz, ss_hot |
| transimpedance, differential | | 67.3 dBΩ | 65.9 dBΩ, ff_cold |
| wiring capacitance on INP and INN (own row `tia_cin_match`) | equal within 2 % | 57.95 and 58.34 fF, 0.67 % | |

### Corners and mismatch outside the locked set

The crossed corners (fast and hot at 1.71 V with high passives, slow and cold at 1.71 V with low
passives, fast and cold at 1.89 V with high passives, typical at 1.71 V and at 1.89 V) are run
once by `make crossed`, outside CI, with the extracted TIA, and recorded in Corners (in `doc/`):
every block budget and the eye hold there. The one crossed corner at which the offset loop failed
before its mend (ff_cold_rchigh) is kept in CI by `signoff/crossed.toml`, which gives SIGNOFF PASS.

## Commands

| command | what it does |
|---|---|
| `make test` | the measurement tests, then the TIA layout, then `signoff run` on every configuration in `signoff/` |
| `make eye` | the nominal PRBS7 eye at 1 Gb/s, typical corner, plot in `build/eye/eye_tt.png`; it builds what it uses (the venv, the pattern includes, the TIA layout) |
| `make layout` | the TIA layout from `layout/tia.tcl`: `build/layout/tia.gds` |
| `make layout-png` | the picture of the TIA layout, `doc/tia_layout.png`, with KLayout's Python module (`PYTHON_EXE`) |
| `make crossed` | each block's short bench and the PRBS7 eye at the crossed corners, outside CI (`corners/crossed.toml`, 4 cores, a few minutes) |
| `make model CORNER=tt` | the `model` bench at one corner (`tt`, `ss_hot`, `ss_cold` or `ff_cold`), about 3 min on 3 cores: the model's parameters in `build/model/rxafe_params_CORNER.svh`, to include beside `model/rxafe.sv` (datasheet, Model) |
| `make tia-ac` | the TIA alone with the photodiode at typical: Z_T, R_in, the paper's damping figures and a fitted one |
| `make plots` | the datasheet's curves in `doc/`, each drawn by `rxmeas/plots.py` from its own `signoff sim` run in `build/plots/` (extracted TIA), about 15 min on 3 cores; `make plot-eye`, `plot-ac`, `plot-noise`, `plot-offset`, `plot-startup` and `plot-levels` make one each |
| `make overload` | the largest PRBS7 amplitude at 1 Gb/s at tt, outside CI (`sweeps/levels.toml`), table in `doc/input_range.md`, about 15 min on 3 cores |
| `make overload-mismatch` | the same sweep around the limit under five fixed-seed mismatch samples at tt, outside CI, its section of `doc/input_range.md`, about 30 min on 3 cores |
| `make los-mismatch` | the chain's 1.2 and 5 µA pp LOS decks under three fixed-seed mismatch samples at ss_cold and ff_cold, outside CI, table in `doc/los_mismatch.md` |

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/rxafe.limits.toml` and `signoff/tia.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`. It also needs ngspice, Magic, netgen, KLayout, GNU make, Python 3 with its venv
module, Icarus Verilog (`iverilog`, `vvp`) for the model, and the SKY130 kit under `$PDK_ROOT`.
Every make target runs Python from `build/venv`,
which `make venv` creates and fills from `requirements.txt` (NumPy, pytest, matplotlib).
`.ci/run` installs make, the venv module and Icarus Verilog where they are missing, then runs
the main command, `make eye`, as a new user would on a clean clone, and then `make test`.
On a clean clone (commit d2fa4af) with an empty HOME and only the system's paths, `.ci/run` took
18 min 46 s on 8 cores: 262 tests passed, and `crossed`, `rxafe` and `tia` each gave SIGNOFF PASS
with `signoff/pending` empty. The `model` bench took 6 min 53 s at tt within that run, with the
other benches beside it, and 2 min 58 s alone (`signoff sim signoff/rxafe.toml model --corner tt
--samples 0`, 3 cores).

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `tia`, `la_stage`, `la`, `cmlbuf`, `ocl`, `bias`, and the top `rxafe` |
| `bench/` | the signoff benches (plain ngspice decks), the photodiode and CDR-load models, the pattern includes and their generator; `bench/blocks/` holds block decks used while sizing and the short block benches of the crossed corners |
| `rxmeas/` | measurements: eye, jitter, loop gain, damping fit, start-up, noise split, wiring capacitance of a net, Q factor, the model's fits; the command benches that open loops inside a block by net (`loopbench.py`) and the model bench (`modelbench.py`), the model's driver (`svmodel.py`) and the datasheet's plots (`plots.py`) |
| `model/` | the real-number SystemVerilog model of the chain (`rxafe.sv`) and its bench (`rxafe_tb.sv`) |
| `layout/` | the TIA's Magic Tcl script and the script that draws its picture |
| `signoff/` | the configurations that CI runs (`rxafe`, the drawn `tia`, the crossed corner `crossed`), the locked limits and the pending list |
| `corners/` | the configuration of the crossed corners, run by `make crossed` |
| `sweeps/` | the configuration of the eye at set photocurrent levels, for the overload sweep and the eyes below limiting |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | the datasheet and its curves, the input range's overload table, the design review table, the design notes and Corners |
