.subckt bias IREF EN IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_LA4 IB_BUF IB_OCL IB_LOS VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
XMSH IREF DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diverts IREF while disabled, stops the reference branches
XMUP1 MIRRORGATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the mirror gates at VDD while disabled
XMUP2 CASCODEGATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the cascode gates at VDD while disabled
* REFERENCE
XMINA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; IREF diode, pin near 0.6 V; W 64 as four W 16 units interleaved with XMN1's
XMINB IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit of XMIN
XMINC IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit of XMIN
XMIND IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit of XMIN
XMN1A MIRRORGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16.25 L=4 ad=4.7125 as=4.7125 pd=33.08 ps=33.08 ; W 65 in four units, 1.6 % above 1:1, restores the IREF share lost in the reference output resistance
XMN1B MIRRORGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16.25 L=4 ad=4.7125 as=4.7125 pd=33.08 ps=33.08 ; unit of XMN1
XMN1C MIRRORGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16.25 L=4 ad=4.7125 as=4.7125 pd=33.08 ps=33.08 ; unit of XMN1
XMN1D MIRRORGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16.25 L=4 ad=4.7125 as=4.7125 pd=33.08 ps=33.08 ; unit of XMN1
XMN2 CASCODEGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; quarter current, cascode gate bias
XMPB CASCODEGATE CASCODEGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode gate bias diode, weak device for a low CASCODEGATE
XMPRA REFMID MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; reference mirror device, same as every leg; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPRB REFMID MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPRCA MIRRORGATE CASCODEGATE REFMID VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; reference cascode, sets MIRRORGATE at the leg's drain level; W 32 as two units, each above its mirror unit
XMPRCB MIRRORGATE CASCODEGATE REFMID VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
* LEG TIA
XMPTIAA MID_TIA MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPTIAB MID_TIA MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPTIACA IB_TIA CASCODEGATE MID_TIA VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPTIACB IB_TIA CASCODEGATE MID_TIA VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDTIA IB_TIA DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA1
XMPLA1A MID_LA1 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPLA1B MID_LA1 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPLA1CA IB_LA1 CASCODEGATE MID_LA1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPLA1CB IB_LA1 CASCODEGATE MID_LA1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDLA1 IB_LA1 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA2
XMPLA2A MID_LA2 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPLA2B MID_LA2 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPLA2CA IB_LA2 CASCODEGATE MID_LA2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPLA2CB IB_LA2 CASCODEGATE MID_LA2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDLA2 IB_LA2 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA3
XMPLA3A MID_LA3 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPLA3B MID_LA3 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPLA3CA IB_LA3 CASCODEGATE MID_LA3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPLA3CB IB_LA3 CASCODEGATE MID_LA3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDLA3 IB_LA3 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA4
XMPLA4A MID_LA4 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPLA4B MID_LA4 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPLA4CA IB_LA4 CASCODEGATE MID_LA4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPLA4CB IB_LA4 CASCODEGATE MID_LA4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDLA4 IB_LA4 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG BUF
XMPBUFA MID_BUF MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPBUFB MID_BUF MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPBUFCA IB_BUF CASCODEGATE MID_BUF VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPBUFCB IB_BUF CASCODEGATE MID_BUF VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDBUF IB_BUF DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG OCL
XMPOCLA MID_OCL MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPOCLB MID_OCL MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPOCLCA IB_OCL CASCODEGATE MID_OCL VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPOCLCB IB_OCL CASCODEGATE MID_OCL VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDOCL IB_OCL DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LOS
XMPLOSA MID_LOS MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 50 uA mirror device, long L for matching; W 64 as two units (each nf 2 in the layout) mirrored about the row's centre
XMPLOSB MID_LOS MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; second unit
XMPLOSCA IB_LOS CASCODEGATE MID_LOS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, output resistance over 0.5-0.8 V; W 32 as two units, each above its mirror unit
XMPLOSCB IB_LOS CASCODEGATE MID_LOS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second unit
XMDLOS IB_LOS DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
.ends bias
