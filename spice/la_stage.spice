.subckt la_stage INP INN OUTP OUTN IB VDD VSS
* INPUT PAIR
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=4 ad=2.97 as=5.94 pd=19.32 ps=38.64 ; gm/Id 12 at 0.47 mA (tt), min L for speed, 18 um balances gain 2.86 against the drawn stage's 4.15 GHz at ss_hot; two nf=2 units of a cross-quad, drains in the middle strips
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=4 ad=2.97 as=5.94 pd=19.32 ps=38.64 ; matched half of the pair, drain on OUTP so OUTP follows INP
* LOADS
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 l=4.49 ; 655 ohm at tt: 0.6 V pp per side, output CM VDD-0.3; 2.85 um, a width the kit's generator draws, one unit for the least capacitance on the output
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=4.49 ; matched load
* TAIL MIRROR
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; local diode of the 50 uA leg, L 0.5 for mirror accuracy, IB 0.65 V at tt
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; five fingers of the diode unit in the row over the loads, 18 of them give 18:1 (0.9 mA), Vdsat 0.13 V
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; four fingers beside MT1, over the loads
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; as MT1, mirrored half
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; as MT2, mirrored half
.ends la_stage
