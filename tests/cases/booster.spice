* small stand-in of a booster half, for the net splitter
.subckt half INP OUTP VDD VSS
XM8 VXP VB8 INP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XR8 VDD VXP VSS sky130_fd_pr__res_high_po w=0.69 l=20
XM7 VYP VXP VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ W=4 L=0.15
XM2 INP VXP S2P VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15
Cw_x VXP VSS 3f
.ends half
.subckt other A B
XM1 A VXP B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
.ends other
