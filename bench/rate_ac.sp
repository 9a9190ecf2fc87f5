rxafe chain ac in both rate settings: bandwidth of each, their ratio, transimpedance and peaking at 1.25 Gb/s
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
* RATE's high level, for alter in the control block
.csparam rate_high={vdd}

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

* RATE LOW, 1 GB/S SETTING
op
ac dec 50 1e3 2e10
* Ipd carries 1 A of ac, so the differential output is the transimpedance in ohms
let zt_low = v(outp) - v(outn)
wrdata ac_low.dat zt_low
let zdb_low = db(v(outp) - v(outn))
meas ac zmid_low find zdb_low at=10e6
let level_low = zmid_low - 3
meas ac bw_low when zdb_low=$&level_low fall=1 from=10e6
let bw_low_mhz = bw_low / 1e6
echo "bw_low_mhz = $&bw_low_mhz"
set bw_low_text = "$&bw_low_mhz"

* RATE HIGH, 1.25 GB/S SETTING
* Every vector here has its own name in a new plot, and the low setting's bandwidth comes only
* through bw_low_text, so a measure that fails here is missing rather than the first run's value.
alter vrate dc = rate_high
op
ac dec 50 1e3 2e10
let zt_high = v(outp) - v(outn)
wrdata ac_high.dat zt_high
let zdb_high = db(v(outp) - v(outn))
meas ac zmid_high find zdb_high at=10e6
let level_high = zmid_high - 3
meas ac bw_high when zdb_high=$&level_high fall=1 from=10e6
meas ac topall_high max zdb_high from=1e3 to=2e10
echo "zt_high_dbohm = $&zmid_high"
let bw_high_mhz = bw_high / 1e6
echo "bw_high_mhz = $&bw_high_mhz"
let peak_all_high_db = topall_high - zmid_high
echo "peak_all_high_db = $&peak_all_high_db"
let bw_ratio = bw_high_mhz / $bw_low_text
echo "bw_ratio = $&bw_ratio"
.endc
.end
