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
XRREF VDD VREF VSS sky130_fd_pr__res_high_po_0p69 l=84.5 ; 40 kohm, integrator output level 0.4 V below VDD, 0.25 V of upward swing over the load overdrive
* R_F
* 24 units of 96 um a side, each under the generator's 100 um: 2.32 Mohm, half the R_f of before, so
* that the line's own RC (sidewall and area) falls fourfold and its lag at the crossover with it; C_f
* sets the loop's corner
XRFP01 SENP RFP1 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; R_f unit, 96.5 kohm; minimum width for the least capacitance per ohm, poly so that R_f follows the chain's load resistors and not VDD or a threshold
XRFP02 RFP1 RFP2 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP03 RFP2 RFP3 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP04 RFP3 RFP4 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP05 RFP4 RFP5 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP06 RFP5 RFP6 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP07 RFP6 RFP7 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP08 RFP7 RFP8 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP09 RFP8 RFP9 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP10 RFP9 RFP10 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP11 RFP10 RFP11 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP12 RFP11 RFP12 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP13 RFP12 RFP13 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP14 RFP13 RFP14 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP15 RFP14 RFP15 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP16 RFP15 RFP16 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP17 RFP16 RFP17 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP18 RFP17 RFP18 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP19 RFP18 RFP19 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP20 RFP19 RFP20 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP21 RFP20 RFP21 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP22 RFP21 RFP22 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP23 RFP22 RFP23 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFP24 RFP23 VGP VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFN01 SENN RFN1 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFP01
XRFN02 RFN1 RFN2 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN03 RFN2 RFN3 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN04 RFN3 RFN4 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN05 RFN4 RFN5 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN06 RFN5 RFN6 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN07 RFN6 RFN7 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN08 RFN7 RFN8 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN09 RFN8 RFN9 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN10 RFN9 RFN10 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN11 RFN10 RFN11 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN12 RFN11 RFN12 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN13 RFN12 RFN13 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN14 RFN13 RFN14 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN15 RFN14 RFN15 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN16 RFN15 RFN16 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN17 RFN16 RFN17 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN18 RFN17 RFN18 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN19 RFN18 RFN19 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN20 RFN19 RFN20 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN21 RFN20 RFN21 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN22 RFN21 RFN22 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN23 RFN22 RFN23 VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XRFN24 RFN23 VGN VSS sky130_fd_pr__res_high_po_0p35 l=96 ; as XRFN01
XMFP SENP ACQ FSP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast-acquisition switch, a few kohm on, opens as ACQ rises after EN
XRFSP1 FSP FSP1 VSS sky130_fd_pr__res_high_po_0p35 l=67.5 ; with XRFSP2 136 kohm, R_f/17: a fast loop that takes the mean input within the first microsecond and crosses over under the second pole, poly like R_f so its crossover spreads no more than the main loop's
XRFSP2 FSP1 VGP VSS sky130_fd_pr__res_high_po_0p35 l=67.5 ; as XRFSP1, two units under 100 um
XMFN SENN ACQ FSN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMFP
XRFSN1 FSN FSN1 VSS sky130_fd_pr__res_high_po_0p35 l=67.5 ; as XRFSP1
XRFSN2 FSN1 VGN VSS sky130_fd_pr__res_high_po_0p35 l=67.5 ; as XRFSP2
* INTEGRATOR
XM1 OAN VGP TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; WL 240 um2 for offset sigma 0.5 mV, long L for an integrator gain near 80, inputs at the output level
XM2 OAP VGN TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matched to XM1
XMTA TAILA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA integrator tail
XMPL1 OAN PB VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; current-source load, 12.5 uA at 0.15 V overdrive, WL 288 um2 so its offset stays under the pair's
XMPL2 OAP PB VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; matched to XMPL1
XCFP VGP CZP sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=19 ; C_f, 34.2 pF against R_f's 2.32 Mohm for the loop's corner at the correction pair's higher transconductance, in units the generator draws (at most 30 x 30 um), over the block's devices once drawn; MIM because the Miller position holds it near 0 V where a gate capacitor is depleted
XCFN VGN CZN sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=19 ; matched to XCFP
XRZP CZP OAN VSS sky130_fd_pr__res_high_po_0p69 l=16.9 ; 8.5 kohm, less XM1's 1/gm of about 3.6 kohm, puts the zero near 1 MHz with C_f for phase at crossover; over 1/gm1 so the Miller zero stays in the left half plane
XRZN CZN OAP VSS sky130_fd_pr__res_high_po_0p69 l=16.9 ; matched to XRZP
XMRSP VGP EN OAN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties C_f while EN is low, so the loop starts balanced
XMRSN VGN EN OAP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMRSP
* INTEGRATOR COMMON MODE
XMCSP OAN VSS CMS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output average, about 1.4 Mohm, light against the integrator load
XMCSN OAP VSS CMS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMCSP
XMC1 VDD VREF CMC1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; common-mode pair, reference side
XMC2P OAN CMS CMC2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; common-mode pair, sense side split over both outputs, takes the 2.5 uA per side the loads give over the tail, WL 16 um2 as its mismatch reaches the input through gm1
XMC2N OAP CMS CMC2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMC2P
XRC1 CMC1 TAILC VSS sky130_fd_pr__res_high_po_0p69 l=21.1 ; 10 kohm degeneration, lowers the common-mode loop gain for phase margin
XRC2 CMC2 TAILC VSS sky130_fd_pr__res_high_po_0p69 l=21.1 ; matched to XRC1
XMTC TAILC IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA common-mode tail
XMTP PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA into the load diode
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=52 L=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 ; load diode at 9 uA, each load gives 1.4 times that
XMCOP VSS OAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; common-mode pole capacitor, 0.85 pF
XMCON VSS OAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as XMCOP
* DRIVER
XM3 EDP OAN DRP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; degenerated pair, gain about 2.5, linear over the range of Gm_c
XM4 EDN OAP DRN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to XM3
XRDP DRP TAILB VSS sky130_fd_pr__res_high_po_0p69 l=33.9 ; 16.5 kohm degeneration, gain about 2, steers the correction pair fully from the integrator's 0.6 V of swing; the loop gain this adds is taken back by C_f
XRDN DRN TAILB VSS sky130_fd_pr__res_high_po_0p69 l=33.9 ; matched to XRDP
XMTB TAILB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA driver tail
XR3P VDD EDP VSS sky130_fd_pr__res_high_po_0p69 l=95 ; 45 kohm load, 0.45 V drop, 0.9 V of swing, over the 0.75-0.85 V that steers the correction pair fully
XR3N VDD EDN VSS sky130_fd_pr__res_high_po_0p69 l=95 ; matched to XR3P
* LOW-PASS
XMLRP EDP VSS EAP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; triode resistor, gate at VSS, about 47 kohm, with XR3P into XMLPP sets the second pole
XMLPP VSS EAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; NMOS capacitor, 0.8 pF inverted at 1.35 V, pole near 2 MHz at tt: 10 times the main loop's crossover or more, so the chain's response rises by under 1 dB where the high-pass meets it, and still filters the amplifier noise
XMLRN EDN VSS EAN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMLRP
XMLPN VSS EAN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as XMLPP
* CORRECTION TRANSCONDUCTOR
XM5 INJP EAP DGP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sinks from INJP when SENP is high; W/L for a gate voltage that leaves the tail its headroom fully steered at ss_hot, at the least drain capacitance on the TIA output (12/0.25 cost the chain 20 MHz)
XM6 INJN EAN DGN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XM5
XRSP DGP TAIL3 VSS sky130_fd_pr__res_high_po_2p85 l=25.1 ; degeneration, 3 kohm: 0.5 V across it fully steered, so the tail keeps its headroom; it sets the 4kT/R noise at the TIA output
XRSN DGN TAIL3 VSS sky130_fd_pr__res_high_po_2p85 l=25.1 ; matched to XRSP
XMT3 TAIL3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=1 ad=19.72 as=19.72 pd=137.16 ps=137.16 ; 170 uA correction tail, 85 uA per side: with the tail at a lower drain voltage than the diode, 150 uA differential or more fully steered at every corner
Cw_VGP VGP VSS 10f ; R_f to integrator route
Cw_VGN VGN VSS 10f ; R_f to integrator route
Cw_CZP CZP VSS 300f ; C_f bottom plate, from about 85 fF drawn for 10 pF
Cw_CZN CZN VSS 300f ; C_f bottom plate
* RESISTOR SIDEWALL (estimated)
* The kit's combined res_high_po model carries the body's capacitance by area only and Magic extracts no
* resistor body; the kit's discrete model adds 5.04e-11 F/m an edge at typical, 4.67e-11 at cap low.
* csw follows the kit's cap-corner factor sw_fox_poly_cap (1, 0.81 at cap low, 1.19 at cap high) onto
* 4.67-5.41e-11 F/m. A unit of length l and width w carries (l + w) x csw at each terminal, so a joint
* of two units carries both shares; terminals on VDD are left out, as a capacitor across the supply
* moves no figure. Resistors of 2.85 um and wider have none here.
.param csw = {5.04e-11 + 1.95e-11 * (sw_fox_poly_cap - 1)}
Csw_SENP SENP VSS {csw * 96.35u} ; XRFP01
Csw_RFP1 RFP1 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP2 RFP2 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP3 RFP3 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP4 RFP4 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP5 RFP5 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP6 RFP6 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP7 RFP7 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP8 RFP8 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP9 RFP9 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP10 RFP10 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP11 RFP11 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP12 RFP12 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP13 RFP13 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP14 RFP14 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP15 RFP15 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP16 RFP16 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP17 RFP17 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP18 RFP18 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP19 RFP19 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP20 RFP20 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP21 RFP21 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP22 RFP22 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFP23 RFP23 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_VGP VGP VSS {csw * (96.35u + 67.85u)} ; XRFP24 and XRFSP2
Csw_FSP FSP VSS {csw * 67.85u} ; XRFSP1
Csw_FSP1 FSP1 VSS {csw * 2 * 67.85u} ; fast resistor joint
Csw_SENN SENN VSS {csw * 96.35u} ; XRFN01
Csw_RFN1 RFN1 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN2 RFN2 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN3 RFN3 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN4 RFN4 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN5 RFN5 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN6 RFN6 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN7 RFN7 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN8 RFN8 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN9 RFN9 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN10 RFN10 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN11 RFN11 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN12 RFN12 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN13 RFN13 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN14 RFN14 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN15 RFN15 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN16 RFN16 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN17 RFN17 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN18 RFN18 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN19 RFN19 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN20 RFN20 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN21 RFN21 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN22 RFN22 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_RFN23 RFN23 VSS {csw * 2 * 96.35u} ; R_f joint
Csw_VGN VGN VSS {csw * (96.35u + 67.85u)} ; XRFN24 and XRFSN2
Csw_FSN FSN VSS {csw * 67.85u} ; XRFSN1
Csw_FSN1 FSN1 VSS {csw * 2 * 67.85u} ; fast resistor joint
Csw_VREF VREF VSS {csw * 85.19u} ; XRREF
Csw_CZP CZP VSS {csw * 17.59u} ; XRZP
Csw_RZP OAN VSS {csw * 17.59u} ; XRZP
Csw_CZN CZN VSS {csw * 17.59u} ; XRZN
Csw_RZN OAP VSS {csw * 17.59u} ; XRZN
Csw_CMC1 CMC1 VSS {csw * 21.79u} ; XRC1
Csw_CMC2 CMC2 VSS {csw * 21.79u} ; XRC2
Csw_TAILC TAILC VSS {csw * 2 * 21.79u} ; XRC1 and XRC2
Csw_DRP DRP VSS {csw * 34.59u} ; XRDP
Csw_DRN DRN VSS {csw * 34.59u} ; XRDN
Csw_TAILB TAILB VSS {csw * 2 * 34.59u} ; XRDP and XRDN
Csw_EDP EDP VSS {csw * 95.69u} ; XR3P
Csw_EDN EDN VSS {csw * 95.69u} ; XR3N
.ends ocl
