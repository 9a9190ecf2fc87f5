rxafe start-up: supply ramp, then EN, then EN low again
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice

* SUPPLIES AND REFERENCE
* the dc values give the enabled operating point; the transient ramps VDD in 1 us, raises EN 1 us
* later and drops it again at 27 us
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 dc {vdd} pwl(0 0 2u 0 2.0001u {vdd} 27u {vdd} 27.0001u 0)
Ren ensrc en 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u

xdut vdd 0 inp inn outp outn iref en rxafe
xcdr outp outn vddc 0 cdr_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outn) v(outp) v(vdd) v(xdut.xcore.lan) v(xdut.xcore.lap) v(xdut.xcore.ton) v(xdut.xcore.top) v(xdut.xcore.xla.n1n) v(xdut.xcore.xla.n1p) v(xdut.xcore.xla.n2n) v(xdut.xcore.xla.n2p) v(xdut.xcore.xla.n3n) v(xdut.xcore.xla.n3p) v(xdut.xcore.xocl.dgn) v(xdut.xcore.xocl.dgp) v(xdut.xcore.xocl.tail3) v(xdut.xcore.xtia.r7tn) v(xdut.xcore.xtia.r7tp) v(xdut.xcore.xtia.s2n) v(xdut.xcore.xtia.s2p) v(xdut.xcore.xtia.vxn) v(xdut.xcore.xtia.vxp) v(xdut.xcore.xtia.vyn) v(xdut.xcore.xtia.vyp) v(outp) v(outn) v(vsup) vsup#branch
op
let la1 = 2*v(vdd) - v(xdut.xcore.xla.n1p) - v(xdut.xcore.xla.n1n)
let la2 = 2*v(vdd) - v(xdut.xcore.xla.n2p) - v(xdut.xcore.xla.n2n)
let la3 = 2*v(vdd) - v(xdut.xcore.xla.n3p) - v(xdut.xcore.xla.n3n)
let la4 = 2*v(vdd) - v(xdut.xcore.lap) - v(xdut.xcore.lan)
let buf = 2*v(vdd) - v(outp) - v(outn)
let ocl_gm = v(xdut.xcore.xocl.dgp) + v(xdut.xcore.xocl.dgn) - 2*v(xdut.xcore.xocl.tail3)
let tia_m4 = 2*v(vdd) - v(xdut.xcore.top) - v(xdut.xcore.ton)
let tia_m2p = v(xdut.xcore.xtia.s2p)
let tia_m2n = v(xdut.xcore.xtia.s2n)
let tia_m7p = v(xdut.xcore.xtia.r7tp) - v(xdut.xcore.xtia.vyp)
let tia_m7n = v(xdut.xcore.xtia.r7tn) - v(xdut.xcore.xtia.vyn)
let tia_m8p = v(vdd) - v(xdut.xcore.xtia.vxp)
let tia_m8n = v(vdd) - v(xdut.xcore.xtia.vxn)
let tia_m4p = v(vdd) - v(xdut.xcore.top)
let tia_m4n = v(vdd) - v(xdut.xcore.ton)
print la1 la2 la3 la4 buf ocl_gm tia_m4 tia_m2p tia_m2n tia_m7p tia_m7n tia_m8p tia_m8n tia_m4p tia_m4n > op.txt
tran 1n 30u 0 5n
let la1 = 2*v(vdd) - v(xdut.xcore.xla.n1p) - v(xdut.xcore.xla.n1n)
let la2 = 2*v(vdd) - v(xdut.xcore.xla.n2p) - v(xdut.xcore.xla.n2n)
let la3 = 2*v(vdd) - v(xdut.xcore.xla.n3p) - v(xdut.xcore.xla.n3n)
let la4 = 2*v(vdd) - v(xdut.xcore.lap) - v(xdut.xcore.lan)
let buf = 2*v(vdd) - v(outp) - v(outn)
let ocl_gm = v(xdut.xcore.xocl.dgp) + v(xdut.xcore.xocl.dgn) - 2*v(xdut.xcore.xocl.tail3)
let tia_m4 = 2*v(vdd) - v(xdut.xcore.top) - v(xdut.xcore.ton)
let tia_m2p = v(xdut.xcore.xtia.s2p)
let tia_m2n = v(xdut.xcore.xtia.s2n)
let tia_m7p = v(xdut.xcore.xtia.r7tp) - v(xdut.xcore.xtia.vyp)
let tia_m7n = v(xdut.xcore.xtia.r7tn) - v(xdut.xcore.xtia.vyn)
let tia_m8p = v(vdd) - v(xdut.xcore.xtia.vxp)
let tia_m8n = v(vdd) - v(xdut.xcore.xtia.vxn)
let tia_m4p = v(vdd) - v(xdut.xcore.top)
let tia_m4n = v(vdd) - v(xdut.xcore.ton)
let outd = v(outp) - v(outn)
let isup = -vsup#branch
wrdata startup.dat la1 la2 la3 la4 buf ocl_gm tia_m4 tia_m2p tia_m2n tia_m7p tia_m7n tia_m8p tia_m8n tia_m4p tia_m4n outd isup
.endc
.end
