* tia block AC at tt: Z_T, bandwidth, peaking, R_in, power, damping from the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/tia.spice
.include ../pd_model.spice
.temp 27
VDD VDD 0 1.8
VEN EN 0 1.8
Ib VDD IB 50u
Rib VDD IB 1meg
Xpd PDP PDN PINP PINN 0 pd_model rs=50
Ipd PDN PDP dc 10u ac 1
Vsp PINP INP 0
Vsn PINN INN 0
XT INP INN OUTP OUTN IB EN VDD 0 tia
Iop OUTP 0 85u
Ion OUTN 0 85u
Clp OUTP 0 25f
Cln OUTN 0 25f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if (abs(v(outp)) < 0.1)
  echo op_failed = 1
end
let power_mw = -i(vdd)*1.8*1e3
* operating point of half P
let gm4 = @m.xt.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3 = @m.xt.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm8 = @m.xt.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm7d = @m.xt.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2d = @m.xt.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let i7 = @m.xt.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
let i8 = @m.xt.xm8.msky130_fd_pr__nfet_01v8_lvt[id]
let i2 = @m.xt.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let cgs4 = abs(@m.xt.xm4.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs3 = abs(@m.xt.xm3.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs7 = abs(@m.xt.xm7.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs2 = abs(@m.xt.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs])
let rs2 = v(xt.s2p)/i2
* degenerated M2 enters with its effective transconductance
let gm2 = gm2d/(1 + gm2d*rs2)
let gm7 = gm7d
let g7 = i7/(v(xt.r7tp) - v(xt.vyp)) + @m.xt.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]
let g8 = i8/(1.8 - v(xt.vxp)) + @m.xt.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
* the resistor sink RK2 at Vi is not in the paper's circuit; its conductance adds to D2
let i4 = @m.xt.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = @m.xt.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let gk = (i4 + i3 + i8 - i2 + 10e-6)/v(inp)
let d2 = (gm3 + gm4)*(1 + gm7*gm8/(g7*g8)) + gm8 + gm2*gm8/g8 + gk
let ca = cgs4 + cgs3
let cb = cgs7 + cgs2
let z1 = ca*cb
let z2 = ((gm4 + gm8 + gm3)*(g8*ca + g7*cb) + gm2*gm8*ca)/d2
let z3 = g7*g8
let xi_poles_paper = z2/(2*sqrt(z1*z3))
let e1 = gm4*ca*cb
let e2 = gm4*(g8*ca + g7*cb)
let e3 = gm4*(g7*g8 + gm7*gm8)
let xi_zeros_paper = e2/(2*sqrt(e1*e3))
let rin_paper_ohm = 1/d2
ac dec 40 1e5 20e9
let zt = v(outp) - v(outn)
let ztdb = db(zt)
meas ac zt_dbohm find ztdb at=10e6
let lim = zt_dbohm - 3
meas ac f3db when ztdb=lim fall=last
meas ac zmax max ztdb
let bw_mhz = f3db/1e6
let peak_db = zmax - zt_dbohm
let rin = abs(v(inp) - v(inn))/abs(i(vsp))/2
meas ac rin_ohm find rin at=10e6
wrdata tia_ac.dat zt
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
echo "rin_ohm = $&rin_ohm"
echo "power_mw = $&op1.power_mw"
echo "xi_poles_paper = $&op1.xi_poles_paper"
echo "xi_zeros_paper = $&op1.xi_zeros_paper"
.endc
.end
