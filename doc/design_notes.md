# Design notes

Each design failure met while building the front end, with its cause and the fix. Figures are from
schematic simulations; each names the deck that made it. Block decks run at other corners, the
offset loop's linear stand-in bench and the TIA's Monte Carlo and sensitivity decks were scratch
decks built while sizing and are not kept in the project; their figures are marked so.

## Limiting amplifier and buffer

- **LA stage gain at ff_cold.** The first cut (pair W = 20 µm, load l = 2.4 µm, 0.9 mA tail) gave
  7.8 dB at ff_cold against 8 dB (scratch copy of `bench/blocks/la_ac.sp` with the ff_cold models). The stage gain is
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

- **The LA's share of the bandwidth split.** With the noise-bandwidth capacitor across LA1's
  outputs the four stages read 1460–1870 MHz into the buffer at the crossed corners, against the
  plan's 1.7 GHz (`make crossed`, first run with the capacitor). The capacitor sits there by design
  and the drawn TIA has bandwidth to spare (1322–1903 MHz into LA1 at the crossed corners, 1.3 GHz
  planned), so the split is now TIA 1.3 GHz, LA 1.4 GHz and buffer 4 GHz, whose product of real
  poles gives the chain about 840 MHz. The crossed corners judge the LA against 1.4 GHz.

## TIA

- **Bias from IB through a resistor and a replica diode.** I4 swung from 48 µA (ss_hot) to 343 µA
  (ff_cold), and M2 went into triode at ff_cold (scratch copies of the TIA block deck with the corner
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

- **The Vy stage's noise reached the input through M2.** In the chain (`noise` at ff_cold) the TIA
  referred 0.571 µA to the input, most of it from RS7, M7 and R7. M2's gate sits on Vx, so M2 turns
  any noise on Vx, including the Vy stage's noise referred back to Vx, into input current at every
  frequency, and RS7 made that noise larger. A 1.2 kΩ resistor from each input to VSS now carries
  440 µA of the DC, so M2 sinks only about 290 µA and RS2 could rise to 700 Ω (gm2,eff from 2.3 to
  1.1 mS); RS7 went away and M7 carries 550 µA into an 890 Ω R7; M8 went to W = 75 µm with R8 at
  1.8 kΩ (gm8 9.2 mS at the same gm8·R8); M3 shrank to W = 0.5 µm, since its noise enters 1:1. The
  TIA's share fell to 0.29–0.36 µA over the corners (`noise`, schematic).
- **Moving RS7 or R7 moved the operating point.** With RS7 smaller, I4 fell to 150 µA and OUTP rose
  to 1.52 V at tt; with I7 doubled, I4 fell to 76–118 µA. I7 is fixed by R7's drop and M7's size sets
  Vx, so I2 and the remainder I4 follow M7. W7 is retuned (5.25 µm) with every change of R7.
- **A longer or larger M8 raised the noise.** L = 0.25–0.35 µm gave 0.49–0.56 µA and a loop phase
  margin of 36–42°, because Cgs8 loads Vi and Cgd8, Cdb8 load Vx. M8 stays at L = 0.15 µm.
- **MS7 was not the 60 Ω switch its comment said.** Its on-resistance was about 350 Ω, which cut I7
  and pushed OUTP to 1.54 V at ff_cold. It is W = 30 µm now (about 110 Ω), at 5 nA more with EN low.

- **The TIA's output offset outran the offset loop.** Over the 30 `offset` samples the correction the
  loop needed spread over about 24 µA σ, and samples beyond its range locked saturated. I4 is a
  difference of larger currents (I4 = I2 + I_RK − I8 − I3 − I_pd), so every mismatch of M2, RS2, RK2,
  R8 and the M7 and M2 pair lands on it, and with w = 1 µm poly resistors the head resistance
  (about 6 % σ over 300 Ω) dominated. A scratch sensitivity deck (each device moved by its kit σ at tt, outputs
  held) gave 21 µA differential; M7 alone gave 10.8 µA, because Vx follows M7's threshold and moves
  I2 and I8. The resistors went to w = 3–8 µm at the same values, M7 to 9/0.3 µm (same W/L, 3.4× the
  area), and M2 to 100 µA with RS2 at 2.04 kΩ while RK2 carries 635 µA, which also weakens the path
  from Vx to the input. The estimate fell to 6.0 µA and a 60-seed scratch Monte Carlo of the TIA alone to 4.8 µA;
  the chain's `offset` row (30 samples) is the kept run.
- **A longer M7 added noise.** At L = 0.45 µm the TIA's share reached 0.407 µA at ss_hot: M7's channel
  noise reaches the input by the same Vx path as its offset. M7 stops at L = 0.3 µm.
- **A wider M7 at L = 0.15 µm moved the operating point.** At W = 16 µm I4 collapsed to about 7 µA
  and OUTP went to 1.73 V, since any change in M7's Vgs moves Vx and with it I2 and I8; the area is
  taken in L at the same W/L.
- **Resistor widths the layout cannot draw.** The kit's poly-resistor generator draws res_high_po
  at 0.35, 0.69, 1.41, 2.85 and 5.73 µm only, and the TIA used 1, 3, 4 and 8 µm. Every TIA resistor
  now names the kit's fixed-width subcircuit at the same value: R4 and R9 as two 2.85 µm units in
  series; R8, R7 and RS2 and their partners as two 5.73 µm units in series; RK2 and RK1 as two
  5.73 µm units in parallel; RB as one 1.41 µm unit and RG as four. Two units a resistor let the
  layout cross-couple each pair, and the series units are in the schematic so that the extracted
  head resistances are simulated there too. Body and head mismatch (kit coefficients) fall for
  every resistor but R4 (0.43 to 0.54 %, worth about 1 µA of correction). At tt on the schematic
  (`signoff sim signoff/rxafe.toml BENCH --corner tt`) the bandwidth went from 975 to 982 MHz, the
  noise from 0.366 to 0.371 µA and the offset (30 samples, mean + 3σ) from 3.49 to 2.94 mV.

- **The extracted TIA was faster and noisier.** With the drawn TIA in the chain the bandwidth rose
  from 982 to 1196 MHz at tt and the input-referred noise from 0.371 to 0.450 µA, and the noise
  stretch row was missed at three corners (0.4526 µA at ff_cold; `signoff run signoff/rxafe.toml`,
  extracted TIA). The schematic's drain areas assumed one finger a device, while the drawn devices
  share diffusions between fingers, so the TIA's inner nodes carry less junction capacitance; the
  chain then integrated more of the TIA's noise up to 3 GHz, and the input wiring (58 fF against
  the 10 fF estimate) raised the e_n·ωC share. A 40 fF MIM capacitor across the first LA stage's
  outputs puts a pole near 1.8 GHz there: `ac` gives 866–1202 MHz and `noise` 0.310–0.409 µA over
  the locked corners, and the eye opens 100 % with at most 0.0006 UI of DJ (`signoff run
  signoff/rxafe.toml`, extracted TIA). A 2.5 µm MIM capacitor across the TIA outputs instead, sized
  for about the same bandwidth, gave 0.391 µA at 941 MHz at tt against 0.385 µA at 1005 MHz
  (`signoff sim`, scratch edit), because the LA's own noise then passes unfiltered.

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
- **The loop was dead for about 20 µs after EN** on the linear stand-in bench (scratch): the capacitors were
  precharged to VDD, the sense inputs then fell to VDD − 0.2 V and the weak-inversion R_f saturated.
  A delayed precharge release, with EAP and EAN shorted during precharge, brought the stand-in's
  output within 10 mV in under 1 µs.
- **Bias legs 3 % low.** The 1 MΩ across the reference source takes 0.6 µA, and the NMOS mirror's
  drain voltages differed. The NMOS mirror went to L = 4 µm and XMN1 is 1.6 % wider than the diode.
- **Bias bench spikes.** Trapezoidal integration rang on the mirror gates, and the leg currents read
  1.4 % off their operating point; the block deck uses gear integration.
