CML buffer alone, tran: settled swing into the CDR input, driven by a fully switched LA stage
.include $ROOT/spice/la_stage.spice
.include $ROOT/spice/cmlbuf.spice
.include $ROOT/bench/cdr_load.spice

* SUPPLIES AND BIAS LEGS: 50 uA into each IB pin, 1 MEG in parallel, as in the block deck
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vcdr vddc 0 {vdd}
Ib1 vdd ib1 50u
Rb1 vdd ib1 1meg
Ib2 vdd ib2 50u
Rb2 vdd ib2 1meg

* SOURCE: an LA stage's output level, 1 kohm per side at CM 1.5 V; 0.6 V pp a side, a 20 ns
* square, switches the stage fully
Vcm cm 0 1.5
Vsp sp cm dc 0 pulse(-0.3 0.3 1n 100p 100p 9.9n 20n)
Vsn sn cm dc 0 pulse(0.3 -0.3 1n 100p 100p 9.9n 20n)
Rsp sp inp 1k
Rsn sn inn 1k

* BLOCKS: the last LA stage, its route to the buffer, the buffer into the CDR input
xla inp inn lop lon ib1 vdd 0 la_stage
Cw_lop lop 0 8f
Cw_lon lon 0 8f
xdut lop lon outp outn ib2 vdd 0 cmlbuf
xcdr outp outn vddc 0 cdr_load
* offset loop sense inputs
Csenp outp 0 5f
Csenn outn 0 5f

.control
set num_threads=1
save v(lop) v(lon) v(outp) v(outn)
op
* a failed operating point leaves the outputs low: say so and void the figure
set opok = 1
if v(lop) < 1.0
  echo "error: operating point did not converge to the biased state"
  set opok = 0
end
if v(outp) < 1.0
  echo "error: operating point did not converge to the biased state"
  set opok = 0
end
* settled swing per side: levels at the end of a low and a high half period
tran 5p 40n
let nt = length(time)
let i = 0
let ka = 0
let kb = 0
while i < nt
  if time[i] <= 19.5n
    let ka = i
  end
  if time[i] <= 29.5n
    let kb = i
  end
  let i = i + 1
end
let swing_p = 1000*abs(v(outp)[ka]-v(outp)[kb])
let swing_n = 1000*abs(v(outn)[ka]-v(outn)[kb])
let swing_mv = $opok * min(swing_p, swing_n)
echo "swing_p_mv = $&swing_p"
echo "swing_n_mv = $&swing_n"
echo "swing_mv = $&swing_mv"
.endc
.end
