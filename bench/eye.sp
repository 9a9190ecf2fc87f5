rxafe PRBS7 eye at 1 Gb/s, 20 uA pp, from the operating point at the mean current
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
save v(outp) v(outn) v(vsup) vsup#branch
tran 2p 148n 0 5p
let outd = v(outp) - v(outn)
wrdata eye.dat outd
let psup = -v(vsup) * vsup#branch
meas tran pavg avg psup from=0.5n to=148n
let power_mw = 1e3 * pavg
echo "power_mw = $&power_mw"
.endc
.end
