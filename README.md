# rxafe: 1 Gb/s optical receiver front end in SKY130

rxafe takes the differential current of a spatially modulated photodiode at 850 nm and gives a
limited CML signal to the clock-and-data-recovery input of a very-short-reach link chip. It is
built from hand-written SPICE on the SKY130 kit (nfet_01v8_lvt, pfet_01v8, res_high_po,
cap_mim_m3_1), runs from one 1.8 V supply (1.71–1.89 V) over 0–85 °C, and is simulated in
ngspice.

```
           +------------- offset loop: R_f C_f low-pass -> error amp -> Gm_c --------------+
           |  senses OUTP/OUTN                                 sinks at the TIA outputs    |
           v                                                                               |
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

## Results

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make eye` | the PRBS7 eye at 1 Gb/s, typical corner, plot in `build/eye/eye_tt.png` (needs matplotlib) |
| `make test` | the measurement tests, then `signoff run` on every configuration in `signoff/` |

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/rxafe.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`. It also needs
ngspice, GNU make, Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `tia`, `la_stage`, `la`, `cmlbuf`, `ocl`, `bias`, and the top `rxafe` |
| `bench/` | the signoff benches (plain ngspice decks), the photodiode and CDR-load models, the pattern includes and their generator; `bench/blocks/` holds block decks used while sizing |
| `rxmeas/` | measurements: eye, jitter, loop gain, start-up, noise split, and the TIA loop-break bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | the design review table and the design notes |
