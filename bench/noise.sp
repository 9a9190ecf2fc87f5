rxafe chain noise: output noise to 3 GHz over the midband transimpedance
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
op
ac lin 1 10e6 10e6
let zmid = mag(v(outp) - v(outn))
let zmid_mid = zmid
print zmid_mid > zmid.txt
noise v(outp,outn) Ipd dec 40 1e4 3e9 1
setplot noise2
print all > noise2.txt

* SPECTRA
* the output noise density and the transimpedance on the same frequencies, for the
* input-referred density onoise/|Z_T|; ngspice's own inoise beside it as a check
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata onoise.dat onoise_spectrum inoise_spectrum
ac dec 40 1e4 3e9
let zt = v(outp) - v(outn)
wrdata zt.dat zt
.endc
.end
