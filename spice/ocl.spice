.subckt ocl SENP SENN INJP INJN IB EN ACQ VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
XMOFF IB DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the bias line at VSS while disabled
XMDLP ACQ DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; weak pull-up, with XMDLC sets the fast-acquisition time
XMDLN ACQ DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast loop on at once when disabled
XMDLC VSS ACQ VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; delay capacitor, hands over from the fast loop to R_f after EN
* LOCAL BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 50 uA diode at a low overdrive for the correction tail's headroom, 10 uA per 4 um of width in every tail
XMTR VREF IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA into XRREF
XRREF VDD VREF VSS sky130_fd_pr__res_high_po w=1 l=123 ; 40 kohm, integrator output level 0.4 V below VDD, 0.25 V of upward swing over the load overdrive
* R_F
XRFP1 SENP RFP1 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit, 0.77 Mohm, poly so that R_f follows the chain's load resistors and not VDD or a threshold
XRFP2 RFP1 RFP2 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit, minimum width for the least capacitance per ohm
XRFP3 RFP2 RFP3 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit
XRFP4 RFP3 RFP4 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit
XRFP5 RFP4 RFP5 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit
XRFP6 RFP5 VGP VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; R_f unit, the six give 4.6 Mohm, a high-pass corner of 55-140 kHz over the locked and crossed corners
XRFN1 SENN RFN1 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP1
XRFN2 RFN1 RFN2 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP2
XRFN3 RFN2 RFN3 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP3
XRFN4 RFN3 RFN4 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP4
XRFN5 RFN4 RFN5 VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP5
XRFN6 RFN5 VGN VSS sky130_fd_pr__res_high_po w=0.35 l=775 ; as XRFP6
XMFP SENP ACQ FSP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast-acquisition switch, a few kohm on, opens as ACQ rises after EN
XRFSP FSP VGP VSS sky130_fd_pr__res_high_po w=0.35 l=271 ; 272 kohm, R_f/17: a fast loop that takes the mean input within the first microsecond and crosses over at 1.4-3.2 MHz, under the second pole, poly like R_f so its crossover spreads no more than the main loop's
XMFN SENN ACQ FSN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMFP
XRFSN FSN VGN VSS sky130_fd_pr__res_high_po w=0.35 l=271 ; as XRFSP
* INTEGRATOR
XM1 OAN VGP TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; WL 240 um2 for offset sigma 0.5 mV, long L for an integrator gain near 80, inputs at the output level
XM2 OAP VGN TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matched to XM1
XMTA TAILA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA integrator tail
XMPL1 OAN PB VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; current-source load, 12.5 uA at 0.15 V overdrive, WL 288 um2 so its offset stays under the pair's
XMPL2 OAP PB VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; matched to XMPL1
XCFP VGP CZP sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4 ; C_f, 10 pF, MIM because the Miller position holds it near 0 V where a gate capacitor is depleted
XCFN VGN CZN sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4 ; matched to XCFP
XRZP CZP OAN VSS sky130_fd_pr__res_high_po w=1 l=61 ; 20 kohm, zero near 0.8 MHz for phase at crossover, and over 1/gm1 so the Miller zero stays in the left half plane
XRZN CZN OAP VSS sky130_fd_pr__res_high_po w=1 l=61 ; matched to XRZP
XMRSP VGP EN OAN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties C_f while EN is low, so the loop starts balanced
XMRSN VGN EN OAP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMRSP
* INTEGRATOR COMMON MODE
XMCSP OAN VSS CMS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output average, about 1.4 Mohm, light against the integrator load
XMCSN OAP VSS CMS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMCSP
XMC1 VDD VREF CMC1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; common-mode pair, reference side
XMC2P OAN CMS CMC2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; common-mode pair, sense side split over both outputs, takes the 2.5 uA per side the loads give over the tail, WL 16 um2 as its mismatch reaches the input through gm1
XMC2N OAP CMS CMC2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMC2P
XRC1 CMC1 TAILC VSS sky130_fd_pr__res_high_po w=1 l=31 ; 10 kohm degeneration, lowers the common-mode loop gain for phase margin
XRC2 CMC2 TAILC VSS sky130_fd_pr__res_high_po w=1 l=31 ; matched to XRC1
XMTC TAILC IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA common-mode tail
XMTP PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA into the load diode
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=52 L=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 ; load diode at 9 uA, each load gives 1.4 times that
XMCOP VSS OAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; common-mode pole capacitor, 0.85 pF
XMCON VSS OAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as XMCOP
* DRIVER
XM3 EDP OAN DRP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; degenerated pair, gain about 2.5, linear over the range of Gm_c
XM4 EDN OAP DRN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to XM3
XRDP DRP TAILB VSS sky130_fd_pr__res_high_po w=1 l=40 ; 13 kohm degeneration
XRDN DRN TAILB VSS sky130_fd_pr__res_high_po w=1 l=40 ; matched to XRDP
XMTB TAILB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA driver tail
XR3P VDD EDP VSS sky130_fd_pr__res_high_po w=1 l=138 ; 45 kohm load, 0.45 V drop, 0.9 V of swing for the full correction range
XR3N VDD EDN VSS sky130_fd_pr__res_high_po w=1 l=138 ; matched to XR3P
* LOW-PASS
XMLRP EDP VSS EAP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; triode resistor, gate at VSS, about 47 kohm, with XR3P into XMLPP sets the second pole
XMLPP VSS EAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; NMOS capacitor, 0.8 pF inverted at 1.35 V, pole near 2 MHz at tt: 10 times the main loop's crossover or more, so the chain's response rises by under 1 dB where the high-pass meets it, and still filters the amplifier noise
XMLRN EDN VSS EAN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMLRP
XMLPN VSS EAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as XMLPP
* CORRECTION TRANSCONDUCTOR
XM5 INJP EAP DGP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sinks from INJP when SENP is high, short L for a small gate swing with little drain capacitance on the TIA output
XM6 INJN EAN DGN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XM5
XRSP DGP TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=17 ; degeneration, 5.5 kohm, sets the range and the 4kT/R noise at the TIA output
XRSN DGN TAIL3 VSS sky130_fd_pr__res_high_po w=1 l=17 ; matched to XRSP
XMT3 TAIL3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 80 uA correction tail, 40 uA per side
Cw_VGP VGP VSS 10f ; R_f to integrator route
Cw_VGN VGN VSS 10f ; R_f to integrator route
Cw_CZP CZP VSS 100f ; C_f bottom plate
Cw_CZN CZN VSS 100f ; C_f bottom plate
.ends ocl
