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
