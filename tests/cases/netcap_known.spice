* wire capacitances of a two-input cell, with a neighbour subcircuit that must not count
.subckt other INP INN VSS
C1 INP VSS 100f
C2 INN VSS 100f
.ends other
.subckt tia INP INN OUTP OUTN IB EN VDD VSS
XM4 OUTP VYP INP VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15
Cw0 INP VSS 10f ; route
Cw1 INN INP 2.5e-15
Cw2 VYP INP
+ 0.001p
cw3 inn vss 10fF
Cw4 INN VYN 0.5f $ crossing
Cw5 OUTP VSS 20f
Xother INP INN VSS other
.ends tia
