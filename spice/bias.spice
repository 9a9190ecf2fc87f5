.subckt bias IREF EN IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_LA4 IB_BUF IB_OCL IB_LOS VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
XMSH IREF DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diverts IREF while disabled, stops the reference branches
XMUP1 MIRRORGATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the mirror gates at VDD while disabled
XMUP2 CASCODEGATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the cascode gates at VDD while disabled
* REFERENCE
XMIN IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; IREF diode, pin near 0.6 V
XMN1 MIRRORGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=65 L=4 ad=18.85 as=18.85 pd=130.58 ps=130.58 ; 1.6 % above 1:1, restores the IREF share lost in the reference output resistance
XMN2 CASCODEGATE IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; quarter current, cascode gate bias
XMPB CASCODEGATE CASCODEGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode gate bias diode, weak device for a low CASCODEGATE
XMPR REFMID MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; reference mirror device, same as every leg
XMPRC MIRRORGATE CASCODEGATE REFMID VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; reference cascode, sets MIRRORGATE at the leg's drain level
* LEG TIA
XMPTIA MID_TIA MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPTIAC IB_TIA CASCODEGATE MID_TIA VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDTIA IB_TIA DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA1
XMPLA1 MID_LA1 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPLA1C IB_LA1 CASCODEGATE MID_LA1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDLA1 IB_LA1 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA2
XMPLA2 MID_LA2 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPLA2C IB_LA2 CASCODEGATE MID_LA2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDLA2 IB_LA2 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA3
XMPLA3 MID_LA3 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPLA3C IB_LA3 CASCODEGATE MID_LA3 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDLA3 IB_LA3 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LA4
XMPLA4 MID_LA4 MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPLA4C IB_LA4 CASCODEGATE MID_LA4 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDLA4 IB_LA4 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG BUF
XMPBUF MID_BUF MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPBUFC IB_BUF CASCODEGATE MID_BUF VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDBUF IB_BUF DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG OCL
XMPOCL MID_OCL MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPOCLC IB_OCL CASCODEGATE MID_OCL VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDOCL IB_OCL DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
* LEG LOS
XMPLOS MID_LOS MIRRORGATE VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 50 uA mirror device, long L for matching
XMPLOSC IB_LOS CASCODEGATE MID_LOS VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, output resistance over 0.5-0.8 V
XMDLOS IB_LOS DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the leg to VSS while disabled
Cw_VBP MIRRORGATE VSS 50f ; mirror gate line across the chip
Cw_VBC CASCODEGATE VSS 50f ; cascode gate line across the chip
.ends bias
