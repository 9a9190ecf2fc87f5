rxafe light on after dark: from the dark operating point, PRBS7 at 20 uA pp about the 10 uA mean at once
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice
.include $ROOT/bench/logic_load.spice

* SUPPLIES AND REFERENCE
* EN is high at the operating point, so the offset loop's fast acquisition is over and C_f holds
* the dark balance when the light comes on
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Vrate ratesrc 0 0
Rrate ratesrc rate 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE: no light at the operating point; at t_event the repeating PRBS7 (+-1 V) comes on with
* its mean, as light does, through the light step (0 to 1 with the pattern's edge)
xpd pdp pdn inp inn 0 pd_model
.include $ROOT/bench/prbs7_unit.inc
.include $ROOT/bench/los_light_on.inc
Bpd pdn pdp i = v(light) * ({light_mean} + 0.5 * {light_pp} * v(pat))
.csparam t_event={t_event}
.csparam t_bit={t_bit}
.csparam tstop_light_on={tstop_light_on}

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* The bits are read at the eye centre of a settled record, not an eye's opening, so the step cap is
* that of the LOS event decks. Beside what rxmeas/lighton.py reads (los, vddl, outd), the TIA
* outputs' difference, the fast-acquisition flag ACQ and the correction transconductor's gate
* difference go to the record for the cause in doc/light_on.md.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(los) v(vdd) v(outp) v(outn) v(xdut.xcore.top) v(xdut.xcore.ton) v(xdut.xcore.acq) v(xdut.xcore.xocl.eap) v(xdut.xcore.xocl.ean)
tran 5p $&tstop_light_on 0 20p
let vddl = v(vdd)
let outd = v(outp) - v(outn)
let tiad = v(xdut.xcore.top) - v(xdut.xcore.ton)
let acq = v(xdut.xcore.acq)
let corr = v(xdut.xcore.xocl.eap) - v(xdut.xcore.xocl.ean)
wrdata lighton.dat los vddl outd tiad acq corr
print t_event t_bit > event.txt
.endc
.end