- **The filter resistor's mid node added a pole at 0.4 MHz.** In the chain (`ocl_loop`, tt) the loop
  had T(0) = 64.4 dB, a crossover at 204 kHz and 39.8° of phase margin: the chain's gain was higher
  than the stand-in's, and the node between R_f's two series units (about 14 MΩ to 30 fF) added a
  pole beside the designed one. R_f became one unit a side and the error amplifier's output pole
  went to about 0.8 MHz: 69–87° over the corners.
- **The correction transconductor's resistors set the offset loop's noise.** Its share was
  0.152–0.168 µA over the corners against 0.1 µA, from 4kT/R of the 1.6 kΩ degeneration over the
  chain's bandwidth. At 12 kΩ the error amplifier's input pair took over, since its noise reaches the
  TIA times the loop gain up to the second pole; a 300 µA first stage brought the share to 0.085 µA.
- **A third gain stage inverted the loop.** T(0) read 149 dB with the phase margin at −180°; the third
  stage's inputs are crossed.
- **The replica ratio was read backwards.** Fewer replica units mean more current a unit and a lower
  R_f; the replica went from 2 to 40 units.
- **Mismatch samples locked saturated.** In the `offset` run (30 samples, tt) 21 samples landed within
  ±2.1 mV and the others stuck at −37 to +415 mV. The correction each needed spread from −28 to
  +81 µA, beyond the ±35 µA that the error amplifier's swing allows through 12 kΩ, and once saturated
  the weak-inversion R_f nearly cuts off on its lower side, so that filter node floats. The TIA's
  output offset comes mostly from the head resistance of its narrow poly resistors.
- **The weak-inversion R_f settles slowly.** After EN the output offset fell from 396 mV to 16 mV in
  20 µs (`startup`, tt), against a budget of 10 mV in 20 µs: R_f carries only nA once |Vds| passes
  about 0.1 V, so the filter slews, and its one-sided conduction makes it follow the peaks of limited
  data rather than their mean.
- **A precharge that copies each output leaves part of the offset.** With each filter node tied to its
  own output and the two then shorted, a third of the output offset stayed on the filter; both nodes
  now precharge to the output average.

- **The weak-inversion low-pass was replaced by an active integrator.** A 25 MΩ strong-inversion
  triode pfet puts its own channel RC below the loop's crossover, and the pseudo-resistor that stood
  in for it rectified limited data, cut off on one side and slewed at nA. The loop now takes the
  buffer outputs through a 3 MΩ strong-inversion triode pfet R_f (gate at VSS, linear over the whole
  swing) into a fully differential Miller integrator with 10 pF in its feedback, then a degenerated
  driver with the second pole at about 1.1 MHz and a 5.5 kΩ-degenerated correction pair whose range
  is about ±75 µA. C_f is a MIM capacitor: in the Miller position it sits at about 0.2 V, where an
  NMOS gate capacitor is depleted. The specification's low-pass of a triode pfet and an NMOS
  capacitor is the loop's second pole: the driver's outputs reach the correction pair through a
  triode pfet (about 47 kΩ) into an NMOS gate capacitor inverted at about 1.35 V (review finding O1).
- **The integrator's common-mode loop railed.** Its pair drove a PMOS diode about 0.65 V above VSS,
  so the reference-side device sat in triode; the control current now goes straight into the
  integrator outputs against a fixed PMOS load bias, with a load ratio of 1.4 and 10 kΩ degeneration.
- **Large corrections collapsed the integrator's gain.** Offset samples of 7.5 and 8.9 mV came from
  the integrator output running into its PMOS loads' knee; its level moved to 0.4 V below VDD and
  the worst sample fell to 4.7 mV.
- **The correction pair loaded the TIA outputs.** At W/L = 16/0.5 µm it cut the chain's bandwidth at
  ss_hot from 887 to 832 MHz; it is 6/0.25 µm now, and its tail's bias diode runs at half the current
  density so the tail keeps its headroom at ss_hot.
- **A balanced start still slewed.** With C_f emptied at EN, R_f alone took over 2 µs to carry the
  mean photocurrent's correction at ss_cold; a pfet across each R_f, about R_f/30, holds a fast loop
  for the first microsecond after EN and then hands over.

- **The high-pass corner left its window at a crossed corner.** At ff_cold_rchigh (ff, 1.89 V, 0 °C,
  R and C high) `ocl_loop` read a crossover of 218 kHz against the 50–150 kHz budget (`make
  crossed`, schematic), and 60–218 kHz over the locked and crossed corners together. The crossover
  is the chain's gain from the correction current to the buffer output over R_f·C_f. That gain
  follows the poly loads of the TIA, the LA and the buffer and rises at cold: crossover times R_f
  grew 2.7× from ss_cold_rclow (R low) to ss_cold (R high). The triode-pfet R_f, gate at VSS, fell
  at the same corner: its overdrive is the output level less a large threshold, so it moved 1.3×
  from 1.71 to 1.89 V alone and spanned 2.6–5.2 MΩ over the corners (an operating-point probe of the
  `ocl_loop` deck, scratch). R_f is now six res_high_po units of 0.35 µm, 4.6 MΩ a side, which moves
  with the loads' R corner and against the chain's gain. The crossover now spans 55–138 kHz over the
  nine corners with 73–88° of phase margin (`make crossed` and `signoff run signoff/rxafe.toml`,
  schematic). The model holds about 160 fF along each R_f against about 260 fF of pfet channel
  before.
- **The fast-acquisition mode nearly oscillated at the same corner.** `ocl_fast` read 17.6° of
  phase margin, 1.5 dB of gain margin and an 11 MHz crossover at ff_cold_rchigh (a scratch
  configuration with all nine corners, before `ocl_fast` was in `make crossed`). The bypass pfet
  had the same cause as R_f. It is now a switch pfet (W = 1 µm, a few kΩ on) in series with a
  136 kΩ poly resistor, R_f/34, and reads 67.7–78.8° over the nine corners. The case is kept in CI
  with the crossover in `signoff/crossed.toml`.
- **The chain peaked by 1.3 dB below its band.** The datasheet's Z_T curve (`make plot-ac`, extracted
  TIA) rose above its 10 MHz value by 0.3–1.3 dB at 0.38–0.76 MHz, 1.3 dB at ss_cold, against the
  architecture's 1 dB peaking budget; the `ac` bench took `peak_db` from 10 MHz up and missed it.
  Above the crossover the loop gain turns towards −180° at the driver's second pole (about 1 MHz),
  so |1 + T| < 1 there and the closed chain rises: with a ratio of 3 between that pole and the
  crossover an integrator loop peaks by 1.5 dB (73° of margin), with 7 by 0.8 dB. The NMOS filter
  capacitor is halved (W = 12 µm, about 0.8 pF), which puts the pole near 2 MHz; on its own that
  moved the fast-acquisition loop's crossover to 7.4 MHz at ss_cold with 50° and 4.1 dB of margin
  (scratch run), so its bypass resistor is doubled to 272 kΩ, R_f/17. Scratch runs of `ac`,
  `ocl_loop` and `ocl_fast` at the four locked corners: peaking over the whole sweep 0.24–0.91 dB,
  main loop 81.7–89.2° at 63–146 kHz, fast loop 80.6–100° with 9.6–16.2 dB of gain margin; at
  ff_cold_rchigh 87.7° and 78.9° (6.9 dB). The `ac` bench now prints `peak_all_db` over its whole
  sweep, held to 1 dB by the own row `chain_peaking`.

## Corners and mismatch

