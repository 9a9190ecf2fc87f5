rxafe offset-loop gain: both sense inputs opened by a probe pair in anti-phase, double injection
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

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u

xdut vdd 0 inp inn outp outn senp senn iref en rate los rxafe_core
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* PROBES
* series sources carry the voltage injection, shunt sources the current injection; the loop stays
* closed at DC through the 0 V sources
Vzp senp outp dc 0 ac 1
Vzn senn outn dc 0 ac 1 180
Izp 0 senp dc 0 ac 0
Izn 0 senn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(senp) v(senn) vzp#branch vzn#branch
op
ac dec 20 1 1e9
let vdrv = v(outp) - v(outn)
let vload = v(senp) - v(senn)
wrdata vinj.dat vdrv vload
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1 1e9
let idrv = vzn#branch - vzp#branch
let iinj = 0 * idrv + 2
wrdata iinj.dat idrv iinj
.endc
.end
