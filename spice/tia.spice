.subckt tia INP INN OUTP OUTN IB EN VDD VSS
* HALF P (INP, OUTP)
XM4 OUTP VYP INP VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; main CG, 230 uA at gm/Id 15, min L for Cgs on VYP
XR4 VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=3.14 ; 1.4 k load, sets Z_T and puts OUTP at 1.42 V with 230 + 40 uA
XM3 VDD VYP INP VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; second CG at a tenth of M4, its noise enters 1:1
XM8 VXP VB8 INP VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; booster input, 330 uA at gm/Id 19 for low e_n against the PD capacitance
XR8 VDD VXP VSS sky130_fd_pr__res_high_po w=1 l=7.14 ; 2.7 k, 0.9 V drop sets gm8 R8 near 16 and the M2, M7 gate level
XM7 VYP VXP S7P VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; booster CS, M2 replica at 3/8 so I7 tracks I2
XRS7 S7P VSS VSS sky130_fd_pr__res_high_po w=1 l=1.29 ; 800 ohm, M2 degeneration scaled by 8/3, sets gm7 R7 near 1.5 for loop damping
XR7 R7TP VYP VSS sky130_fd_pr__res_high_po w=1 l=4.31 ; 1.78 k, drop VDD - VB8 sets I7 and through the replica I2
XMS7 R7TP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; EN switch, cuts M7 when Vx rises to VDD, 60 ohm on
XM2 INP VXP S2P VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; input sink of M4, M3, M8 and the PD, 590 uA at gm/Id 13
XRS2 S2P VSS VSS sky130_fd_pr__res_high_po w=2 l=0.61 ; 300 ohm degeneration, cuts M2 noise, 0.18 V leaves M2 saturated at ss_cold
Cw_inp INP VSS 10f ; route from the PD pad
Cw_outp OUTP VSS 20f ; route to the first la_stage
* HALF N (INN, OUTN)
XM9 OUTN VYN INN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; main CG, as M4
XR9 VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=3.14 ; load, as R4
XM10 VDD VYN INN VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; second CG, as M3
XM5 VXN VB8 INN VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; booster input, as M8
XR5 VDD VXN VSS sky130_fd_pr__res_high_po w=1 l=7.14 ; booster load, as R8
XM6 VYN VXN S7N VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; booster CS, as M7
XRS6 S7N VSS VSS sky130_fd_pr__res_high_po w=1 l=1.29 ; degeneration, as RS7
XR6 R7TN VYN VSS sky130_fd_pr__res_high_po w=1 l=4.31 ; booster CS load, as R7
XMS6 R7TN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; EN switch, as MS7
XM1 INN VXN S2N VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; input sink, as M2
XRS1 S2N VSS VSS sky130_fd_pr__res_high_po w=2 l=0.61 ; degeneration, as RS2
Cw_inn INN VSS 10f ; route from the PD pad
Cw_outn OUTN VSS 20f ; route to the first la_stage
* BIAS
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; IB diode, 0.6 V at 50 uA, long L for mirror accuracy
XMB1 VB8 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 12.5 uA from IB, a 60 mV part of the VB8 drop
XRB RBT VB8 VSS sky130_fd_pr__res_high_po w=1 l=14.52 ; 5.1 k top of the VB8 divider
XRG VB8 VSS VSS sky130_fd_pr__res_high_po w=1 l=54.22 ; 18 k bottom, VB8 = 0.78 (VDD - 64 mV) so I2 and I4 hold over the corners
XMBS RBT ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; EN switch, opens the divider
XCB8 VB8 VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, filters divider noise below 50 MHz and holds M8 gates to VDD
XMB9 VB8 ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low, VB8 to VSS turns M8, M5 off
XMEN1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN inverter
XMEN2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; EN inverter
.ends tia
