rxafe residual offset: mean input current, a kick of about 10 mV at the output, then 25 us; correction against its range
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

* PHOTODIODE AT ITS MEAN CURRENT, KICKED
* 0.06 uA for 200 ns moves the balanced output by about 10 mV at tt (105 dBohm); a loop of the
* wrong sign runs away from it
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u pwl(0 10u 100n 10u 110n 10.06u 300n 10.06u 310n 10u)

xdut vdd 0 inp inn outp outn iref en rate los rxafe
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load

* REPLICA OF THE CORRECTION PAIR'S DEGENERATION RESISTOR
* four units of its size, two in parallel twice in series, read at 40 uA: its value at this corner,
* with half a unit's mismatch
XRR1 rrep rmid 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR2 rrep rmid 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR3 rmid 0 0 sky130_fd_pr__res_high_po_2p85 l=25.1
XRR4 rmid 0 0 sky130_fd_pr__res_high_po_2p85 l=25.1
Irep 0 rrep dc 40u

.control
set num_threads=1
save v(outp) v(outn) v(rrep) v(xdut.xcore.xocl.dgp) v(xdut.xcore.xocl.dgn) v(xdut.xcore.xocl.tail3)
tran 2n 25u 0 10n
let outd = v(outp) - v(outn)
meas tran vend avg outd from=24u to=25u
let vos_mv = 1e3 * vend
echo "vos_mv = $&vos_mv"

* CORRECTION CURRENT
* each side of the correction pair across its degeneration resistor; positive when the pair sinks
* more from TOP than from TON
let vdp = v(xdut.xcore.xocl.dgp) - v(xdut.xcore.xocl.tail3)
let vdn = v(xdut.xcore.xocl.dgn) - v(xdut.xcore.xocl.tail3)
meas tran vdp_end avg vdp from=24u to=25u
meas tran vdn_end avg vdn from=24u to=25u
meas tran vrep avg v(rrep) from=24u to=25u
let rdeg = vrep / 40u
let icorr_ua = 1e6 * (vdp_end - vdn_end) / rdeg
let icorr_tail_ua = 1e6 * (vdp_end + vdn_end) / rdeg
echo "icorr_ua = $&icorr_ua"
echo "icorr_tail_ua = $&icorr_tail_ua"

* CORRECTION RANGE
* the same sample with 170 uA more and then 170 uA less mean photocurrent, about 1.7 times the
* 170 uA tail's worth at the TIA outputs: the loop runs into its limit, wherever it lies
* (integrator, driver or pair), and the pair's current there is the range on that side
alter @ipd[dc] = 180u
op
let sat_a_ua = 1e6 * (v(xdut.xcore.xocl.dgp) - v(xdut.xcore.xocl.dgn)) / tran1.rdeg
let sat_a_mv = 1e3 * (v(outp) - v(outn))
alter @ipd[dc] = -160u
op
let sat_b_ua = 1e6 * (v(xdut.xcore.xocl.dgp) - v(xdut.xcore.xocl.dgn)) / tran1.rdeg
let sat_b_mv = 1e3 * (v(outp) - v(outn))
let icorr_max_ua = op1.sat_a_ua + (sat_b_ua - op1.sat_a_ua) * (sat_b_ua gt op1.sat_a_ua)
let icorr_min_ua = sat_b_ua + (op1.sat_a_ua - sat_b_ua) * (sat_b_ua gt op1.sat_a_ua)
let ic = tran1.icorr_ua
let icorr_range_ua = icorr_max_ua * (ic ge 0) - icorr_min_ua * (ic lt 0)
let icorr_pct = 100 * abs(ic) / icorr_range_ua
echo "icorr_max_ua = $&icorr_max_ua"
echo "icorr_min_ua = $&icorr_min_ua"
echo "icorr_range_ua = $&icorr_range_ua"
echo "icorr_pct = $&icorr_pct"
echo "sat_outd_a_mv = $&op1.sat_a_mv"
echo "sat_outd_b_mv = $&sat_b_mv"
.endc
.end
