.subckt cmlbuf INP INN OUTP OUTN IB VDD VSS
* INPUT PAIR
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=13.16 ps=25.16 ; 12 um switches 1.5 mA fully on the LA swing and keeps the last LA stage's load low
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=13.16 ps=25.16 ; matched half of the pair, drain on OUTP so OUTP follows INP
* LOADS
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po w=4 l=2 ; 266 ohm at tt: 0.41 V pp per side into the CDR load, output CM VDD-0.2, 9 GHz at ss_hot
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po w=4 l=2 ; matched load
* TAIL MIRROR
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; local diode of the 50 uA leg, same unit as the LA stages, IB 0.65 V at tt
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT6 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT7 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT8 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT9 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT10 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=33.74 ps=33.74 ; three fingers of the diode unit, ten of them give 30:1 (1.5 mA), Vdsat 0.13 V
* WIRE LOADS
Cw_outp OUTP VSS 10f ; route to the offset loop's sense taps
Cw_outn OUTN VSS 10f ; route to the offset loop's sense taps
.ends cmlbuf