- **Where the correction range is tightest.** The `offset` bench prints the correction the loop
  sinks at the end of its run against what it can deliver in the same sample (`icorr_ua`,
  `icorr_range_ua`, `icorr_pct`; Corners, section Mismatch at the locked corners, says how). The
  range is the correction tail, a mirror of IREF, at 74–85 µA over the locked corners: when the
  loop saturates, the pair is steered fully. What moves between corners is the correction a
  mismatch needs: the spread of the TIA's output offset is largest at ff_cold (σ 8.1 µA over 10
  samples against 4.6–6.1 µA at the other corners), so ff_cold uses the largest share of the ten
  samples a corner, 41 % in its worst (`signoff run signoff/rxafe.toml`, extracted TIA; 38 % with
  the schematic TIA before). The row of PRBS7 errors under mismatch runs there, with the offset
  row's ten seeds, so that it includes that sample. One of the 30 samples at tt reaches 43 %.
- **Mismatch draws follow the netlist.** After the offset loop's R_f became poly, the 30-sample
  offset at tt moved from 2.94 to 3.17 mV (mean + 3σ) with the same seeds: the new resistors draw
  their own mismatch and the samples are not the same draws as before. Every sample stays within
  the loop's range in both runs, at most 38 % of it on the schematic TIA.

## Benches

- **The buffer's tail read as a slow start-up.** `startup` first timed the buffer's tail from the drops
  across its loads, which moved by more than 2 % for as long as the output was fully switched (its
  input pair leaves saturation), so `bias_us` read 3.7 µs at tt while every bias leg had settled in
  0.14 µs. Each bias leg now reaches its block through a 1.3 kΩ poly resistor, and the bench times
  the legs from those drops. The full run then showed the same effect in LA4 at ss_hot (1.25 µs), so
  the LA and buffer load drops are held to the operating point at the end of the enabled interval but
  not timed; the legs that feed their tails are.
- **Noise contributions come under two spellings.** ngspice names resistor contributions
  `onoise_total_<device>` and BSIM4 ones `onoise_total.<device>`, with partial sources after `_` or
  `.`; the first split counted only the first kind and its sum fell short of the total by 30 %. The
  split now reads both, and fails when the blocks do not add up to the total within 2 %.
- **The first light-on deck ran past signoff's time-out.** `bench/los_light_on.sp` first recorded
  3 µs after the light came on, at the LOS decks' 20 ps step cap; at tt and ss_cold side by side
  neither run had finished after signoff's 30 minutes (59 min of CPU for the two together), and the
  run left no waveform. The chain with the four drawn blocks extracted costs more than 0.6 s of CPU a
  simulated ns there. The record is now 2 µs and the bench allows 60 minutes (`minutes = 60` in
  `sweeps/levels.toml`); see `doc/light_on.md` for what one run costs.
- **Hand reruns need signoff's `.spiceinit`.** A mismatch sample that locked saturated under signoff
  settled normally when its deck was rerun without that file, which sets `ngbehavior=hsa`; with the
  file beside the deck the run reproduces.

## Damping of the TIA

`make tia-ac` (schematic without wire loads, which the drawn TIA replaced, tt, the TIA alone with the
photodiode model at its mean current, 40 µA sinks and 25 fF on each output) gives Z_T = 67.5 dBΩ,
f−3dB = 2.45 GHz, R_in = 15.3 Ω and 0.0001 dB of peaking. The paper's equation (2), with Z2 divided by D2 and the resistor sink's conductance added
to D2, gives ξ_poles = 0.20 and ξ_zeros = 0.25 at the operating point. A fit of
(n0 + n1·s)/(1 + a1·s + a2·s²) to the TIA's own response up to 3 GHz gives ξ = 0.83 at 2.64 GHz
with 0.05 dB rms misfit. The two disagree because the photodiode's input pole and the first-order
numerator of the exact half circuit are outside the paper's Miller-split form. The damping was set by
the chain instead: its peaking is 0.002–0.007 dB over the corners (`ac`, extracted TIA) and the eye and jitter rows hold with
wide margins, so the pole pair was left well damped.

## TIA layout

Met while drawing `layout/tia.tcl`, each found by `signoff extract signoff/tia.toml tia` or
`signoff run signoff/tia.toml --only drc`, and closed before the full run.

- **Pfet gates left open (LVS).** The first extraction found 11 pfets against 4 and floating gates in
  MS7, MS6 and MBS. With L = 0.15 µm the generator contacts the fingers alternately at the two ends,
  and a finger contacted at the far end stops 0.13 µm past the diffusion; the pfet's channel-side
  poly bar started 0.155 µm out, so it missed those fingers. The bar now starts 0.11 µm out, as the
  nfets' did.
- **Metal1 islands under the minimum area (m1.6, met1.6).** KLayout found 78 and Magic 234: the
  generator's gate pads on the far end of each device (0.29 × 0.23 µm) were left unwired, since the
  gates are joined by poly and wired on the channel side only. A metal1 bar now joins the far-end
  pads too.
- **VB8's via stack too close to the MIM plate (capm.2b_a, capm.11, m3.6).** The metal3 landing of
  the via2–via3 stack that takes VB8 to the top plate was 0.8 µm from the bottom plate (1.2 and
  1.34 µm needed) and 0.16 µm² (0.24 needed). It is 0.6 × 0.6 µm and 2.2 µm from the plate now.
- **The schematic's wire loads fail LVS.** `Cw_inp`, `Cw_inn`, `Cw_outp` and `Cw_outn` are ideal
  capacitors, which signoff's LVS refuses in a drawn cell's schematic. They left `spice/tia.spice`
  when the chain took the extracted TIA; the routes from the photodiode pads, which lie outside the
  drawn cell, stay as `Cw_inp` and `Cw_inn` in `spice/rxafe.spice`.

## LA stage, buffer and bias layout

Met while drawing `layout/la_stage.tcl`, `layout/cmlbuf.tcl` and `layout/bias.tcl`, each found by
`signoff extract` or `signoff run --only drc` on the block's own configuration, or by the block
bench, and closed before the full runs.

- **Loads at widths the generator can't draw.** The LA load (w = 2 µm, l = 2.8 µm) and the buffer
  load (w = 4 µm, l = 2 µm) moved to one 2.85 µm unit of l = 4.49 µm (654.6 Ω against 655.1 Ω at tt
  and 0.45 mA) and one 5.73 µm unit of l = 3.41 µm (265.9 Ω against 265.6 Ω at 0.75 mA). With the
  wire loads out of both schematics and the drains at their drawn fingers, `bench/blocks/la_ac.sp`
  at tt went from 36.37 to 36.28 dB of LA gain, 5682 to 6203 MHz of stage bandwidth, 1582 to
  1667 MHz of LA bandwidth and 414.3 to 414.7 mV of buffer swing.
- **A plain deck extracted the driver and the load too.** signoff drops a deck's include of a
  listed cell's schematic and puts the extraction in every instance of that cell, so the first
  `la_stage_ac` simulated three drawn stages (3773 MHz at tt against 4472 MHz with schematic
  neighbours, first cut). `rxmeas/cellbench.py` now runs the deck with a copy of the schematic
  renamed `la_stage_sch`, written at run time.
- **The first LA floorplan missed its row.** One row with tail units on both sides of the pair and
  the loads as a cross-quad of series units to its right read 3.70 GHz at ss_hot. Each output
  carried about 13.5 fF of wiring against the 3 fF estimate, because the output tracks ran 43 µm
  to the right edge beside IB. The loads and the right tail units moved to a second row over the
  pair and IB left the channel: 4.00 GHz.
- **Load heads and strip coupling.** The rest is close to the devices: each 2.85 µm load head adds
  about 1.1 fF in Magic's extraction beyond the model's area term (2.3 fF with its drop), and the
  generator's drain and source strips couple 0.69 fF a 4.5 µm strip side. A short drain stub in
  place of a 2.9 µm bar and the generator's drain and source vias cut to 40 % gave 4.04 GHz.
  Output tracks on metal4 gained nothing, since the two outputs then coupled more.
- **Two LVS shorts.** A load's drop in the LA stage landed on a place that is free in the top half
  only (INP shorted to OUTN), because the channel offsets flip between the halves; it now drops
  through the dummy's slot. In the buffer the IB line ran into the second-row tail's source bar,
  which sits lower there because the pair is narrower (IB shorted to VSS); that tail row now sits
  above the IB line.
