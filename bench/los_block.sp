rxafe los block: assert and deassert levels on a 1010 pattern ramped in amplitude, hysteresis, power
* signoff form: signoff supplies the models, the cells, {vdd} and the temperature
* The differential amplitude starts at PPL, rises by SPAN_DB at RATE_DB dB/ns, holds, and falls back
* at the same rate. LOS falls on the way up (deassert) and rises on the way down (assert);
* rxmeas.losramp reads the levels from losramp.dat; unless LOS crosses half the supply exactly once
* on each ramp it prints hyst_db = -100, which fails the hysteresis rows. The filter's lag moves each
* level by about RATE_DB times its time constant, the deassert level up and the assert level down: at
* most 0.1 dB here, against a ramp four times slower at tt and ss_hot (design notes).
* The span covers the levels and no more, as the ramp's rate is fixed by its lag: the weak-inversion
* rectifier's levels at its input scale with the absolute temperature (63.3 and 49.1 mV pp at ss_hot
* and ss_cold, 1.29 times, against 358/273 K = 1.31), so the amplitude is scaled by T/300.15 K. So
* scaled, the assert levels at the locked corners read 48.2-54.0 mV pp and the deassert levels
* 69.1-78.1 mV pp; PPL 41 mV and SPAN_DB 6.8 (to 89.7 mV) leave at least 1.4 dB under the assert
* level (ff_cold) and 1.2 dB over the deassert level (ss_cold) at every corner, and 0.8 dB under the
* lowest assert and 1.3 dB over the highest deassert level of the 30 mismatch samples at tt. The flat top (HOLD) and the tail after the falling ramp only need LOS to
* settle, 20 and 30 ns.
.param ppl=41m span_db=6.8 rate_db=0.005 t0=0.1u hold=20n tail=30n
.param tr={span_db / rate_db * 1n}
.param tstop={t0 + 2 * tr + hold + tail}

* SUPPLIES
* the bias leg and the logic load have a supply of their own, so that the power is the block's
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 0.5
Vblk vdd vddlos dc 0
Vaux vaux 0 dc {vdd}

* BIAS LEG: the bias tree's 50 uA through its 1.3 kohm series resistor
Iib vaux ibleg 50u
Rib ibleg ib 1.3k

* EN high from the start; ACQ rises 20 ns in, as the offset loop's flag once its fast acquisition
* is over
Ven ensrc 0 dc {vdd}
Ren ensrc en 1k
Vacq acqsrc 0 pwl(0 0 20n 0 20.1n {vdd})
Racq acqsrc acq 1k

* SOURCE: LA2's outputs, 650 ohm a side at VDD - 0.3 V with 7 fF of route; a 1 Gb/s 1010 pattern
* (500 MHz square, 90 ps edges) times the amplitude env, in volts pp differential, scaled by the
* absolute temperature (temper, in C)
Vpat pat 0 pulse(-1 1 0 90p 90p 910p 2n)
Benv env 0 v = {ppl} * (temper + 273.15) / 300.15 * pow(10, ({rate_db} / 20) * (min(max(time - {t0}, 0), {tr}) - min(max(time - {t0} - {tr} - {hold}, 0), {tr})) / 1n)
Bsp sp 0 v = {vdd} - 0.3 + 0.25 * v(env) * v(pat)
Bsn sn 0 v = {vdd} - 0.3 - 0.25 * v(env) * v(pat)
Rsp sp senp 650
Rsn sn senn 650
Cw_senp senp 0 7f
Cw_senn senn 0 7f

xdut senp senn ib en acq los vddlos 0 los

* LOAD: the gates of a kit inverter and 20 fF of route
XMLN lon los 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP lon los vaux vaux sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_los los 0 20f

.tran 0.25n {tstop} 0 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(los) v(vddlos) i(vblk)
run
let tend = time[length(time) - 1]
let pblk = v(vddlos) * i(vblk)
meas tran pavg avg pblk from=30n to=$&tend
let power_mw = 1e3 * pavg
echo "power_mw = $&power_mw"
let env = v(env)
let los = v(los)
let vdd = v(vddlos)
linearize env los vdd
wrdata losramp.dat env los vdd
.endc
.end
