rxafe tia block: Z_T, bandwidth, R_in and operating point with the photodiode model, into the first LA stage
* signoff form: signoff supplies the models, the cells, {vdd} and the temperature
.include $ROOT/bench/pd_model.spice

* SUPPLIES
* the TIA has its own supply source so that its power is read alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vtia vdd vddt 0
Ven ensrc 0 {vdd}
Ren ensrc en 1k
* its bias leg, 50 uA through the leg's series resistor as in the top level
Ib vdd ibl 50u
XRL ibl ib 0 sky130_fd_pr__res_high_po_2p85 l=10.6

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn pinp pinn 0 pd_model
Ipd pdn pdp dc 10u ac 1
Vsp pinp inp 0
Vsn pinn inn 0

xdut inp inn outp outn ib en vddt 0 tia

* LOAD: the routes of the top level, the offset loop's correction pair as its 85 uA a side, LA1
Cw_top outp 0 25f
Cw_ton outn 0 25f
Iop outp 0 85u
Ion outn 0 85u
Ibla vdd ibla 50u
xla1 outp outn lap lan ibla vdd 0 la_stage
Clap lap 0 20f
Clan lan 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd) vtia#branch vsp#branch vsn#branch
op
let power_mw = 1e3 * v(vdd) * vtia#branch
let out_cm_v = (v(outp) + v(outn)) / 2
let in_v = (v(inp) + v(inn)) / 2
let drop_r4_mv = 1e3 * (v(vdd) - out_cm_v)
let vds4_mv = 1e3 * (out_cm_v - in_v)
echo "power_mw = $&power_mw"
echo "out_cm_v = $&out_cm_v"
echo "in_v = $&in_v"
echo "drop_r4_mv = $&drop_r4_mv"
echo "vds4_mv = $&vds4_mv"
ac dec 50 1e5 2e10
let ztdb = db(v(outp) - v(outn))
meas ac zmid find ztdb at=10e6
let level = zmid - 3
meas ac f3db when ztdb=$&level fall=1 from=10e6
meas ac top max ztdb from=10e6 to=2e10
let rin = mag(v(inp) - v(inn)) / mag(vsp#branch) / 2
meas ac rinmid find rin at=10e6
echo "zt_dbohm = $&zmid"
let bw_mhz = f3db / 1e6
echo "bw_mhz = $&bw_mhz"
let peak_db = top - zmid
echo "peak_db = $&peak_db"
echo "rin_ohm = $&rinmid"
.endc
.end
