* CDR input model: the CML input pair of the chip's CDR, fed from its own supply VDDC, plus its route.
.subckt cdr_load INP INN VDDC VSS
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
RDP VDDC DP 1.5k
RDN VDDC DN 1.5k
ITAIL TAIL VSS 200u
Crp INP VSS 30f
Crn INN VSS 30f
.ends cdr_load
