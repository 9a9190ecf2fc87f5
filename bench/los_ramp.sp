rxafe LOS thresholds in the chain: PRBS7 at 1 Gb/s about the 10 uA mean, its amplitude ramped slowly up (ramp=1) or down (ramp=-1)
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice
.include $ROOT/bench/logic_load.spice
.param ramp=1

* SUPPLIES AND REFERENCE
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Vrate ratesrc 0 0
Rrate ratesrc rate 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE: the mean plus the amplitude env (A pp, as volts) times the +-1 pattern
xpd pdp pdn inp inn 0 pd_model
.include $ROOT/bench/prbs7_unit.inc
.param ramp_from={ramp > 0 ? ramp_low : ramp_high}
.param ramp_db={ramp > 0 ? 20 * log10(ramp_high / ramp_low) : -20 * log10(ramp_high / ramp_low)}
Benv env 0 v = {ramp_from} * pow(10, {ramp_db} / 20 * min(max(time - {ramp_lead}, 0), {ramp_time}) / {ramp_time})
Bpd pdn pdp i = 10u + 0.5 * v(env) * v(pat)
.csparam ramp={ramp}
.csparam tstop_ramp={ramp_lead + ramp_time + 50n}

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* No eye is read here, so the step cap is that of the LOS event decks.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(los) v(vdd) v(env)
tran 5p $&tstop_ramp 0 20p
let vddl = v(vdd)
let env = v(env)
wrdata los.dat env los vddl
print ramp > ramp.txt
.endc
.end
