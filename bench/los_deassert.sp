rxafe LOS deassert: PRBS7 at 5 uA pp from the operating point at the 10 uA mean, a 31-bit run after LOS falls
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice
.include $ROOT/bench/logic_load.spice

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

* PHOTODIODE WITH THE EVENT'S PATTERN
xpd pdp pdn inp inn 0 pd_model
.include $ROOT/bench/los_deassert.inc
.csparam t_event={t_event}
.csparam t_window={t_window}
.csparam tstop_event={tstop_event}

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* No eye is read here, so the step cap is four times the eye decks'.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(los) v(vdd)
tran 5p $&tstop_event 0 20p
let vddl = v(vdd)
wrdata los.dat los vddl
print t_event t_window > event.txt
.endc
.end
