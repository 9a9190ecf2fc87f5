.subckt ratesel INP INN RATE VDD VSS
* RATE INVERTER
XMIP RATEB RATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, drives the switch gate to VDD in the 1 Gb/s setting
XMIN RATEB RATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
* SPLIT CAPACITOR
XCP INP CP sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35 ; 80 fF, the two in series give the 40 fF across LA1's outputs that sets the 1 Gb/s noise bandwidth
XCN INN CN sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35 ; matched to XCP
* SWITCH
XMS CP RATEB CN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 125 ohm at ss_hot with the plates near VSS, so the 40 fF pole moves by under 10 %; one finger, so both plates see the same junction
* INNER PLATES NEAR VSS
XMHP CP RATEB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ties the plate to VSS with the switch on; off, its leakage is the high-value path, so the plate carries only a minimum junction and overlap
XMHN CN RATEB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMHP
.ends ratesel
