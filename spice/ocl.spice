.subckt ocl SENP SENN INJP INJN IB EN VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
XMOFF IB DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the bias line at VSS while disabled
XMDLP PRECHARGE DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; weak pull-up, with XMDLC sets the precharge delay
XMDLN PRECHARGE DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge on at once when disabled
XMDLC VSS PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; precharge delay capacitor, releases C_f once bias and chain have settled after EN
* LOCAL BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 uA diode, 10 uA per 2 um of width in every tail
* SENSE COMMON MODE
XRCMP SENP SCM VSS sky130_fd_pr__res_high_po w=1 l=30 ; half of the output average, reference of R_f gate and precharge level
XRCMN SENN SCM VSS sky130_fd_pr__res_high_po w=1 l=30 ; matched to XRCMP
XMSCM SCM EN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the output average at VDD while disabled, so C_f is charged before EN
* R_F GATE BIAS
XMRR1 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR2 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR3 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR4 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR5 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR6 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR7 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR8 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR9 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR10 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR11 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR12 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR13 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR14 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR15 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR16 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR17 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR18 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR19 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR20 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR21 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR22 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR23 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR24 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR25 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR26 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR27 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR28 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR29 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR30 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR31 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR32 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR33 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR34 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR35 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR36 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR37 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR38 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR39 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRR40 RFGATE RFGATE SCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica unit, same shape as R_f, source on the output average so both R_f stay on whatever the output
XMRS1 RFGATE IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long mirror device, replica current from IB, a single device with no stack nodes so RFGATE settles fast
* LOW-PASS P
XMRFP SENP RFGATE LPP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f, one unit so no mid node, 4x the replica L sets about 0.25 of the replica unit current, channel pole above 2 MHz
XMPCP SCM PRECHARGE LPP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ties C_f to the output average while precharging, so the loop starts from a balanced filter
XMCFP1 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP2 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP3 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP4 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP5 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP6 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP7 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP8 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP9 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP10 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP11 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP12 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP13 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFP14 VSS LPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
* LOW-PASS N
XMRFN SENN RFGATE LPN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; R_f, one unit so no mid node, 4x the replica L sets about 0.25 of the replica unit current, channel pole above 2 MHz
XMPCN SCM PRECHARGE LPN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ties C_f to the output average while precharging, so the loop starts from a balanced filter
XMCFN1 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN2 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN3 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN4 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN5 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN6 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN7 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN8 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN9 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN10 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN11 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN12 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN13 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
XMCFN14 VSS LPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_f unit, 3.4 pF, fourteen give about 48 pF
* ERROR AMPLIFIER FIRST STAGE
XM1 FIRSTN LPP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; WL 320 um2 for offset sigma 0.43 mV, wide for gm at 150 uA
XM2 FIRSTP LPN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; matched to XM1
XMT1 TAIL1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; first stage tail, 300 uA, gm of the pair sets the loop noise above crossover
XR1P VDD FIRSTN VSS sky130_fd_pr__res_high_po w=1 l=7 ; first stage load, 2.3 kohm, 0.35 V drop keeps XM1 saturated with the inputs at the output level
XR1N VDD FIRSTP VSS sky130_fd_pr__res_high_po w=1 l=7 ; matched to XR1P
* ERROR AMPLIFIER SECOND STAGE
XM3 SECP FIRSTN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; second stage, gm/Id about 20
XM4 SECN FIRSTP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XM3
XMT2 TAIL2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second stage tail, 20 uA
XR2P VDD SECP VSS sky130_fd_pr__res_high_po w=1 l=140 ; second stage load, 46 kohm, 0.46 V drop, gain about 10
XR2N VDD SECN VSS sky130_fd_pr__res_high_po w=1 l=140 ; matched to XR2P
* ERROR AMPLIFIER THIRD STAGE
XM7 EAP SECN TAIL4 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; third stage, restores the level for Gm_c and the loop sign
XM8 EAN SECP TAIL4 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XM7
XMT4 TAIL4 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; third stage tail, 10 uA
XR3P VDD EAP VSS sky130_fd_pr__res_high_po w=1 l=154 ; third stage load, 47 kohm, 0.23 V drop keeps EAP high for the Gm_c headroom
XR3N VDD EAN VSS sky130_fd_pr__res_high_po w=1 l=154 ; matched to XR3P
XMC2P1 VSS EAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR3 about 0.8 MHz, filters the error amplifier noise
XMC2N1 VSS EAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; second pole capacitor, with XR3 about 0.8 MHz, filters the error amplifier noise
XMEQ EAP PRECHARGE EAN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the correction balanced while C_f settles
* CORRECTION TRANSCONDUCTOR
XM5 INJP EAP DGP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks from INJP when SENP is high, small W keeps the TIA output load low
XM6 INJN EAN DGN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XM5
XRSP DGP TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=37 ; degeneration, 12 kohm, 4kT/R noise at the TIA output, 0.5 V drop at balance
XRSN DGN TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=37 ; matched to XRSP
XMT3 TAIL3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 80 uA correction tail, 40 uA per side
Cw_LPP LPP VSS 10f ; R_f to C_f route
Cw_LPN LPN VSS 10f ; R_f to C_f route
.ends ocl
