rxafe la and cmlbuf block: LA stage, LA and buffer gain and bandwidth, buffer swing into the CDR load
* signoff form: signoff supplies the models, the cells, {vdd} and the temperature
.include $ROOT/spice/la.spice
.include $ROOT/bench/cdr_load.spice

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vcdr vddc 0 {vdd}

* BIAS LEGS: 50 uA into each IB pin through the leg's series resistor
Ib1 vdd ibl1 50u
XRL1 ibl1 ib1 0 sky130_fd_pr__res_high_po_2p85 l=10.6
Ib2 vdd ibl2 50u
XRL2 ibl2 ib2 0 sky130_fd_pr__res_high_po_2p85 l=10.6
Ib3 vdd ibl3 50u
XRL3 ibl3 ib3 0 sky130_fd_pr__res_high_po_2p85 l=10.6
Ib4 vdd ibl4 50u
XRL4 ibl4 ib4 0 sky130_fd_pr__res_high_po_2p85 l=10.6
Ib5 vdd ibl5 50u
XRL5 ibl5 ib5 0 sky130_fd_pr__res_high_po_2p85 l=10.6

* SOURCE: like the TIA output, 1 kohm a side at the TIA's output level 0.4 V below VDD; AC 1 V
* differential; a 0.4 V pp differential square of 20 ns period
Vcm cm 0 dc {vdd - 0.4}
Vsp sp cm dc 0 ac 0.5 pulse(-0.1 0.1 1n 100p 100p 9.9n 20n)
Vsn sn cm dc 0 ac -0.5 pulse(0.1 -0.1 1n 100p 100p 9.9n 20n)
Rsp sp inp 1k
Rsn sn inn 1k

* BLOCKS
xla inp inn lop lon n2p n2n ib1 ib2 ib3 ib4 rate vdd 0 la
* 1 Gb/s setting, the noise-bandwidth capacitor in
Vrate rate 0 0
Cw_lop lop 0 8f
Cw_lon lon 0 8f
xbuf lop lon outp outn ib5 vdd 0 cmlbuf
xcdr outp outn vddc 0 cdr_load
* the offset loop's sense taps
Csenp outp 0 5f
Csenn outn 0 5f

.control
set num_threads=1
save v(vsup) i(vsup) v(inp) v(inn) v(lop) v(lon) v(outp) v(outn) v(xla.n1p) v(xla.n1n) v(n2p) v(n2n)
op
let power_mw = 1e3 * v(vsup) * (-i(vsup))
echo "power_mw = $&power_mw"
let la1_cm_v = (v(xla.n1p) + v(xla.n1n)) / 2
echo "la1_cm_v = $&la1_cm_v"

* la from its input pins; one loaded stage (x2, driven by x1, loaded by x3); buffer; la and buffer
ac dec 100 1e6 30e9
let gla = db((v(lop) - v(lon)) / (v(inp) - v(inn)))
let gst = db((v(n2p) - v(n2n)) / (v(xla.n1p) - v(xla.n1n)))
let gbuf = db((v(outp) - v(outn)) / (v(lop) - v(lon)))
meas ac gla0 find gla at=1e6
meas ac gst0 find gst at=1e6
meas ac gbuf0 find gbuf at=1e6
let la_gain_db = gla0
let stage_gain_db = gst0
let buf_gain_db = gbuf0
let lla = gla0 - 3
let lst = gst0 - 3
let lbuf = gbuf0 - 3
meas ac fla when gla=$&lla fall=1
meas ac fst when gst=$&lst fall=1
meas ac fbuf when gbuf=$&lbuf fall=1
meas ac tla max gla
let la_peak_db = tla - la_gain_db
let la_bw_mhz = fla / 1e6
let stage_bw_mhz = fst / 1e6
let buf_bw_mhz = fbuf / 1e6
echo "la_gain_db = $&la_gain_db"
echo "la_bw_mhz = $&la_bw_mhz"
echo "la_peak_db = $&la_peak_db"
echo "stage_gain_db = $&stage_gain_db"
echo "stage_bw_mhz = $&stage_bw_mhz"
echo "buf_gain_db = $&buf_gain_db"
echo "buf_bw_mhz = $&buf_bw_mhz"

* settled swing a side, limited: levels at the end of a low and of a high half period
tran 5p 40n
meas tran p_lo find v(outp) at=19.5n
meas tran p_hi find v(outp) at=29.5n
meas tran n_lo find v(outn) at=19.5n
meas tran n_hi find v(outn) at=29.5n
let swing_p = abs(p_hi - p_lo)
let swing_n = abs(n_hi - n_lo)
let buf_swing_mv = 1e3 * min(swing_p, swing_n)
echo "buf_swing_mv = $&buf_swing_mv"
.endc
.end
