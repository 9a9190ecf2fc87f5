TIA alone, ac: bandwidth with the photodiode model into the first LA stage, and the input capacitance
.include $ROOT/bench/pd_model.spice
.include $ROOT/spice/la_stage.spice

* SUPPLIES, ENABLE AND BIAS LEGS AS IN THE CHAIN
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ven ensrc 0 {vdd}
Ren ensrc en 1k
* each block's 50 uA leg through its 1.3 kohm poly resistor; a bench source stands in for the mirror
Ileg_tia vdd leg_tia 50u
Rleg_tia vdd leg_tia 1meg
XRLTIA leg_tia ib_tia 0 sky130_fd_pr__res_high_po_2p85 l=10.6
Ileg_la vdd leg_la 50u
Rleg_la vdd leg_la 1meg
XRLLA leg_la ib_la 0 sky130_fd_pr__res_high_po_2p85 l=10.6

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u ac 1

xdut inp inn top ton ib_tia en vdd 0 tia
xla1 top ton lap lan ib_la vdd 0 la_stage

* ROUTES AND THE OFFSET LOOP'S DC SHARE, as in the chain
* the loop's mean correction is a bench sink of 85 uA per side, half its 170 uA tail
Cw_top top 0 10f
Cw_ton ton 0 10f
Cw_injp top 0 15f
Cw_injn ton 0 15f
Iocp top 0 85u
Iocn ton 0 85u

.control
set num_threads=1
save v(top) v(ton)
op
ac dec 50 1e5 2e10
let zdb = db(v(top) - v(ton))
meas ac zmid find zdb at=10e6
let level = zmid - 3
meas ac bw when zdb=$&level fall=1 from=10e6
meas ac top max zdb from=10e6 to=2e10
echo "zt_dbohm = $&zmid"
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
let peak_db = top - zmid
echo "peak_db = $&peak_db"
.endc
.end