- **Bench figures lost.** A vector set during `op` is gone after `ac` or `tran`, so the convergence
  check emptied the figures. The decks hold the flag with `set`.
- **Bias: wells too far from their taps (Magic LU.3, 61 places).** Mirror units of one W = 32 µm
  finger had taps only at the row ends. The units are now W = 16 µm with two fingers, with well
  tap strips under, between and over the pfet rows; the strip between the rows carries no metal1,
  so that the jumpers from the mirror drains to the cascode sources can cross it. KLayout's deck
  has no such rule.
- **Bias: vias on the generator's strips (via.4a, via.5a, m1.2).** A square via1 on a 0.23 µm
  strip leaves metal1 outside the strip, a single long via1 along a strip leaves its end cuts
  under-enclosed, and the first rail via sat 0.025 µm from a dummy's shorting bar. The strips take
  0.26 × 0.35 µm vias every 0.8 µm, starting 0.6 µm inside the rail. The well tap under the VDD
  strap stops 0.3 µm short of each cell edge (diff/tap.10), and the cascode-bias diode joins its
  drain and gate on metal2 (a 0.05 µm metal1 notch, m1.2).
- **The buffer's sense route.** `Cw_outp` and `Cw_outn` (10 fF, the route from the buffer outputs
  to the offset loop's sense taps) lay outside the buffer's own cell, so they moved to
  `spice/rxafe.spice` with the other routes between blocks when the buffer lost its wire loads.
- **Four drawn stages took 13 % of the chain's bandwidth.** With the first LA layout in every chain
  bench, `ac` read 861 MHz at tt and 742 MHz at ss_hot (999 MHz at tt with the schematic stage),
  `rate_ac` 895 MHz at ss_cold against its 875 MHz row and `bw_ratio` 1.112 at ff_cold (`signoff
  sim`, extracted TIA, LA stages, buffer and bias). Each output carried 9.4 fF of wiring and each
  input 7.5 fF. The cell was 42 µm wide and the input and output tracks ran most of its width; the
  tail units sat between the input port and the pair, TAIL ran on the axis between the signal
  tracks, and the pair's dummies dropped to the tap strip on metal3 beside the signal drops. Each
  µm of a 0.4 µm metal2 or metal3 wire costs about 0.09 fF, and Magic's sidewall coupling falls off
  slowly with spacing. Four layout changes, each extracted, three of them simulated:

  | change | OUTP wiring | INP wiring | stage at ss_hot | chain at ss_hot | RATE high at ss_cold | ratio at ff_cold |
  |---|---|---|---|---|---|---|
  | first cut | 9.43 fF | 7.55 fF | 4043 MHz | 741.6 MHz | 894.8 MHz | 1.112 |
  | the pair's dummies tied to the inner tap strip on metal1 | 8.91 fF | 7.55 fF | | | | |
  | TAIL off the channel, four tracks, rows 0.8 µm nearer the axis | 8.43 fF | 7.06 fF | | | | |
  | three rows a half (pair, loads, tail), pair slots 3.2 µm apart, cell 22 µm wide | 7.82 fF | 5.67 fF | 4132 MHz | 757.2 MHz | 916.2 MHz | 1.115 |
  | each drain dropped outside its unit and each gate inside, so a crossing drop runs beside its own phase | 7.87 fF | 5.26 fF | 4153 MHz | 763.6 MHz | 925.7 MHz | 1.115 |

  The last one is drawn. It lowers the couplings that count most (OUTP to OUTN 0.70 to 0.44 fF,
  which counts twice for the differential signal; INP to OUTN 1.22 to 1.07 fF, which the stage's
  gain multiplies about four times), although its OUTP total is a little higher. Of the 7.9 fF left
  on each output, 2.65 fF goes to TAIL, mostly from the generator's local-interconnect and metal1
  strips on the pair's drains beside their sources, which routing can't reach; cutting the strips'
  contact coverage further would trade it for series resistance that a capacitance-only
  extraction does not show. The chain keeps 764 MHz at ss_hot against the specification's 700 MHz
  but no longer the 850 MHz of the bandwidth budget. The buffer's own extraction costs the chain
  about 1 % (870 against 861 MHz at tt with the first LA layout), so its layout keeps the first
  floorplan.
