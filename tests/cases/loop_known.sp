known differential loop: T = 500/(1+s/(2 pi 200)) with a 1 kohm driver into a 4 kohm load per side
* forward: the load's differential voltage, low-passed, drives the driver sources inverted
Rlp loadp 0 4k
Rln loadn 0 4k
Elp fp 0 loadp loadn 1
Rf fp fo 1meg
Cf fo 0 795.77p
Edp dp 0 fo 0 -250
Edn dn 0 fo 0 250
Rdp dp drvp 1k
Rdn dn drvn 1k
Vzp loadp drvp dc 0 ac 1
Vzn loadn drvn dc 0 ac 1 180
Izp 0 loadp dc 0 ac 0
Izn 0 loadn dc 0 ac 0 180
.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 1e9
let vdrv = v(drvp) - v(drvn)
let vload = v(loadp) - v(loadn)
wrdata vinj.dat vdrv vload
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1 1e9
let idrv = vzn#branch - vzp#branch
let iinj = 0 * idrv + 2
wrdata iinj.dat idrv iinj
.endc
.end
