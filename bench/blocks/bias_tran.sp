bias block: leg currents, settling after EN, supply current while disabled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.param vdd=1.8
.temp 27
.options method=gear

Vdd VDDS 0 pwl(0 0 1u 'vdd')
Rdd VDDS VDD 0.5
Vss VSS 0 0
Iref 0 IREF 50u
Rref IREF 0 1MEG
Ven ENS 0 pulse(0 'vdd' 2u 100p 100p 6u 20u)
Ren ENS EN 1k
XB IREF EN IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_LA4 IB_BUF IB_OCL IB_LOS VDD VSS bias

* each leg into a block's local diode plus its wire
.subckt legload IB VSS
XM IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw IB VSS 50f
.ends legload
V1 IB_TIA T1 0
V2 IB_LA1 T2 0
V3 IB_LA2 T3 0
V4 IB_LA3 T4 0
V5 IB_LA4 T5 0
V6 IB_BUF T6 0
V7 IB_OCL T7 0
V8 IB_LOS T8 0
XL1 T1 VSS legload
XL2 T2 VSS legload
XL3 T3 VSS legload
XL4 T4 VSS legload
XL5 T5 VSS legload
XL6 T6 VSS legload
XL7 T7 VSS legload
XL8 T8 VSS legload

.control
set num_threads=1
save i(v1) i(v2) i(v3) i(v4) i(v5) i(v6) i(v7) i(v8) i(vdd)
tran 1n 10u 0 5n
meas tran i1 find i(v1) at=7.9u
meas tran i2 find i(v2) at=7.9u
meas tran i3 find i(v3) at=7.9u
meas tran i4 find i(v4) at=7.9u
meas tran i5 find i(v5) at=7.9u
meas tran i6 find i(v6) at=7.9u
meas tran i7 find i(v7) at=7.9u
meas tran i8 find i(v8) at=7.9u
meas tran idd_on find i(vdd) at=7.9u
meas tran idd_off avg i(vdd) from=9.5u to=10u
let e1 = abs(i(v1)/50u-1)
let e2 = abs(i(v2)/50u-1)
let e3 = abs(i(v3)/50u-1)
let e4 = abs(i(v4)/50u-1)
let e5 = abs(i(v5)/50u-1)
let e6 = abs(i(v6)/50u-1)
let e7 = abs(i(v7)/50u-1)
let e8 = abs(i(v8)/50u-1)
meas tran t1 when e1=0.02 cross=last from=2u to=7.9u
meas tran t2 when e2=0.02 cross=last from=2u to=7.9u
meas tran t3 when e3=0.02 cross=last from=2u to=7.9u
meas tran t4 when e4=0.02 cross=last from=2u to=7.9u
meas tran t5 when e5=0.02 cross=last from=2u to=7.9u
meas tran t6 when e6=0.02 cross=last from=2u to=7.9u
meas tran t7 when e7=0.02 cross=last from=2u to=7.9u
meas tran t8 when e8=0.02 cross=last from=2u to=7.9u
let tlast = max(max(max(t1,t2),max(t3,t4)),max(max(t5,t6),max(t7,t8)))
let leg_tia_ua = i1*1e6
let leg_la1_ua = i2*1e6
let leg_la2_ua = i3*1e6
let leg_la3_ua = i4*1e6
let leg_la4_ua = i5*1e6
let leg_buf_ua = i6*1e6
let leg_ocl_ua = i7*1e6
let leg_los_ua = i8*1e6
let settle_us = (tlast-2u)*1e6
let off_ua = abs(idd_off)*1e6
let on_ua = abs(idd_on)*1e6
echo "leg_tia_ua = $&leg_tia_ua"
echo "leg_la1_ua = $&leg_la1_ua"
echo "leg_la2_ua = $&leg_la2_ua"
echo "leg_la3_ua = $&leg_la3_ua"
echo "leg_la4_ua = $&leg_la4_ua"
echo "leg_buf_ua = $&leg_buf_ua"
echo "leg_ocl_ua = $&leg_ocl_ua"
echo "leg_los_ua = $&leg_los_ua"
echo "settle_us = $&settle_us"
echo "off_ua = $&off_ua"
echo "on_ua = $&on_ua"
.endc
.end
