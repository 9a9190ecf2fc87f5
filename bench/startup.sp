rxafe start-up: supply ramp, then EN, then EN low again
.include $ROOT/spice/la.spice
.include $ROOT/spice/rxafe.spice
.include $ROOT/bench/pd_model.spice
.include $ROOT/bench/cdr_load.spice
.include $ROOT/bench/logic_load.spice

* SUPPLIES AND REFERENCE
* the dc values give the enabled operating point; the transient ramps VDD in 1 us, raises EN 1 us
* later and drops it again at 27 us
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 dc {vdd} pwl(0 0 2u 0 2.0001u {vdd} 27u {vdd} 27.0001u 0)
Ren ensrc en 1k
Vrate ratesrc 0 0
Rrate ratesrc rate 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* WATCHED CURRENTS, each as a voltage drop across its own resistor, and LOS, which must stay high
* leg_*: the bias legs, across their series resistors; la*, buf: LA and buffer tails, across both
* loads; ocl_gm: the correction tail, across both degeneration resistors; tia_m4: both M4 with the
* correction tail, across R4 and R9; tia_m2*: M2, M1 across their degeneration; tia_m7*: M7, M6
* across R7, R6; tia_m8*: M8, M5 across R8, R5; tia_m4p/n: each half's load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.leg_tia) v(xdut.xcore.ib_tia) v(xdut.xcore.leg_la1) v(xdut.xcore.ib_la1) v(xdut.xcore.leg_la2) v(xdut.xcore.ib_la2) v(xdut.xcore.leg_la3) v(xdut.xcore.ib_la3) v(xdut.xcore.leg_la4) v(xdut.xcore.ib_la4) v(xdut.xcore.leg_buf) v(xdut.xcore.ib_buf) v(xdut.xcore.leg_ocl) v(xdut.xcore.ib_ocl) v(xdut.xcore.leg_los) v(xdut.xcore.ib_los) v(los) v(outn) v(outp) v(vdd) v(xdut.xcore.lan) v(xdut.xcore.lap) v(xdut.xcore.ton) v(xdut.xcore.top) v(xdut.xcore.xla.n1n) v(xdut.xcore.xla.n1p) v(xdut.xcore.n2n) v(xdut.xcore.n2p) v(xdut.xcore.xla.n3n) v(xdut.xcore.xla.n3p) v(xdut.xcore.xocl.dgn) v(xdut.xcore.xocl.dgp) v(xdut.xcore.xocl.tail3) v(xdut.xcore.xtia.r7tn) v(xdut.xcore.xtia.r7tp) v(xdut.xcore.xtia.s2n) v(xdut.xcore.xtia.s2p) v(xdut.xcore.xtia.vxn) v(xdut.xcore.xtia.vxp) v(xdut.xcore.xtia.vyn) v(xdut.xcore.xtia.vyp) v(outp) v(outn) v(vsup) vsup#branch
op
let leg_tia = v(xdut.xcore.leg_tia) - v(xdut.xcore.ib_tia)
let leg_la1 = v(xdut.xcore.leg_la1) - v(xdut.xcore.ib_la1)
let leg_la2 = v(xdut.xcore.leg_la2) - v(xdut.xcore.ib_la2)
let leg_la3 = v(xdut.xcore.leg_la3) - v(xdut.xcore.ib_la3)
let leg_la4 = v(xdut.xcore.leg_la4) - v(xdut.xcore.ib_la4)
let leg_buf = v(xdut.xcore.leg_buf) - v(xdut.xcore.ib_buf)
let leg_ocl = v(xdut.xcore.leg_ocl) - v(xdut.xcore.ib_ocl)
let leg_los = v(xdut.xcore.leg_los) - v(xdut.xcore.ib_los)
let la1 = 2*v(vdd) - v(xdut.xcore.xla.n1p) - v(xdut.xcore.xla.n1n)
let la2 = 2*v(vdd) - v(xdut.xcore.n2p) - v(xdut.xcore.n2n)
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
print leg_tia leg_la1 leg_la2 leg_la3 leg_la4 leg_buf leg_ocl leg_los la1 la2 la3 la4 buf ocl_gm tia_m4 tia_m2p tia_m2n tia_m7p tia_m7n tia_m8p tia_m8n tia_m4p tia_m4n > op.txt
tran 1n 30u 0 5n
let leg_tia = v(xdut.xcore.leg_tia) - v(xdut.xcore.ib_tia)
let leg_la1 = v(xdut.xcore.leg_la1) - v(xdut.xcore.ib_la1)
let leg_la2 = v(xdut.xcore.leg_la2) - v(xdut.xcore.ib_la2)
let leg_la3 = v(xdut.xcore.leg_la3) - v(xdut.xcore.ib_la3)
let leg_la4 = v(xdut.xcore.leg_la4) - v(xdut.xcore.ib_la4)
let leg_buf = v(xdut.xcore.leg_buf) - v(xdut.xcore.ib_buf)
let leg_ocl = v(xdut.xcore.leg_ocl) - v(xdut.xcore.ib_ocl)
let leg_los = v(xdut.xcore.leg_los) - v(xdut.xcore.ib_los)
let la1 = 2*v(vdd) - v(xdut.xcore.xla.n1p) - v(xdut.xcore.xla.n1n)
let la2 = 2*v(vdd) - v(xdut.xcore.n2p) - v(xdut.xcore.n2n)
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
let vddl = v(vdd)
wrdata startup.dat leg_tia leg_la1 leg_la2 leg_la3 leg_la4 leg_buf leg_ocl leg_los la1 la2 la3 la4 buf ocl_gm tia_m4 tia_m2p tia_m2n tia_m7p tia_m7n tia_m8p tia_m8n tia_m4p tia_m4n outd isup los vddl
.endc
.end
