.subckt ocl SENP SENN INJP INJN IB EN VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
XMOFF IB DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the bias line at VSS while disabled
XMDLP PRECHARGE DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; weak pull-up, with XMDLC sets the precharge delay
XMDLN PRECHARGE DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge on at once when disabled
XMDLC VSS PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; precharge delay capacitor, about 2.6 pF, releases C_f about 0.5 us after EN
* LOCAL BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 uA diode, 10 uA per 2 um of width in every tail
* R_F GATE BIAS
XMRRP1 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP2 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP3 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP4 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP5 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP6 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP7 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRP8 RFGATE RFGATE SENP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN1 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN2 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN3 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN4 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN5 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN6 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN7 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRRN8 RFGATE RFGATE SENN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the sensed level so R_f tracks VT and CM
XMRS1 RFGATE IB STACK1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of five, replica current about 20 nA from IB
XMRS2 STACK1 IB STACK2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of five, replica current about 20 nA from IB
XMRS3 STACK2 IB STACK3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of five, replica current about 20 nA from IB
XMRS4 STACK3 IB STACK4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of five, replica current about 20 nA from IB
XMRS5 STACK4 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of five, replica current about 20 nA from IB
* LOW-PASS P
XMRFP1 SENP RFGATE RFMIDP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f unit, 1/16 of the replica, about 55 Mohm per side, small channel capacitance
XMRFP2 RFMIDP1 RFGATE LPP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f unit, 1/16 of the replica, about 55 Mohm per side, small channel capacitance
XMPCP SENP PRECHARGE LPP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shorts R_f while precharging, brings C_f to the sensed level
XMCFP1 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP2 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP3 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP4 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP5 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP6 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP7 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFP8 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
* LOW-PASS N
XMRFN1 SENN RFGATE RFMIDN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f unit, 1/16 of the replica, about 55 Mohm per side, small channel capacitance
XMRFN2 RFMIDN1 RFGATE LPN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f unit, 1/16 of the replica, about 55 Mohm per side, small channel capacitance
XMPCN SENN PRECHARGE LPN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shorts R_f while precharging, brings C_f to the sensed level
XMCFN1 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN2 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN3 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN4 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN5 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN6 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN7 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
XMCFN8 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, eight give about 21 pF, f_LPF about 130 Hz
* ERROR AMPLIFIER FIRST STAGE
XM1 FIRSTN LPP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; WL 80 um2 for offset sigma 0.86 mV, weak inversion for gm and noise
XM2 FIRSTP LPN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; matched to XM1
XMT1 TAIL1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; first stage tail, 50 uA, also sets the input noise
XR1P VDD FIRSTN VSS sky130_fd_pr__res_high_po w=1 l=42 ; first stage load, 14 kohm, 0.35 V drop keeps XM1 saturated with the inputs at VDD
XR1N VDD FIRSTP VSS sky130_fd_pr__res_high_po w=1 l=42 ; matched to XR1P
* ERROR AMPLIFIER SECOND STAGE
XM3 EAP FIRSTN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; second stage, gm/Id about 20
XM4 EAN FIRSTP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XM3
XMT2 TAIL2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second stage tail, 20 uA
XR2P VDD EAP VSS sky130_fd_pr__res_high_po w=1 l=170 ; second stage load, 56 kohm, gain about 11 and the second pole
XR2N VDD EAN VSS sky130_fd_pr__res_high_po w=1 l=170 ; matched to XR2P
XMC2P1 VSS EAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR2 about 0.45 MHz
XMC2N1 VSS EAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR2 about 0.45 MHz
XMC2P2 VSS EAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR2 about 0.45 MHz
XMC2N2 VSS EAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR2 about 0.45 MHz
XMEQ EAP PRECHARGE EAN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the correction balanced while C_f settles
* CORRECTION TRANSCONDUCTOR
XM5 INJP EAP DGP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks from INJP when SENP is high, small W keeps the TIA output load low
XM6 INJN EAN DGN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XM5
XRSP DGP TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=4 ; degeneration, 1.6 kohm, halves the wideband noise current
XRSN DGN TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=4 ; matched to XRSP
XMT3 TAIL3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 80 uA correction tail, 40 uA per side
Cw_LPP LPP VSS 10f ; R_f to C_f route
Cw_LPN LPN VSS 10f ; R_f to C_f route
.ends ocl
