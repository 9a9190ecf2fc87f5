rxafe bias block: leg currents, their settling after EN, supply current with EN low
* signoff form: signoff supplies the models, the cells, {vdd} and the temperature
* VDD ramps in 1 us, EN rises at 2 us and falls at 8 us

* SUPPLIES AND REFERENCE
Vdd vdds 0 dc {vdd} pwl(0 0 1u {vdd})
Rdd vdds vdd 0.5
Iref 0 iref 50u
Rref iref 0 1meg
Ven ens 0 dc {vdd} pwl(0 0 2u 0 2.0001u {vdd} 8u {vdd} 8.0001u 0)
Ren ens en 1k
xdut iref en leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 vdd 0 bias

* EACH LEG into its series resistor and a block's local diode, with its route
.subckt legload LEG VSS
XR LEG IB VSS sky130_fd_pr__res_high_po_2p85 l=10.6
XM IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw IB VSS 20f
.ends legload
V1 leg1 t1 0
V2 leg2 t2 0
V3 leg3 t3 0
V4 leg4 t4 0
V5 leg5 t5 0
V6 leg6 t6 0
V7 leg7 t7 0
V8 leg8 t8 0
xl1 t1 0 legload
xl2 t2 0 legload
xl3 t3 0 legload
xl4 t4 0 legload
xl5 t5 0 legload
xl6 t6 0 legload
xl7 t7 0 legload
xl8 t8 0 legload

.control
set num_threads=1
option method=gear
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
meas tran idd_off avg i(vdd) from=9.5u to=10u
* worst leg against the 50 uA reference
let lo = min(min(min(i1, i2), min(i3, i4)), min(min(i5, i6), min(i7, i8)))
let hi = max(max(max(i1, i2), max(i3, i4)), max(max(i5, i6), max(i7, i8)))
let leg_min_ua = 1e6 * lo
let leg_max_ua = 1e6 * hi
let leg_err_pct = 100 * max(abs(lo / 50u - 1), abs(hi / 50u - 1))
* settling: the last time after EN that any leg is more than 2 % from its value at 7.9 us
let e1 = abs(i(v1) / i1 - 1)
let e2 = abs(i(v2) / i2 - 1)
let e3 = abs(i(v3) / i3 - 1)
let e4 = abs(i(v4) / i4 - 1)
let e5 = abs(i(v5) / i5 - 1)
let e6 = abs(i(v6) / i6 - 1)
let e7 = abs(i(v7) / i7 - 1)
let e8 = abs(i(v8) / i8 - 1)
let e = e1
let e = e + (e2 - e) * (e2 gt e)
let e = e + (e3 - e) * (e3 gt e)
let e = e + (e4 - e) * (e4 gt e)
let e = e + (e5 - e) * (e5 gt e)
let e = e + (e6 - e) * (e6 gt e)
let e = e + (e7 - e) * (e7 gt e)
let e = e + (e8 - e) * (e8 gt e)
meas tran tlast when e=0.02 cross=last from=2u to=7.9u
let settle_us = 1e6 * (tlast - 2u)
let off_ua = 1e6 * abs(idd_off)
echo "leg_min_ua = $&leg_min_ua"
echo "leg_max_ua = $&leg_max_ua"
echo "leg_err_pct = $&leg_err_pct"
echo "settle_us = $&settle_us"
echo "off_ua = $&off_ua"
.endc
.end