- **Block budgets at the crossed corners.** `make crossed` on the drawn blocks (Corners, run X2)
  missed three block budgets that the schematics met: the TIA's bandwidth into LA1 (1190 MHz at
  ff_cold_rchigh against 1.3 GHz, from LA1's input wiring), the four stages' bandwidth (1184–1386
  MHz against 1.4 GHz) and one stage's gain at ss_cold_rclow (7.81 dB against 7.96 dB). The gain
  comes from the pair's finger width, not the wiring: the schematic with the drawn 4.5 µm fingers
  reads 7.83 dB there and with the former 9 µm fingers 8.24 dB (scratch run), because the kit's
  model bins the two widths apart; the narrower fingers give the stage 5 % more bandwidth. A longer
  load or wider fingers would cost the stage's own 4 GHz row, which holds at 4153 MHz at ss_hot.
  The chain holds its rows at every crossing (748–1081 MHz, RATE high 878–1236 MHz against the
  locked corners' 875 MHz), so the three budgets stand on the pending list.
- **CI time.** The clean-clone CI run C2 took 65 min on 8 cores against 34 min before the
  three blocks were drawn, 51.5 min of it the chain's spec check. Each extracted cell brings its
  fingers as separate devices (32 transistors in an LA stage against 13 in its schematic, 85 in
  the bias tree) and its coupling capacitors. The `eye` deck at tt took 4 min 56 s with the four
  drawn blocks, 4 min 16 s with the LA stages schematic, 4 min 34 s with the buffer schematic and
  4 min 38 s with the bias tree schematic, the four side by side (`signoff sim`, scratch
  configurations), and 2 min 31 s with the TIA alone extracted, mostly alone. No one block carries
  the time; the CI target of 30 minutes is not met and is recorded as such.
- **The narrower fingers also cost gain in the chain.** The chain's midband transimpedance fell
  from 104.9 to 103.6 dB at tt. Changing one schematic at a time back to its state before the
  layouts (`signoff sim ... ac --corner tt`, scratch tree) puts 1.2 dB of it on the LA stage's
  pair with 4.5 µm fingers, about 0.3 dB a stage, and under 0.05 dB on each of the buffer, the
  bias tree and the moved sense route. The offset loop's gain falls with it, so its crossover, the
  chain's high-pass corner, moved from 63–146 kHz to 60–120 kHz (C2), still inside 50–150 kHz.

## Offset loop: sidewall, correction range and drawable sizes

Figures from `signoff sim signoff/rxafe.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold`, four drawn
blocks extracted (TIA, LA stages, buffer, bias) and the offset loop, detector and selector
schematic: "before" on 0fbc20c, "sidewall" on 0fbc20c with the estimate below added to the loop's
old sizes (a scratch copy), "re-sized" on this design.

- **R_f had no sidewall in any bench.** The kit's combined `res_high_po` model carries the body's
  capacitance by area only and Magic extracts no resistor body, while the kit's discrete model adds
  5.04e-11 F/m an edge (4.67e-11 at cap low). Every resistor of width 1.41 µm or less in the
  schematics now carries (l + w) · csw at each terminal of each unit, csw following the kit's
  cap-corner factor `sw_fox_poly_cap` onto 4.67–5.41e-11 F/m. On the old R_f (six 775 µm units
  of 0.35 µm a side) that is about 0.47 pF a side beside the model's 0.17 pF of area. The
  offset loop fell from 83.1° to 66.4° at ss_cold and the chain peaked by 2.54 dB there and by
  1.26 dB at tt against the 1 dB budget of `chain_peaking`:

  | figure | corner | before | sidewall | re-sized |
  |---|---|---|---|---|
  | `ocl_loop.pm_deg` | tt / ss_hot / ss_cold / ff_cold | 88.3 / 87.1 / 83.1 / 89.2 | 78.8 / 76.4 / 66.4 / 83.1 | 87.5 / 86.9 / 84.5 / 88.3 |
  | `ocl_loop.fc_khz` | same | 76.1 / 71.0 / 120.3 / 59.9 | 75.3 / 70.0 / 116.2 / 59.7 | 75.2 / 70.0 / 119.2 / 58.7 |
  | `ocl_fast.pm_deg` | same | 95.9 / 92.5 / 84.9 / 100.1 | 98.1 / 94.4 / 85.7 / 100.0 | 91.6 / 88.5 / 80.8 / 91.3 |
  | `ac.peak_all_db` | same | 0.38 / 0.47 / 0.76 / 0.23 | 1.26 / 1.51 / 2.54 / 0.81 | 0.41 / 0.47 / 0.77 / 0.27 |
  | `ac.bw_mhz` | same | 884.8 / 763.6 / 771.1 / 1039.0 | 871.7 / 751.7 / 759.2 / 1026.0 | 885.0 / 761.1 / 769.4 / 1044.5 |
  | `rate_ac.peak_all_high_db` | same | 0.38 / 0.47 / 0.76 / 0.23 | 1.26 / 1.51 / 2.54 / 0.81 | 0.41 / 0.47 / 0.77 / 0.27 |
  | `rate_ac.bw_high_mhz` | same | 1024.5 / 933.0 / 925.7 / 1158.8 | 1004.8 / 911.5 / 905.4 / 1141.6 | 1026.4 / 931.4 / 924.8 / 1167.1 |
  | `ocl_cm.pm_deg` | same | 72.2 / 69.4 / 59.7 / 76.9 | not run | 77.3 / 74.5 / 65.0 / 81.7 |

  The sidewall lag grows with R_f times the line's own capacitance, so with the square of the
  string's length. R_f is now 2.32 MΩ, 24 units of 96 µm a side: a quarter of the line's RC. The
  first unit's terminal share on the buffer output fell from about 42 fF to 5 fF, which gave the
  bandwidth back. The chain's peaking returned to its level before the sidewall, 0.77 dB at ss_cold.
- **Halving R_f alone was not enough once the correction range was widened.** The wider correction
  pair (below) has about 1.6 times the transconductance, and with C_f at 20 pF the crossover read
  171.5 kHz at ss_cold against the 50–150 kHz budget, with 1.28 dB of peaking (scratch run). Taking
  the gain back in the driver (degeneration 29 and 52 kΩ) starved the driver's tail at full
  steering: at 52 kΩ its tail node fell to 75 mV at ss_cold and the range to 138 µA. Lengthening
  R_f to 36 units with C_f at 23.6 pF brought the sidewall lag back: 74.9° and 1.73 dB at ss_cold.
  C_f is now 34.2 pF a side (19 MIM units of 29.85 µm, the generator's largest), which puts the
  crossover back at 59–119 kHz, and at 55–114 kHz over the five crossed corners with 87.1–87.8° and
  a fast loop of 81.4–94.4° (`signoff sim corners/crossed.toml ocl_loop` and `ocl_fast`, scratch
  runs on 478fab6). Its zero resistor keeps the zero near 1 MHz (8.5 kΩ, less the
  pair's 1/gm of about 3.6 kΩ). C_f covers about 17,000 µm² a side, on metal 3 and 4 above the
  block's devices once drawn.
- **The correction range was 79 µA, 76 µA at ss_cold.** That set the overload at 270 µA pp at tt
  and 0.22 UI of DJ at 200 µA pp at ss_cold. The tail is now 170 µA, with 3 kΩ of degeneration: the
  same 0.25 V across it at balance, so the tail keeps its headroom. The new bench
  `bench/blocks/ocl_range.sp` (the loop on a tia's outputs, sense inputs 100 mV apart in each
  polarity) reads a correction range of 166.8 / 155.0 / 160.2 / 171.0 µA at tt / ss_hot / ss_cold /
  ff_cold. The own row `offset_correction_budget` holds it to 150 µA. On the way, a 160 µA tail
  behind a W 6 µm pair read 118 µA at ss_hot: the driver was only partly steered (0.65 V between
  its outputs), and the pair's 0.85 V of gate-source voltage left the tail in triode at 0.13 V. A
  12/0.25 µm pair steered fully, but its drain capacitance on the TIA outputs cost the chain 20 MHz
  (864 MHz at tt, 743 MHz at ss_hot). The pair is now 8/0.15 µm, which gives the same
  gate-source voltage with two thirds of the drain and bandwidth as before, at 0.1 dB less Z_T from
  its output resistance. The extra 45 µA a side lowers the TIA outputs by about 60 mV (1.374 V at
  tt in the chain's operating point).
- **Sizes the generators can draw.** Every resistor is now at one of the five widths, and every
  resistor over 100 µm is split into series units of one length: R_f into 24 × 96 µm, its
  fast-acquisition resistor into 2 × 67.5 µm (R_f/17 as before). The 1 µm resistors moved to
  0.69 µm: reference, zero, common-mode degeneration, driver and its loads. The correction
  degeneration is 2.85 µm, with no sidewall term. The bias legs' 1.3 kΩ series resistors in
  `rxafe.spice` (and the benches that copy them) are 2.85 µm too, at 10.6 µm long. C_f is in MIM
  units of 29.85 µm. The benches' replicas of the correction degeneration follow it.
- **Light returning after dark leaves the eye one-sided for microseconds.** `make light-on` (N1,
  478fab6) reads every bit right from 0.255 µs at tt and 0.486 µs at ss_cold, but the mean
  photocurrent's offset at the TIA outputs (22.8 and 25.2 mV, about the half swing) falls by only
  1.5–1.6 mV/µs: the loop senses the limited buffer output, whose mean moves with the duty cycle and
  not with the offset, and the fast acquisition is armed by EN alone. From N1's slew and the noise
  bench the zeros reach a 1e-12 margin only about 3.5–4 µs after the light comes on (an estimate,
  not simulated). The remedy, not built: arm the fast acquisition from the detector's raw
  comparator while it sees no signal, with LOS still gated by the acquisition that follows EN, so
  that `los_deassert_time` keeps its 0.5 µs.
- Noise: the offset loop's share of the input-referred noise is 0.053–0.070 µA over the corners,
  and the total is 0.281–0.366 µA (`noise`, re-sized). Offset under 30 mismatch samples at tt and at
  ss_hot (scratch `offset` runs, stopped before the other corners): every sample within ±2.5 mV,
  with 1.6–18.9 % of the range used.

## Model

The real-number model (`model/rxafe.sv`) takes every parameter from ngspice runs made by the
`model` command bench at the corner it runs, in the same run:

- **Block transfers in place.** One `.ac` of the whole chain, the circuit of the `ac` bench,
  gives each block's transfer between its own nodes: photodiode current to TIA output, LA1 to
  LA4 node to node, buffer input to output. Each block thus sees its real load and its bias from
  the bias block, and the front end's fit has the photodiode model and the first LA stage
  attached, so the input pole is in the fit and is not added again (S2). The front end is fitted
  as K·(1 + s/ω_z)/(1 + s/(Q·ω_p) + s²/ω_p²) and each LA stage and the buffer as A/(1 + s/ω_p),
  all from 10 MHz up, above the offset loop's corner.
- **Limits from the operating point.** A CML stage that switches fully swings its tail current
  through one load: ±I·R differential, twice the drop across a load at balance. The same `.op`
  gives each stage's drop, and the model's stages are L·tanh(A·x/L) into their pole.
- **Offset loop.** The `ocl_loop` deck's unity-gain frequency is the closed loop's high-pass
  corner (f_HP = (1 + T)·f_LPF ≈ f_c for T ≫ 1), a first-order high-pass at the TIA output.
- **Noise.** The `noise` deck's input-referred current is injected at the input as white
  Gaussian noise of σ = irn·√((f_s/2)/ENBW) a sample, with ENBW the noise bandwidth of the
  model's own linear path, so that the model's output rms equals the deck's (S1).

Limits of the own rows of the `model` bench, chosen before the bench was first run:

- **`model_noise`: output noise rms within 10 % of the `noise` deck's.** By construction the two
  agree; what is left is the rms estimate over the run (under 0.5 % for more than 10⁵
  independent samples), the compression of the noise by the buffer's tanh (about 3 % at
  σ/L = 0.17, tt), and the part of the deck's spectrum above its 3 GHz end, which the model's
  white input keeps (a few per cent with the chain's five poles beyond 1 GHz). A wrong ENBW or
  a σ applied once a UI instead of once a sample is off by √2 or more, 41 %, and fails.
- **`model_linear`: vertical opening at 1 µA pp within 10 % of the transistors', in mV.** At
  1 µA pp the transistor output stays near a fifth of its limited swing, so the opening is set
  by gain and poles alone (S3). The specification asks 10 % of the limited eye; the linear eye
  is held to the same figure, since it is where the fitted poles show.
- **`model_linear_dj`: DJ at 1 µA pp within 0.05 UI of the transistors'.** A quarter of the
  specification's 0.2 UI jitter limit: a model that errs by less still tells a chip simulation
  whether its CDR's jitter budget holds, and a pole misplaced by a factor of 2 moves the linear
  eye's DJ by more.

Met while building the model, each found by `signoff sim signoff/rxafe.toml model --corner tt
--samples 0` and closed before the rows went into CI:

- **A pole pair and a zero did not describe the front end.** The first fit, K(1 + s/ω_z) over a
  pole pair, left 1.36 dB of misfit up to 3 GHz and gave the fitted chain 1242 MHz against the
  transistors' 1005 MHz: in place, the TIA with the photodiode and LA1's input falls by about
  22 dB an octave above 2.5 GHz and turns 70° at 1 GHz, more than a pair can. A third, real pole
  (`FE_FR_HZ`) brings the misfit to 0.25 dB and the fitted chain to 1010 MHz; the stages' single
  poles fit within 0.16 dB.
- **The buffer's tanh was too soft.** With each limit set at the full switched swing (twice the
  load drop), the model's limited eye opened 745.8 mV against the transistors' 811.7 mV
  (`eye_error_pct` 8.1 %): the buffer has a gain of 1.2, so LA4's full swing drives it to
  A·x/L = 1.8, where a tanh gives 94.6 % of its limit, while a CML pair switches fully at √2·V_ov
  (A·x/L = 1.41). The limit of every stage after LA1 is now the one at which the tanh reaches the
  full swing when driven by the previous stage's full swing (`fit.tanh_limit`): the buffer's is
  0.427 V for a 0.398 V swing. The opening is then within 2.8 %; the rest is the switched swing
  itself, 2 % above twice the balanced drop.
- **The planted R_f fault voided the bench instead of failing its row.** With W and L exchanged
  on R_f the offset loop crosses over at 25.6 MHz with −17° of margin; the chain's .ac, taken with
  the loop closed, then held the loop's response above 10 MHz, and the front-end fit found a pole
  in the right half-plane, so no figure came out. The chain deck now opens the loop above DC
  (an inductor and a capacitor of the bench, as a loop-gain bench does), so the block fits no
  longer see the loop at all; the model takes its high-pass only from `ocl_loop`. A measurement
  that cannot read a broken waveform now leaves only its own figures out, and says why. With the
  fault the bench printed `eye_long_pct` = −71.7 % and `hp_khz` = 25,626 (scratch run); with the
  offset loop's second pole moved later, the fault run of `signoff run signoff/rxafe.toml` reads
  −168.9 % at 39,270 kHz.
- **Sensitivity is taken where the noise bandwidth is wider.** Q is taken on `fe_out`, before the
  first limiter (S1), where the front end alone passes noise over 1701 MHz against the chain's
  1198 MHz. The model's `sens_uapp` is therefore √(1701/1198) = 1.19 times the transistors'
  2·7.03·irn, which divides by the whole chain's transimpedance: 6.48 µA against 5.42 µA at tt,
  the rest ISI. The chain's decision circuit sees the narrower band; the row is a stretch row
  and the figure is kept as taken.

## Rate setting

The 1.25 Gb/s setting takes the noise-bandwidth capacitor out of LA1's outputs (`spice/ratesel.spice`).
Figures below are from scratch runs of the chain's `ac` deck in both settings at the four locked
corners (extracted TIA, the rest schematic, a stand-in detector that only terminates its bias leg).

- **A hold device at VDD loaded the plates with its own channel.** The first cut held each inner
  plate at VSS through an nfet with its gate at VDD (W 0.42, L 10 µm, about 100 kΩ). Its inverted
  channel couples half of its 35 fF gate to the plate, so with the switch off each LA1 output still
  carried 15–18 fF (scratch ratesel deck, differential drive at 1 GHz) and the bandwidth of the two
  settings differed by only 1.099 at ff_cold. The hold device is now a minimum nfet on RATE's
  inverse: it ties the plates to VSS while the switch is on, and its off leakage is the high-value
  path in the 1.25 Gb/s setting. Off, each side carries 6.9–9.2 fF (`bench/blocks/ratesel_ac.sp`,
  the worse side), and the ratio is 1.12–1.27.
- **The off budget and the on budget do not meet in one nfet.** With the plates at VSS an
  nfet_01v8_lvt of W = 8 µm gives 71–123 Ω on and leaves 6.9–9.2 fF a side off; one of W = 4 µm
  leaves 3.5–4.9 fF off and gives 142–240 Ω on (`bench/blocks/ratesel_ac.sp`, four locked corners).
  Of the 8 µm switch's off capacitance about 2.6 fF at tt is its junctions; the rest is its
  overlaps and its drain-source capacitance, which counts twice because the plates swing in
  opposite phase.
  Against the chain these are small: the 1 Gb/s bandwidth with an ideal 40 fF capacitor in place of
  the leaf is 864–1200 MHz, and 862–1194 MHz with the 8 µm switch (852–1187 MHz with 4 µm); with no
  capacitor at all the chain reads 1085–1350 MHz, and 1070–1340 MHz with the 8 µm switch off
  (1077–1345 MHz with 4 µm). The switch is kept at 8 µm, which meets the on budget, and the off
  budget stays on the pending list with its figure. The three designs tried for it are the two
  hold devices above and the 4 µm switch.
- **A larger capacitor was tried for margin on the ratio.** 93 fF a side (46 fF across the
  outputs) gave a ratio of 1.149 at ff_cold but took the 1 Gb/s bandwidth at ss_hot to 826 MHz,
  under the plan's 850 MHz budget. The capacitor stays at 80 fF a side (40 fF across), which gives
  862–1194 MHz at RATE low and 1070–1340 MHz at RATE high.
- **The mode-change bench could hide an error at a window's end.** `rate_toggle` counts bit errors
  outside the 5 UI after each RATE edge. Choosing the sampling phase on the bits outside the windows
  alone let a wrong bit just after a window slide the phase 0.2 UI early, so that the window
  covered it and it counted no error (`test_guard_keeps_a_boundary_error_from_moving_the_phase` in
  `tests/test_ratetoggle.py`). Bits within 1 UI of a window no longer take part in choosing the
  phase; errors are still counted on every bit outside the exact windows.

## Loss-of-signal detector

The detector (`spice/los.spice`) was sized on its block bench (`bench/los_block.sp`) and on scratch
decks of the detector alone: a PRBS7 ramp through a 1.24 GHz source pole in place of the chain, an
operating-point deck and an EN and ACQ deck. Figures are from those runs, schematic.

- **The comparator's pfet mirror left its input pair in triode.** A pfet_01v8 mirror at L = 1 µm
  needs about 1.16 V of source-gate voltage at 5 µA (|Vt| is near 1.0 V from L = 0.5 µm up), which
  put the mirror's diode at 0.64 V and the input pair in triode (operating-point deck, tt). The
  loads are now L = 0.25 µm and the filter nodes sit at VDD − 0.5 V.
- **A mirrored threshold current moved with the corner and under mismatch.** A 5 µA threshold
  current mirrored by a 1 µm nfet from the 10 µm diode, then by a pfet mirror, read 4.0, 3.5 and
  4.3 µA at tt, ss_cold and ff_cold and spread by 7–8 % (1σ) under mismatch. The bias leg's own
  50 µA now flows through the poly tap string into the local diode, so no mirror enters the
  levels, and the levels follow the chain's load resistors.
- **The rectifier's signal was too small beside its offset.** With a degenerated preamplifier
  (gain 2.7) and a moderately inverted rectifier, 30 mismatch samples at tt gave assert levels from
  24 to 75 mV pp, and two samples never asserted (scratch ramp deck): the rectifier's offset
  competes with a signal term that grows with the square of the amplitude. The preamplifier is now
  cascoded with a gain of 7.4 within 4.4 fF of input load, and the rectifier works in weak
  inversion.
- **Short poly matches poorly.** Removing the preamplifier's 1 kΩ degeneration (w 0.69, l 2 µm)
  and lengthening the tap resistors halved the spread of the assert level, from 0.65 to 0.31 dB
  (1σ, 30 samples at tt): the kit gives 2.6 % σ for w 2.85, l 1.5 µm against 0.4 % for w 0.35,
  l 200 µm.
- **LOS was released before the offset loop's fast acquisition was over.** A pfet detector on ACQ
  (W 0.42 µm, source at VDD, a 0.2 µA sink) let LOS go at ACQ = 0.92 V at ss_cold, below the
  1.1–1.3 V at which the loop's bypass switches open (EN and ACQ deck). ACQ is now compared with
  VDD − 0.35 V, which releases LOS at 1.30–1.54 V over the corners.
- **The coupling time constant was over the plan's range at the slow corners.** With 100 ns at tt
  it read 120–126 ns at ss_hot and ss_cold. The resistor went from 180 to 140 kΩ: 61–98 ns over the
  locked corners, and LOS still holds through the 31-bit run.
- **The planted hysteresis fault voided the run instead of failing its row.** With the comparator's
  feedback negative, LOS chatters 31–43 times on each ramp; the bench's post script first exited
  with an error there, which signoff counts as a broken run and not as a failed row. An undecided
  ramp now prints `hyst_db = -100`, which no row passes; a missing or garbled file still exits 1.
- **Where the thresholds sit.** On a PRBS7 ramp (scratch deck) the detector asserts at 41.6–52.2 mV
  pp and deasserts at 57.7–74.6 mV pp at its input; the 1010 pattern of the block bench reads 1–1.5
  dB higher. Against the chain's gain to LA2 (12.4–26.6 kΩ), the tightest margins are the 1.2 µA pp
  input at ss_cold, 2.4 dB under the assert level, and the 5 µA pp input at ff_cold, 0.6 dB over the
  deassert level. The chain's noise (0.39–0.41 µA rms input-referred), which a transient does not
  carry, adds in power to the signal: it takes the ss_cold margin to about 0.8 dB and raises the
  ff_cold one to about 0.75 dB, so the levels were left centred for the noisy case.
- **The chain's hysteresis is smaller than the block bench's.** The slow PRBS7 ramps through the
  chain (`make los-thresholds`) read 1.92–2.75 dB of hysteresis, with the ramp's lag of about
  0.2–0.3 dB a level in it, against 3.10–3.21 dB on the block bench's 1010 ramp. The rectifier works
  in weak inversion, where the pairs compare means of exp(v/nU_T): a square wave balances the
  replica at equal amplitude at any corner, but a PRBS waveform with the chain's intersymbol
  interference maps the two replica levels onto amplitudes closer together, most at ss_hot, where
  the chain is slowest. The block rows hold at every corner and in every mismatch sample; the chain
  figure is reported in the datasheet and was not mended here. Widening the tap step would move the
  deassert level at ff_cold towards 5 µA pp, where the margin is already the tightest.
- **Resistors the kit can draw, with their sidewall (review F1, F5).** XRH (140 µm) and XRL (200 µm)
  were single bodies longer than the generator's straight 100 µm; each is now two units, 69.52 and
  99.52 µm, as every unit carries its own head and two halves of the length would read 963 Ω high
  (op deck at tt: 140.26 and 199.96 kΩ, as the single bodies). Every width is one the generator
  draws, and the two MIM units are 15 × 15 µm. Each unit of 1.41 µm or narrower carries the sidewall
  estimate at both terminals (`Csw_*`, L × csw with csw = 4.67–5.41e-11 F/m after the cap corner),
  22 capacitors, which reach the run's `cells.spice`; an op deck on that file at ss_hot reads
  3.76 fF on each terminal of a 69.52 µm unit (5.41e-11 × 69.52 µm).
- **The sidewall on the preamplifier's loads raised the levels.** With XRA at w 0.69, l 40 µm, the
  sidewall put 2.0 fF more on PAN and PAP, where the 20 kΩ loads set the pole that the 1010
  pattern's 500 MHz meets, and the block bench's levels rose by 0.35–0.70 dB (assert 48.35 → 51.11
  mV pp at tt, 62.03 → 67.23 at ss_hot; deassert 69.36 → 73.33 and 89.80 → 97.25), which would have
  taken the chain's deassert level at ff_cold, 4.70 µA pp, to about 4.9 µA pp. The loads are now the
  narrowest poly, w 0.35, l 18.51 µm (19.38 kΩ at tt against 19.36 kΩ), whose area and sidewall on
  PAN (0.37 + 0.93 fF) are less than the old body's area term alone (1.46 fF). The levels are now
  within 0.2 dB of where they were (`signoff sim signoff/rxafe.toml los_block --corner
  tt,ss_hot,ss_cold,ff_cold -j 2`, schematic; before on 0fbc20c with the 16 dB bench, after with
  the 6.8 dB bench below, which leaves the levels as they are: 40.5 and 41 mV starts gave the same
  levels to 5 digits):

  | corner | assert, mV pp | deassert, mV pp | hysteresis, dB | power, mW |
  |---|---|---|---|---|
  | tt | 48.35 → 48.91 | 69.36 → 70.40 | 3.135 → 3.163 | 0.283 → 0.284 |
  | ss_hot | 62.03 → 63.30 | 89.80 → 91.93 | 3.214 → 3.241 | 0.262 → 0.263 |
  | ss_cold | 48.03 → 49.11 | 69.20 → 71.10 | 3.172 → 3.215 | 0.261 → 0.261 |
  | ff_cold | 44.03 → 43.89 | 62.90 → 62.84 | 3.098 → 3.117 | 0.307 → 0.308 |

  The chain's event decks at tt (`signoff sim signoff/rxafe.toml los_assert --corner tt`, and
  `los_deassert`, `los_light_off`; the four drawn blocks extracted, ocl, los and ratesel schematic)
  read 0.0455 → 0.0462 µs (assert), 0.0337 → 0.0353 µs (deassert) and 0.1616 → 0.1628 µs (light
  off), with no edge back in any. No figure moved by more than 5 %, so the worst corners were not
  run again.
- **The block bench cost 3,380 s of CPU in every CI run (review F4).** Its 16 dB ramp from 20 mV pp
  spent most of its 6.7 µs away from the levels. The ramp now starts at 41 mV pp times T/300.15 K,
  as the weak-inversion rectifier's levels follow the absolute temperature (ss_hot over ss_cold
  1.29, 358/273 K = 1.31), rises 6.8 dB at the same 0.005 dB/ns, holds 20 ns, falls back and ends
  30 ns later: 2.87 µs. It starts at least 1.4 dB under the assert level at every corner (ff_cold)
  and ends its rise at least 1.2 dB over the deassert level (ss_cold). An undecided ramp still
  prints `hyst_db = -100`; the planted fault (`tests/faults/los_hysteresis_phase.patch`, rewritten
  by its script for the new netlist) still reads -100 at tt.
  CPU, from `/usr/bin/time` on `signoff sim signoff/rxafe.toml los_block --corner tt --samples 0
  -j 1`, the old bench (0fbc20c) and the new one started together, one core each, on this 8-core
  machine beside other jobs: 119.4 → 53.0 s a run, and 113.3 → 54.0 s for the fault applied to a
  copy. Alone, runs of the same deck moved by up to 40 % with the other jobs' load (the old four
  corners read 131.8 s a run earlier), so only runs started together are compared. CI runs the
  bench 38 times: 4 corners, 30 samples at tt, and the fault's row at 4 corners. Estimate: 3,380 s
  × (34 × 53.0 + 4 × 54.0) / (34 × 119.4 + 4 × 113.3) = 3,380 s × 0.447 = about 1,510 s. The
  estimate did not hold: in the clean-clone CI run C3 (8be231d) the 38 runs took 2,345 s of ngspice
  time, from each run log's creation to its ramp file's last write (one thread a run, 8 at once on
  8 cores), 61.7 s a run: over the 1,700 s budget, and on the pending list (`los_block_cpu`). The
  simulated time fell to 0.43 of the old; each run's fixed cost (loading, operating point, post
  script) of a few seconds makes the rest.
  The 30 samples at tt on the new bench (`signoff sim signoff/rxafe.toml los_block --corner tt
  --samples 30 -j 2`, schematic): every sample decided both crossings, hysteresis 2.89–3.38 dB
  (sample 19 lowest), assert levels 45.08–54.06 mV pp and deassert levels 65.74–76.76 mV pp, so the
  ramp starts 0.8 dB under the lowest assert level and its top is 1.3 dB over the highest deassert
  level. The 31 runs took 1,740 s of CPU on 2 cores beside other jobs, 56 s a run.
