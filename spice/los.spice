.subckt los SENP SENN IB EN ACQ LOS VDD VSS
* ENABLE
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-up, logic only
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter pull-down, logic only
* THRESHOLD STRING AND LOCAL BIAS
* The 50 uA leg flows through the string into the diode, so the replica's inputs are the leg current
* times poly with no mirror between: no mirror's mismatch enters the levels, and they follow the
* chain's load resistors. The IB pin sits 0.14 V above the diode, 0.79-0.88 V over the corners.
XRT2 IB T1 VSS sky130_fd_pr__res_high_po_2p85 l=1.9 ; hysteresis step, 0.35 of XRT1: deassert level 1.34 times the assert level (2.6 dB), 3.1-3.2 dB in the block bench with its ramp
XRT1 T1 VB VSS sky130_fd_pr__res_high_po_2p85 l=7.9 ; 1 kohm, 52 mV above the rectifier bias: assert level near 42 mV pp of PRBS at the input at tt and the cold corners
XRB1 VB B1 VSS sky130_fd_pr__res_high_po_2p85 l=7.9 ; matched to XRT1, so the replica sits at the rectifier's own bias
XRB2 B1 NB VSS sky130_fd_pr__res_high_po_2p85 l=1.9 ; matched to XRT2
XMB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 ; local diode of the 50 uA leg, 1 um fingers as in every tail, 5 uA a finger
* PREAMPLIFIER
* Cascoded so that the Miller capacitance stays off LA2's outputs: 4.4 fF a side, gate and Miller.
XMA1 KN SENP SA VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; input pair, gm/Id 15 at 25 uA, width set by the 5 fF load on N2
XMA2 KP SENN SA VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matched to XMA1
XMK1 PAN VDD KN VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cascode, gate at VDD, leaves 0.28 V on the input device at ss_cold
XMK2 PAP VDD KP VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matched to XMK1
XRA1 VDD PAN VSS sky130_fd_pr__res_high_po_0p35 l=18.51 ; 19.4 kohm load, 0.5 V drop, gain 7.4 at tt with no degeneration, whose short poly would add its mismatch to the gain; the narrowest poly, whose area and sidewall put 1.3 fF on PAN, under the 1.5 fF of a w 0.69 body's area alone, as PAN's pole meets the 1010 pattern's 500 MHz
XRA2 VDD PAP VSS sky130_fd_pr__res_high_po_0p35 l=18.51 ; matched to XRA1
XMTA SA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 ; 50 uA tail
* FOLLOWERS
XMF1 VDD PAP FP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the coupling capacitor and the rectifier gate, about 1.3 kohm out
XMF2 VDD PAN FN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMF1
XMTF1 FP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; 40 uA
XMTF2 FN NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; matched to XMTF1
* COUPLING
* 78 ns high-pass at tt (61-98 ns over the corners): blocks N2's offset, the step of the mean
* photocurrent and the preamplifier's own offset; a 31-bit run droops by a third at tt.
XCC1 RP FP sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, bottom plate on the follower, 0.85 of the signal over the rectifier gate
XCC2 RN FN sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; matched to XCC1
* 140 kohm to the rectifier bias, no DC through it, as two drawable units of 69.52 um a side: the kit's
* generator draws straight bodies and each unit carries a head, so two units of half of 140 um would
* read 963 ohm high; 69.52 um keeps 140.26 kohm at tt (op deck), as one body of 140 um.
XRH1_1 RP RHP VSS sky130_fd_pr__res_high_po_0p35 l=69.52 ; first unit, P side
XRH1_2 RHP VB VSS sky130_fd_pr__res_high_po_0p35 l=69.52 ; second unit, P side
XRH2_1 RN RHN VSS sky130_fd_pr__res_high_po_0p35 l=69.52 ; matched to XRH1_1
XRH2_2 RHN VB VSS sky130_fd_pr__res_high_po_0p35 l=69.52 ; matched to XRH1_2
* HYSTERESIS: the replica's taps follow LOS
XMSP2 QP LOS IB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outer tap while LOS is high: the signal must reach the deassert level
XMSP1 QP LOSB T1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inner tap while LOS is low: the signal must fall under the assert level
XMSN2 QN LOS NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSP2, the lower side
XMSN1 QN LOSB B1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSP1, the lower side
* RECTIFIER AND REPLICA
* One source node: the signal pair and the replica pair share the tail, each pair takes the share
* of the mean of exp(v/nUt) of its own inputs, so the comparison is full wave and mean square
* like (weak inversion), and a square wave balances the replica at equal amplitude at any corner.
XMR1 DS RP RS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; signal pair, 20 um2 for sigma Vt 1.2 mV, 1.25 uA in weak inversion
XMR2 DS RN RS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to XMR1
XMR3 DR QP RS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica pair, matched to XMR1
XMR4 DR QN RS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to XMR1
XMTR RS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA shared tail
* FILTER
* 200 kohm, 0.5 V at balance, as two units of 99.52 um a side (199.96 kohm at tt, as one body of
* 200 um), each under the generator's 100 um
XRL1_1 VDD DSM VSS sky130_fd_pr__res_high_po_0p35 l=99.52 ; first unit, signal side
XRL1_2 DSM DS VSS sky130_fd_pr__res_high_po_0p35 l=99.52 ; second unit, signal side
XRL2_1 VDD DRM VSS sky130_fd_pr__res_high_po_0p35 l=99.52 ; matched to XRL1_1
XRL2_2 DRM DR VSS sky130_fd_pr__res_high_po_0p35 l=99.52 ; matched to XRL1_2
XMCF1 VSS DS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.15 pF inverted gate, 30 ns with XRL1_1 and XRL1_2
XMCF2 VSS DR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XMCF1
* COMPARATOR
XMC1 CD DS CT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
XMC2 CO DR CT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMC1
XMCL1 CD CD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load, short L as a long pfet needs 1.2 V
XMCL2 CO CD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XMCL1
XMCT CT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; 10 uA tail
XMCU CO EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds CO at VDD while disabled
XMS1 SIG CO VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; second stage, as XMCL1 so that it trips at the first stage's balance
XMS2 SIG NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, half of the first stage's tail as XMCL1 carries
XMSD SIG DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds SIG low while disabled
* ACQUISITION FLAG
* ACQ is compared with VDD - 0.35 V: the offset loop's bypass switches (gate ACQ, source near
* VDD - 0.2 V) are off before it at every corner, and ACQ ends at VDD.
XRQ VDD QREF VSS sky130_fd_pr__res_high_po_0p35 l=70 ; 70 kohm, with XMQS sets the flag's level 0.35 V under VDD
XMQS QREF NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA
XMQ1 QD ACQ QT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the one gate on ACQ, minimum size; its 30 mV offset is nothing beside the margin
XMQ2 QO QREF QT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMQ1
XMQL1 QD QD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
XMQL2 QO QD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMQL1
XMQT QT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA tail
XMQH QO EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds QO at VDD while disabled
XMQ3 ACQN QO VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; second stage, ACQN high while ACQ is under the level
XMQ4 ACQN NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, trips at the first stage's balance as XMS2
XMQU ACQN EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds ACQN at VDD while disabled
XMQP ACQOK ACQN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter, logic only
XMQN ACQOK ACQN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, logic only
* OUTPUT: LOS = not (EN and ACQOK and SIG)
XMO1 LOS EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
XMO2 LOS ACQOK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
XMO3 LOS SIG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
XMO4 LOS EN NO1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND stack, 1.5 um as three are in series
XMO5 NO1 ACQOK NO2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND stack
XMO6 NO2 SIG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND stack
XMI1 LOSB LOS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; the other phase for the tap switches, logic only
XMI2 LOSB LOS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
* RESISTOR SIDEWALL (estimated): the kit's combined res_high_po model carries the body's capacitance by
* area only and Magic extracts no resistor body; the kit's discrete model adds 5.04e-11 F/m an edge at
* typical, 4.67e-11 at cap low. csw follows the kit's cap-corner factor sw_fox_poly_cap (1, 0.81 at cap
* low, 1.19 at cap high) onto 4.67-5.41e-11 F/m; each unit of length l and width w carries (l + w) x csw
* at each terminal.
.param csw = {5.04e-11 + 1.95e-11 * (sw_fox_poly_cap - 1)}
Csw_RA1A VDD VSS {csw * 18.86u} ; XRA1, first terminal
Csw_RA1B PAN VSS {csw * 18.86u} ; XRA1, second terminal
Csw_RA2A VDD VSS {csw * 18.86u} ; XRA2, first terminal
Csw_RA2B PAP VSS {csw * 18.86u} ; XRA2, second terminal
Csw_RH1_1A RP VSS {csw * 69.87u} ; XRH1 unit 1, first terminal
Csw_RH1_1B RHP VSS {csw * 69.87u} ; XRH1 unit 1, second terminal
Csw_RH1_2A RHP VSS {csw * 69.87u} ; XRH1 unit 2, first terminal
Csw_RH1_2B VB VSS {csw * 69.87u} ; XRH1 unit 2, second terminal
Csw_RH2_1A RN VSS {csw * 69.87u} ; XRH2 unit 1, first terminal
Csw_RH2_1B RHN VSS {csw * 69.87u} ; XRH2 unit 1, second terminal
Csw_RH2_2A RHN VSS {csw * 69.87u} ; XRH2 unit 2, first terminal
Csw_RH2_2B VB VSS {csw * 69.87u} ; XRH2 unit 2, second terminal
Csw_RL1_1A VDD VSS {csw * 99.87u} ; XRL1 unit 1, first terminal
Csw_RL1_1B DSM VSS {csw * 99.87u} ; XRL1 unit 1, second terminal
Csw_RL1_2A DSM VSS {csw * 99.87u} ; XRL1 unit 2, first terminal
Csw_RL1_2B DS VSS {csw * 99.87u} ; XRL1 unit 2, second terminal
Csw_RL2_1A VDD VSS {csw * 99.87u} ; XRL2 unit 1, first terminal
Csw_RL2_1B DRM VSS {csw * 99.87u} ; XRL2 unit 1, second terminal
Csw_RL2_2A DRM VSS {csw * 99.87u} ; XRL2 unit 2, first terminal
Csw_RL2_2B DR VSS {csw * 99.87u} ; XRL2 unit 2, second terminal
Csw_RQA VDD VSS {csw * 70.35u} ; XRQ, first terminal
Csw_RQB QREF VSS {csw * 70.35u} ; XRQ, second terminal
* WIRE LOADS
Cw_fp FP VSS 10f ; coupling capacitor's bottom plate and the follower route
Cw_fn FN VSS 10f ; coupling capacitor's bottom plate and the follower route
Cw_rp RP VSS 3f ; route to the rectifier
Cw_rn RN VSS 3f ; route to the rectifier
.ends los
