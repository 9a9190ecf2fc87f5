* booster half in the form Magic extracts it: devices renumbered, one line a finger,
* inner nets in lower case, wiring capacitance as C lines
.subckt half INP OUTP VDD VSS
X0 vxp VB8 INP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 INP VB8 vxp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 vyp vxp VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 VSS vxp vyp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 INP vxp s2p VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X5 VDD vxp VSS sky130_fd_pr__res_high_po_0p69 l=20
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 vxp VSS 3.1f
C1 INP vxp 0.7f
.ends half