- **The ramp's lag, checked once.** The same bench four times slower (`signoff sim
  signoff/rxafe.toml los_block --corner tt --samples 0 --at rate_db=0.00125`, and `--corner ss_hot`;
  schematic) against the 0.005 dB/ns ramp:

  | corner | assert, mV pp, 0.005 / 0.00125 dB/ns | deassert, mV pp | hysteresis, dB |
  |---|---|---|---|
  | tt | 48.913 / 49.299 (−0.068 dB) | 70.397 / 70.096 (+0.037 dB) | 3.163 / 3.057 |
  | ss_hot | 63.296 / 63.202 (+0.013 dB) | 91.927 / 92.546 (−0.058 dB) | 3.241 / 3.313 |

  At tt the levels move the lag's way, the assert level down and the deassert level up on the fast
  ramp; as the slow ramp keeps a quarter of the lag, the fast ramp's lag is 4/3 of the difference,
  0.09 dB (assert) and 0.05 dB (deassert). At ss_hot both differences have the other sign, so they
  are not lag but the reading's own scatter, under 0.06 dB. Every level is within 0.15 dB; the
  hysteresis on the fast ramp reads 0.11 dB high at tt and 0.07 dB low at ss_hot.
- **Thresholds judged with the chain's noise (review F3).** `make los-thresholds` now also runs the
  bench `noise_n2` (`sweeps/levels.toml`, `bench/noise_n2.sp`) at every locked corner: `.noise` on the
  chain at the 10 µA mean with the output at N2P − N2N, and on the same frequencies the
  transimpedance to N2 and the detector's transfer from N2 to its rectifier's gates (RP − RN).
  `rxmeas/noisen2.py` integrates the density at N2 weighted by that transfer squared, which is the
  band the detector sees (its coupling high-pass near 2 MHz; its preamplifier and followers, 3 dB
  down near 900 MHz), and refers it to the input through the power gain of a 1 Gb/s NRZ signal to
  the same point (a sinc² spectrum, as the ramps' PRBS7): the gain at one frequency would not do, as
  the gain to N2 falls from 17.2 kΩ at 10 MHz to 11.9 kΩ at 1 GHz, where the signal still has power.
  At tt (`signoff sim sweeps/levels.toml noise_n2 --corner tt --samples 0`; the four drawn blocks
  extracted, ocl, los and ratesel schematic): 4.05 mV rms at N2 over the detector's band (6.59 mV
  unweighted to 3 GHz), 15.76 kΩ of signal gain to N2, 5.08 of detector gain: 0.257 µA rms at the
  input, against 0.38 µA for the same N2 noise to 3 GHz over the midband gain. The detector's band
  leaves out the offset loop's noise under 1 MHz and most of the LA's above 1 GHz.
  A square or PRBS signal of A pp has power (A/2)²; the detector reads (A/2)² + σ², so a level A_th
  from a noiseless ramp is reached with noise at A_n = 2√((A_th/2)² − σ²), lower, which cuts the
  margin at 1.2 µA pp and widens the one at 5 µA pp. Where σ ≥ A_th/2 the noise alone reaches the
  level and no input stays under it: the table prints "noise alone" and the corner fails. The levels
  were not moved. Only tt was run here; on the last table's tt levels (run L1 on 23eb628, before the
  sidewall), σ = 0.257 µA takes the assert level from 2.50 to 2.45 µA pp (6.38 → 6.19 dB over
  1.2 µA pp) and the deassert level from 3.35 to 3.31 µA pp (3.48 → 3.58 dB under 5 µA pp). The
  corners of the tightest margins, ss_cold at 1.2 µA pp and ff_cold at 5 µA pp (0.54 dB there
  without noise in L1), wait for the four-corner run, `make los-thresholds`, whose table names any
  margin with noise under 0.5 dB; none was judged here.
- **The deassert level at ff_cold sits on the window's edge (L2).** The four-corner run (`make
  los-thresholds`, L2 on 6bd9af7: the four drawn blocks extracted, the re-sized offset loop, the
  detector at drawable sizes) reads the deassert level at ff_cold at 5.03 µA pp without noise and
  5.00 µA pp with σ = 0.283 µA, margins of −0.05 and 0.00 dB under 5 µA pp: under the 0.5 dB this
  table asks for, and without noise over the window by 0.05 dB (the ramp's lag, 0.05–0.09 dB a
  level, is in that figure). The other margins with noise are 2.59–5.88 dB at 5 µA pp and 4.25–9.40 dB
  at 1.2 µA pp (assert 1.96 µA pp at ss_cold). Against L1 (23eb628, the TIA alone extracted) every
  level rose by 0.4–1.6 dB, most at ss_cold: the drawn LA stages give about 0.3 dB less gain each
  (LA stage, buffer and bias layout), the wider correction pair's output resistance takes 0.1–0.3 dB
  of Z_T, and the detector's own block levels rose by up to 0.2 dB at drawable sizes.
  The design built is the one of L2. The best design tried, on the detector's block bench only
  (`signoff sim signoff/rxafe.toml los_block --corner tt,ss_hot,ss_cold,ff_cold --at span_db=9 --at
  ppl=30m`, scratch): the tap string's XRT1 and XRB1 at 6.2 µm (841 Ω) and XRT2 and XRB2 at 1.6 µm,
  which lower the block levels by 1.7–2.1 dB (ff_cold deassert 62.8 to 51.8 mV pp, ss_cold assert 49.1
  to 38.8 mV pp) with 3.32–3.37 dB of hysteresis. Scaled by the same ratios, the chain's levels would
  give about 1.7 dB at ff_cold's 5 µA pp and 2.1 dB with noise at ss_cold's 1.2 µA pp. It was not
  taken: it needs the block bench's span moved with it and a new four-corner chain run of 30 min on
  8 cores, with the chain's LOS decks, before it can replace the design that CI signs off. It stays
  on the pending list (`los_deassert_margin`).
