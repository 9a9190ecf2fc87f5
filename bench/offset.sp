rxafe residual offset: mean input current, a kick of about 10 mV at the output, then 25 us
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice

* SUPPLIES AND REFERENCE
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE AT ITS MEAN CURRENT, KICKED
* 0.06 uA for 200 ns moves the balanced output by about 10 mV at tt (105 dBohm); a loop of the
* wrong sign runs away from it
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u pwl(0 10u 100n 10u 110n 10.06u 300n 10.06u 310n 10u)

xdut vdd 0 inp inn outp outn iref en rxafe
xcdr outp outn vddc 0 cdr_load

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 25u 0 10n
let outd = v(outp) - v(outn)
meas tran vend avg outd from=24u to=25u
let vos_mv = 1e3 * vend
echo "vos_mv = $&vos_mv"
.endc
.end
