# Design notes

Each design failure met while building the front end, with its cause and the fix. Figures are from
schematic simulations; each names the deck that made it.

## Limiting amplifier and buffer

- **LA stage gain at ff_cold.** The first cut (pair W = 20 µm, load l = 2.4 µm, 0.9 mA tail) gave
  7.8 dB at ff_cold against 8 dB (`bench/blocks/la_ac.sp` with the ff_cold models). The stage gain is
  swing times gm/Id, and at ff both the load (−15 %) and gm/Id are low. The load went to l = 2.8 µm
  and the pair to W = 18 µm.
- **Wider pairs cost bandwidth.** Pairs of 22 and 24 µm were tried for gain, and the stage bandwidth
  at ss_hot fell to 3.9–4.05 GHz, because each stage is loaded by the next pair's Cgg and Miller Cgd.
  The pair stayed narrow and the load went up instead.
- **The buffer loaded LA4 like a full stage.** With a 20 µm buffer pair the LA bandwidth at ss_hot
  was about 1.74 GHz. The buffer pair went to 12 µm, which the LA swing still switches fully, and the
  LA bandwidth rose to 1.89 GHz.
- **Bench figures.** ngspice prints every `meas` result as a `name = value` line, which signoff would
  judge as a figure, and each analysis replaces the current plot. The block deck reads its figures
  with bounded loops over the vectors and echoes each right after its own analysis.

## TIA

- **Bias from IB through a resistor and a replica diode.** I4 swung from 48 µA (ss_hot) to 343 µA
  (ff_cold), and M2 went into triode at ff_cold (block deck `bench/blocks/tia_ac.sp` with the corner
  models). I4 is the small difference I2 − I8 − I3, and the reference for Vi moved with the resistor
  corner and Vt. M7 became a scaled, source-degenerated copy of M2, so I2 follows (VDD − VB8)/R7,
  and VB8 comes from a ratio of VDD.
- **VB8 from VDD − IB·R alone.** The spread reversed: I4 fell to 23 µA and OUTP rose to 1.82 V at
  ff_cold, because I8 through R8 still followed VDD and Vt with nothing to match it. VB8 now comes
  mostly from a divider (ratio 0.78) with a small IB share; I4 holds at 201–260 µA and OUTP at
  1.31–1.53 V over the corners.
- **The booster's second stage was noisy.** At 146 µA in M7, R7 and RS7 each referred 0.44 µA to the
  input, because the noise at Vy reaches the output through M4 above the loop's bandwidth. I7 went to
  260 µA with R7 at 1.78 kΩ, which brought them to 0.25 and 0.34 µA in the block deck.
- **A gain margin of about 1 dB on the block bench.** A one-half probe at Vx on the block deck, with
  its own current-injection ratio, read |T| near −1 dB around ±170° above 6 GHz. The chain's `tia_loop`
  bench, whose double injection is checked against known loops in `tests/test_loop_bench.py`, reads
  24.6 dB at tt with |T| at −25 dB where the phase passes −180° (about 30 GHz). The block probe's
  current ratio, i/(1 + i) with its own source orientation, was not traced further; the chain bench is
  the one the row uses.

## Offset loop and bias

- **Loop gain 42 dB.** The error amplifier's input pair (W/L = 12) sat in moderate inversion at gm/Id
  of about 13. It became a W/L = 80 pair with two resistor-loaded stages.
- **Phase margin 21° with a strong-inversion R_f of eight L = 20 µm pfets.** The string's own channel
  capacitance puts a pole near 6/(R_f·C_d), below crossover. R_f became two short weak-inversion units
  whose gate comes from a replica.
- **f_LPF varied 2.7× between ss_hot and ss_cold.** The replica (W = 16, L = 1 µm) had another shape
  than R_f, so its threshold and temperature coefficient did not track. The replica is now eight copies
  of the R_f unit, and the spread is 1.6×.
- **ngspice stopped at ss on a pfet_01v8 of W = 0.42, L = 20 µm.** The model's parameter check fails
  (a negative Pclm in that size bin). Long pfets use W ≥ 0.55 µm.
- **The loop was dead for about 20 µs after EN** on the linear stand-in bench: the capacitors were
  precharged to VDD, the sense inputs then fell to VDD − 0.2 V and the weak-inversion R_f saturated.
  A delayed precharge release, with EAP and EAN shorted during precharge, brought the stand-in's
  output within 10 mV in under 1 µs.
- **Bias legs 3 % low.** The 1 MΩ across the reference source takes 0.6 µA, and the NMOS mirror's
  drain voltages differed. The NMOS mirror went to L = 4 µm and XMN1 is 1.6 % wider than the diode.
- **Bias bench spikes.** Trapezoidal integration rang on the mirror gates, and the leg currents read
  1.4 % off their operating point; the block deck uses gear integration.
