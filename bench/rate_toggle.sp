rxafe mode change: PRBS7 at 1 Gb/s, 20 uA pp, with RATE toggled low, high and low again during the measured bits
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
.include $ROOT/bench/rate_toggle.inc
Rrate ratesrc rate 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE WITH THE PATTERN
xpd pdp pdn inp inn 0 pd_model
.include $ROOT/bench/prbs7_1g00.inc

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rate)
tran 2p 148n 0 5p
* the post script reads the RATE edges from the pin itself
let outd = v(outp) - v(outn)
let ratepin = v(rate)
wrdata toggle.dat outd ratepin
.endc
.end
