.subckt tia INP INN OUTP OUTN IB EN VDD VSS
* HALF P (INP, OUTP)
XM4 OUTP VYP INP VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; main CG, 225 uA at gm/Id 15, min L for Cgs on VYP
XR4A VDD R4MP VSS sky130_fd_pr__res_high_po_2p85 l=4.89 ; 1.4 k load in two units for the cross-coupled pair, sets Z_T and puts OUTP at 1.41 V with 225 + 40 uA; w=2.85 gives 0.54 % mismatch for about 3 fF of poly on OUTP
XR4B R4MP OUTP VSS sky130_fd_pr__res_high_po_2p85 l=4.89 ; second unit of R4
XM3 VDD VYP INP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second CG, 4.5 uA: its noise enters 1:1 and its share of R_in is small; L=0.3 halves the Vt spread it passes to I4
XM8 VXP VB8 INP VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; booster input, 495 uA at gm/Id 19: gm8 9 mS for low e_n against the PD capacitance
XR8A VDD R8MP VSS sky130_fd_pr__res_high_po_5p73 l=14.59 ; 1.8 k in two units, 0.89 V drop keeps gm8 R8 near 16 at the larger I8 and sets the M2, M7 gate level; w=5.73 for 0.19 % mismatch, as I8 subtracts from I4
XR8B R8MP VXP VSS sky130_fd_pr__res_high_po_5p73 l=14.59 ; second unit of R8
XM7 VYP VXP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; booster CS without degeneration, 550 uA, gm7 2.5 mS; WL 2.7 um2 for 3.3 mV Vt spread, which moves Vx and so I2 and I8; longer L adds channel noise
XR7A R7TP R7MP VSS sky130_fd_pr__res_high_po_5p73 l=6.57 ; 890 ohm in two units, the 0.49 V drop that VB8 sets fixes I7; gm7 R7 near 2.2 keeps the loop gain margin near 20 dB; w=5.73 for 0.32 % mismatch
XR7B R7MP VYP VSS sky130_fd_pr__res_high_po_5p73 l=6.57 ; second unit of R7
XMS7 R7TP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; EN switch, cuts M7 when Vx rises to VDD; 110 ohm on, 60 mV at I7, so its drop and noise stay small beside R7
XM2 INP VXP S2P VSS sky130_fd_pr__nfet_01v8_lvt W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; input sink under loop control, 100 uA: the small regulating share keeps gm2 eff near 0.4 mS, so Vx noise and offset reach Vi weakly
XRS2A S2P RS2MP VSS sky130_fd_pr__res_high_po_5p73 l=16.66 ; 2 k in two units, 0.2 V: gm2 eff near 0.4 mS cuts M2 noise, M2 saturated at ss_cold; w=5.73 for 0.18 % mismatch
XRS2B RS2MP VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.66 ; second unit of RS2
XRK2A INP VSS VSS sky130_fd_pr__res_high_po_5p73 l=28.2 ; 840 ohm fixed sink as two 1.67 k units in parallel, 635 uA of the M4 and M8 DC at 4kT/R, quieter per uA than degenerated M2; the pair is as wide as 11.5 um for 0.13 % mismatch on the largest current
XRK2B INP VSS VSS sky130_fd_pr__res_high_po_5p73 l=28.2 ; second unit of RK2
* HALF N (INN, OUTN)
XM9 OUTN VYN INN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; main CG, as M4
XR9A VDD R4MN VSS sky130_fd_pr__res_high_po_2p85 l=4.89 ; load, as R4
XR9B R4MN OUTN VSS sky130_fd_pr__res_high_po_2p85 l=4.89 ; as R4
XM10 VDD VYN INN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second CG, as M3
XM5 VXN VB8 INN VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; booster input, as M8
XR5A VDD R8MN VSS sky130_fd_pr__res_high_po_5p73 l=14.59 ; booster load, as R8
XR5B R8MN VXN VSS sky130_fd_pr__res_high_po_5p73 l=14.59 ; as R8
XM6 VYN VXN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; booster CS, as M7
XR6A R7TN R7MN VSS sky130_fd_pr__res_high_po_5p73 l=6.57 ; booster CS load, as R7
XR6B R7MN VYN VSS sky130_fd_pr__res_high_po_5p73 l=6.57 ; as R7
XMS6 R7TN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; EN switch, as MS7
XM1 INN VXN S2N VSS sky130_fd_pr__nfet_01v8_lvt W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; input sink, as M2
XRS1A S2N RS2MN VSS sky130_fd_pr__res_high_po_5p73 l=16.66 ; degeneration, as RS2
XRS1B RS2MN VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.66 ; as RS2
XRK1A INN VSS VSS sky130_fd_pr__res_high_po_5p73 l=28.2 ; fixed sink, as RK2
XRK1B INN VSS VSS sky130_fd_pr__res_high_po_5p73 l=28.2 ; as RK2
* BIAS
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; IB diode, 0.6 V at 50 uA, long L for mirror accuracy
XMB1 VB8 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 12.5 uA from IB, a 60 mV part of the VB8 drop
XRB RBT VB8 VSS sky130_fd_pr__res_high_po_1p41 l=20.92 ; 5.1 k top of the VB8 divider
XRGA VB8 RG1 VSS sky130_fd_pr__res_high_po_1p41 l=18.33 ; 18 k bottom in four units, VB8 = 0.78 (VDD - 64 mV) so I2 and I4 hold over the corners
XRGB RG1 RG2 VSS sky130_fd_pr__res_high_po_1p41 l=18.33 ; second unit of RG
XRGC RG2 RG3 VSS sky130_fd_pr__res_high_po_1p41 l=18.33 ; third unit of RG
XRGD RG3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18.33 ; fourth unit of RG
XMBS RBT ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; EN switch, opens the divider
XCB8 VB8 VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, filters divider noise below 50 MHz and holds M8 gates to VDD
XMB9 VB8 ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low, VB8 to VSS turns M8, M5 off
XMEN1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN inverter
XMEN2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; EN inverter
.ends tia
