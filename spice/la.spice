.subckt la INP INN OUTP OUTN N2P N2N IB1 IB2 IB3 IB4 RATE VDD VSS
* STAGES
x1 INP INN N1P N1N IB1 VDD VSS la_stage ; first stage, input CM from the TIA (1.25..1.55 V)
x2 N1P N1N N2P N2N IB2 VDD VSS la_stage ; second stage
x3 N2P N2N N3P N3N IB3 VDD VSS la_stage ; third stage
x4 N3P N3N OUTP OUTN IB4 VDD VSS la_stage ; fourth stage, drives the buffer
* NOISE BANDWIDTH
xrate N1P N1N RATE VDD VSS ratesel ; 40 fF across the first stage while RATE is low, a pole near 1.8 GHz that holds the chain near 1 GHz at tt so that less TIA noise is integrated; RATE high takes it out for 1.25 Gb/s
* WIRE LOADS
Cw_n1p N1P VSS 7f ; hop x1 to x2, about 50 um of route
Cw_n1n N1N VSS 7f ; hop x1 to x2, about 50 um of route
Cw_n2p N2P VSS 7f ; hop x2 to x3, about 50 um of route
Cw_n2n N2N VSS 7f ; hop x2 to x3, about 50 um of route
Cw_n3p N3P VSS 7f ; hop x3 to x4, about 50 um of route
Cw_n3n N3N VSS 7f ; hop x3 to x4, about 50 um of route
.ends la
