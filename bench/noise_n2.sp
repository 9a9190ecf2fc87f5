rxafe chain noise at LA2's outputs (N2), where the LOS detector senses, and the detector's own transfer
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

* PHOTODIODE AT ITS MEAN CURRENT, as in the threshold ramps
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u ac 1

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* The noise density at N2 (N2P - N2N), the transimpedance to N2 and the detector's transfer from
* N2 to its rectifier's gates (RP - RN) on the same frequencies; rxmeas.noisen2 weighs the density
* by that transfer, the band the detector sees, and refers it to the input through the gain of a
* 1 Gb/s NRZ signal to the same point.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(xdut.xcore.n2p, xdut.xcore.n2n) Ipd dec 40 1e4 3e9 1
setplot noise1
let n2_density = onoise_spectrum
wrdata n2noise.dat n2_density
ac dec 40 1e4 3e9
let zn2 = v(xdut.xcore.n2p) - v(xdut.xcore.n2n)
let hdet = (v(xdut.xcore.xlos.rp) - v(xdut.xcore.xlos.rn)) / zn2
wrdata n2ac.dat zn2 hdet
.endc
.end
