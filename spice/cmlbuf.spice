.subckt cmlbuf INP INN OUTP OUTN IB VDD VSS
* INPUT PAIR
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=4 ad=1.98 as=3.96 pd=13.32 ps=26.64 ; 12 um switches 1.5 mA fully on the LA swing and keeps the last LA stage's load low; two nf=2 units of a cross-quad, drains in the middle strips
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=4 ad=1.98 as=3.96 pd=13.32 ps=26.64 ; matched half of the pair, drain on OUTP so OUTP follows INP
* LOADS
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=3.41 ; 266 ohm at tt: 0.41 V pp per side into the CDR load, output CM VDD-0.2, over 10 GHz drawn into the CDR load at the crossed corners; 5.73 um, a width the kit's generator draws, one unit for the least capacitance on the output
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=3.41 ; matched load
* TAIL MIRROR
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; local diode of the 50 uA leg, same unit as the LA stages, IB 0.65 V at tt
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=88 L=0.5 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; eleven fingers of the diode unit left of the pair, 30 of them give 30:1 (1.5 mA), Vdsat 0.13 V
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; four fingers in the second row, over the pair
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=88 L=0.5 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; as MT1, mirrored half
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; as MT2, mirrored half
.ends cmlbuf
