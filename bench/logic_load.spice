* The chip's logic input on a CMOS output: the gates of a kit inverter and its route.
.subckt logic_load IN VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CROUTE IN VSS 20f
.ends logic_load
