rxafe PRBS7 eye at 1 Gb/s between the photocurrents ilow and ihigh, from the operating point at their mean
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
* ilow and ihigh have no default here: every run sets both with --at
xpd pdp pdn inp inn 0 pd_model
.include $ROOT/bench/prbs7_1g00_levels.inc

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* REPLICA OF THE CORRECTION PAIR'S DEGENERATION RESISTOR
* as in the offset bench: four units of its size read at 40 uA give its value at this corner
XRR1 rrep rmid 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR2 rrep rmid 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR3 rmid 0 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR4 rmid 0 0 sky130_fd_pr__res_high_po_2p85 l=25.1
Irep 0 rrep dc 40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vsup) vsup#branch v(rrep) v(xdut.xcore.top) v(xdut.xcore.ton) v(xdut.xcore.xocl.dgp) v(xdut.xcore.xocl.dgn)
tran 2p 148n 0 5p
let outd = v(outp) - v(outn)
wrdata eye.dat outd
let psup = -v(vsup) * vsup#branch
meas tran pavg avg psup from=0.5n to=148n
let power_mw = 1e3 * pavg
echo "power_mw = $&power_mw"

* CORRECTION AND BALANCE OVER THE MEASURED BITS
* the mean photocurrent is a differential DC current that the offset loop sinks at the TIA outputs;
* icorr_ua is the pair's differential current, positive when it sinks more from TOP, and tia_mv
* and out_mv the mean differential levels that it leaves at the TIA and at the buffer
let vdeg = v(xdut.xcore.xocl.dgp) - v(xdut.xcore.xocl.dgn)
let tiad = v(xdut.xcore.top) - v(xdut.xcore.ton)
meas tran vdeg_avg avg vdeg from=16.5n to=143.5n
meas tran tia_avg avg tiad from=16.5n to=143.5n
meas tran out_avg avg outd from=16.5n to=143.5n
meas tran vrep avg v(rrep) from=16.5n to=143.5n
let rdeg = vrep / 40u
let icorr_ua = 1e6 * vdeg_avg / rdeg
let tia_mv = 1e3 * tia_avg
let out_mv = 1e3 * out_avg
echo "icorr_ua = $&icorr_ua"
echo "tia_mv = $&tia_mv"
echo "out_mv = $&out_mv"
.endc
.end
