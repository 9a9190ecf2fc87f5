rxafe chain ac: transimpedance, bandwidth and peaking with the photodiode model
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
Ipd pdn pdp dc 10u ac 1

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
op
ac dec 50 1e3 2e10

* TRANSIMPEDANCE CURVE
* Ipd carries 1 A of ac, so the differential output is the transimpedance in ohms
let zt = v(outp) - v(outn)
wrdata ac.dat zt

let zdb = db(v(outp) - v(outn))
meas ac zmid find zdb at=10e6
let level = zmid - 3
meas ac bw when zdb=$&level fall=1 from=10e6
meas ac top max zdb from=10e6 to=2e10
echo "zt_dbohm = $&zmid"
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
let peak_db = top - zmid
echo "peak_db = $&peak_db"
* over the whole sweep, so that a rise where the offset loop's high-pass meets its second pole
* counts too
meas ac topall max zdb from=1e3 to=2e10
let peak_all_db = topall - zmid
echo "peak_all_db = $&peak_all_db"
.endc
.end
