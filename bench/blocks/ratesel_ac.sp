rxafe ratesel block: on resistance and capacitance with RATE low, added capacitance with RATE high
* signoff form: signoff supplies the models, the cell, {vdd} and the temperature

* SUPPLY
Vsup vdd 0 {vdd}

* OUTER PLATES AT LA1'S OUTPUT LEVEL, 1 V AC DIFFERENTIAL
Vonp onp 0 dc {vdd - 0.3} ac 0.5
Vonn onn 0 dc {vdd - 0.3} ac 0.5 180
Voffp offp 0 dc {vdd - 0.3} ac 0.5
Voffn offn 0 dc {vdd - 0.3} ac 0.5 180

* RATE LOW (1 GB/S, SWITCH ON) AND HIGH (1.25 GB/S, SWITCH OFF)
Vlow ratelow 0 0
Vhigh ratehigh 0 {vdd}
xon onp onn ratelow vdd 0 ratesel
xoff offp offn ratehigh vdd 0 ratesel

.control
set num_threads=1
op
ac lin 1 1e9 1e9
* admittance into each side at 1 GHz
let yonp = -vonp#branch / 0.5
let yonn = -vonn#branch / (-0.5)
let yoffp = -voffp#branch / 0.5
let yoffn = -voffn#branch / (-0.5)
let w = 2 * pi * 1e9
* The differential drive holds the switch's middle at a virtual ground, so each side sees half
* of its on resistance in series with its 80 fF.
let ronp = 2 * real(1 / yonp)
let ronn = 2 * real(1 / yonn)
let conp = 1e15 * imag(yonp) / w
let conn = 1e15 * imag(yonn) / w
let coffp = 1e15 * imag(yoffp) / w
let coffn = 1e15 * imag(yoffn) / w

* WORST SIDE
let ron_ohm = ronp
if ronn > ronp
  let ron_ohm = ronn
end
let con_ff = conp
if conn < conp
  let con_ff = conn
end
let coff_ff = coffp
if coffn > coffp
  let coff_ff = coffn
end
echo "ron_ohm = $&ron_ohm"
echo "con_ff = $&con_ff"
echo "coff_ff = $&coff_ff"
.endc
.end
