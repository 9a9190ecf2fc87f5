rxafe model parameters: each block's transfer in place, and each CML stage's limit
* The circuit of the ac bench with the offset loop open above DC. One .ac gives each block's
* transfer between its own nodes, so each block has its real load and its bias from the bias
* block, and the front end (photodiode current to TIA output) has the photodiode model and the
* first LA stage attached. The model adds the offset loop as its own high-pass, so the loop is
* kept out of these transfers: it closes at DC, where it cancels the mean current as in the
* chain, and a bench inductor and capacitor open it above a few microhertz. The operating point
* at balance gives each CML stage's load drop: a fully switched stage swings its whole tail
* current through one load, twice that drop, differential.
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

xdut vdd 0 inp inn outp outn senp senn iref en rate los rxafe_core
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* LOOP BREAK: a short at DC, open with the sense inputs at AC ground above a few microhertz
Lbp outp senp 1e6
Lbn outn senn 1e6
Cbp senp 0 1
Cbn senn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.top) v(xdut.ton) v(xdut.xla.n1p) v(xdut.xla.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xla.n3p) v(xdut.xla.n3n) v(xdut.lap) v(xdut.lan) v(outp) v(outn)
op
* drop across one load at balance, the mean of the two sides
let drop_la1 = v(vdd) - (v(xdut.xla.n1p) + v(xdut.xla.n1n))/2
let drop_la2 = v(vdd) - (v(xdut.n2p) + v(xdut.n2n))/2
let drop_la3 = v(vdd) - (v(xdut.xla.n3p) + v(xdut.xla.n3n))/2
let drop_la4 = v(vdd) - (v(xdut.lap) + v(xdut.lan))/2
let drop_buf = v(vdd) - (v(outp) + v(outn))/2
let vcm_out = (v(outp) + v(outn))/2
let vdd_local = v(vdd)
let unbalance_out = v(outp) - v(outn)
print drop_la1 drop_la2 drop_la3 drop_la4 drop_buf vcm_out vdd_local unbalance_out > op.txt
ac dec 40 1e6 2e10
let vtia = v(xdut.top) - v(xdut.ton)
let vla1 = v(xdut.xla.n1p) - v(xdut.xla.n1n)
let vla2 = v(xdut.n2p) - v(xdut.n2n)
let vla3 = v(xdut.xla.n3p) - v(xdut.xla.n3n)
let vla4 = v(xdut.lap) - v(xdut.lan)
let vbuf = v(outp) - v(outn)
* node voltages per ampere of photodiode current (the source's AC magnitude is 1 A)
wrdata transfers.dat vtia vla1 vla2 vla3 vla4 vbuf
.endc
.end
