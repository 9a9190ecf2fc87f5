.subckt la_stage INP INN OUTP OUTN IB VDD VSS
* INPUT PAIR
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=2 ad=5.22 as=5.22 pd=19.16 ps=37.16 ; gm/Id 12 at 0.47 mA (tt), min L for speed, 18 um balances gain 2.9 against 4.5 GHz at ss_hot
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=2 ad=5.22 as=5.22 pd=19.16 ps=37.16 ; matched half of the pair, drain on OUTP so OUTP follows INP
* LOADS
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l=2.8 ; 655 ohm at tt: 0.6 V pp per side, output CM VDD-0.3, 2 um wide for the head resistance
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po w=2 l=2.8 ; matched load
* TAIL MIRROR
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; local diode of the 50 uA leg, L 0.5 for mirror accuracy, IB 0.65 V at tt
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT6 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT7 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT8 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT9 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 ; two fingers of the diode unit, nine of them give 18:1 (0.9 mA), Vdsat 0.13 V
* WIRE LOADS
Cw_outp OUTP VSS 3f ; drain and load route inside the cell
Cw_outn OUTN VSS 3f ; drain and load route inside the cell
.ends la_stage
