* RXAFE TOP
* The offset loop senses the buffer outputs; rxafe_core brings its sense inputs out apart so that a
* loop-gain bench can open them, and rxafe joins them to the outputs.
.subckt rxafe VDD VSS INP INN OUTP OUTN IREF EN RATE LOS
xcore VDD VSS INP INN OUTP OUTN OUTP OUTN IREF EN RATE LOS rxafe_core
.ends rxafe

.subckt rxafe_core VDD VSS INP INN OUTP OUTN SENP SENN IREF EN RATE LOS
* BIAS
* Each leg reaches its block through a 1.3 kohm poly resistor, which with the route forms a low-pass
* against coupling between blocks and lets a bench read the leg current from the drop.
xbias IREF EN LEG_TIA LEG_LA1 LEG_LA2 LEG_LA3 LEG_LA4 LEG_BUF LEG_OCL LEG_LOS VDD VSS bias
XRLTIA LEG_TIA IB_TIA VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; 1.3 kohm, 65 mV at 50 uA; at one of the generator's widths, and wide enough to carry no sidewall estimate
XRLLA1 LEG_LA1 IB_LA1 VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLLA2 LEG_LA2 IB_LA2 VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLLA3 LEG_LA3 IB_LA3 VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLLA4 LEG_LA4 IB_LA4 VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLBUF LEG_BUF IB_BUF VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLOCL LEG_OCL IB_OCL VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA
XRLLOS LEG_LOS IB_LOS VSS sky130_fd_pr__res_high_po_2p85 l=10.6 ; as XRLTIA

* SIGNAL PATH
xtia INP INN TOP TON IB_TIA EN VDD VSS tia
xla TOP TON LAP LAN N2P N2N IB_LA1 IB_LA2 IB_LA3 IB_LA4 RATE VDD VSS la
xbuf LAP LAN OUTP OUTN IB_BUF VDD VSS cmlbuf

* OFFSET LOOP
xocl SENP SENN TOP TON IB_OCL EN ACQ VDD VSS ocl

* LOSS OF SIGNAL
* senses LA2's outputs; held asserted until the offset loop's fast acquisition is over (ACQ)
xlos N2P N2N IB_LOS EN ACQ LOS VDD VSS los

* ROUTES
* photodiode pads to the TIA inputs; the TIA's own wiring comes from its extraction
Cw_inp INP VSS 10f
Cw_inn INN VSS 10f
* TIA to LA1 and the correction return from the offset loop, placed beside the buffer
Cw_top TOP VSS 10f
Cw_ton TON VSS 10f
Cw_injp TOP VSS 15f
Cw_injn TON VSS 15f
Cw_lap LAP VSS 8f
Cw_lan LAN VSS 8f
* buffer outputs to the offset loop's sense taps
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_ibtia IB_TIA VSS 20f
Cw_ibla1 IB_LA1 VSS 20f
Cw_ibla2 IB_LA2 VSS 20f
Cw_ibla3 IB_LA3 VSS 20f
Cw_ibla4 IB_LA4 VSS 20f
Cw_ibbuf IB_BUF VSS 20f
Cw_ibocl IB_OCL VSS 20f
Cw_iblos IB_LOS VSS 20f
* branch from LA2's outputs to the detector beside the LA row, and its flag from the offset loop
Cw_n2p N2P VSS 3f
Cw_n2n N2N VSS 3f
Cw_acq ACQ VSS 10f
Cw_rate RATE VSS 20f
Cw_los LOS VSS 20f
Cw_en EN VSS 30f
.ends rxafe_core
