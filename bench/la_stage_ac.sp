LA stage alone, ac: the stage driven by a schematic stage and loaded by one, gain and bandwidth
.include $ROOT/spice/la_stage.spice

* SUPPLIES AND BIAS LEGS: 50 uA into each IB pin, 1 MEG in parallel, as in the block deck
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ib1 vdd ib1 50u
Rb1 vdd ib1 1meg
Ib2 vdd ib2 50u
Rb2 vdd ib2 1meg
Ib3 vdd ib3 50u
Rb3 vdd ib3 1meg

* SOURCE: like the TIA output, 1 kohm per side at CM 1.4 V, AC 1 V differential
Vcm cm 0 1.4
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* STAGES: schematic driver, the stage under test, schematic load behind 7 fF of route a side
* la_stage_sch is spice/la_stage.spice renamed by rxmeas.cellbench, so that only xdut is extracted
xdrv inp inn dp dn ib1 vdd 0 la_stage_sch
xdut dp dn op on ib2 vdd 0 la_stage
Cw_op op 0 7f
Cw_on on 0 7f
xload op on lp ln ib3 vdd 0 la_stage_sch

.control
set num_threads=1
save v(dp) v(dn) v(op) v(on)
op
* a failed operating point leaves the outputs low: say so and void the figures
set opok = 1
if v(op) < 1.0
  echo "error: operating point did not converge to the biased state"
  set opok = 0
end
if v(dp) < 1.0
  echo "error: operating point did not converge to the biased state"
  set opok = 0
end
ac dec 100 1e6 50e9
let g = db((v(op)-v(on))/(v(dp)-v(dn)))
meas ac g0 find g at=10e6
let level = g0 - 3
meas ac bw when g=$&level fall=1 from=10e6
let gain = $opok * 10^(g0/20)
let bw_mhz = $opok * bw / 1e6
echo "gain = $&gain"
echo "gain_db = $&g0"
echo "bw_mhz = $&bw_mhz"
.endc
.end
