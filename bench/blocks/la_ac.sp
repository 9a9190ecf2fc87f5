rxafe la and cmlbuf block bench: la -> cmlbuf -> cdr_load at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../spice/la_stage.spice
.include ../../spice/ratesel.spice
.include ../../spice/la.spice
.include ../../spice/cmlbuf.spice
.include ../cdr_load.spice

* SUPPLIES
Vsup vsup 0 DC {vdd}
Rsup vsup vdd 0.5
Vcdr vddc 0 DC {vdd}

* BIAS LEGS: 50 uA into each IB pin, 1 MEG in parallel
Ib1 vdd ib1 50u
Rb1 vdd ib1 1meg
Ib2 vdd ib2 50u
Rb2 vdd ib2 1meg
Ib3 vdd ib3 50u
Rb3 vdd ib3 1meg
Ib4 vdd ib4 50u
Rb4 vdd ib4 1meg
Ib5 vdd ib5 50u
Rb5 vdd ib5 1meg

* SOURCE: like the TIA output, 1 kohm per side at CM 1.4 V; AC 1 V differential, 0.4 V pp differential square of 20 ns period
Vcm cm 0 DC 1.4
Vsp sp cm DC 0 AC 0.5 PULSE(-0.1 0.1 1n 100p 100p 9.9n 20n)
Vsn sn cm DC 0 AC -0.5 PULSE(0.1 -0.1 1n 100p 100p 9.9n 20n)
Rsp sp inp 1k
Rsn sn inn 1k

* BLOCKS
xla inp inn lop lon n2p n2n ib1 ib2 ib3 ib4 rate vdd 0 la
* 1 Gb/s setting, the noise-bandwidth capacitor in
Vrate rate 0 0
* route la to buffer, as in the top level
Cw_lop lop 0 8f
Cw_lon lon 0 8f
xbuf lop lon outp outn ib5 vdd 0 cmlbuf
xcdr outp outn vddc 0 cdr_load

* OFFSET LOOP SENSE INPUTS
Csenp outp 0 5f
Csenn outn 0 5f

.control
set num_threads=1
save v(vsup) i(vsup) v(inp) v(inn) v(sp) v(sn) v(lop) v(lon) v(outp) v(outn) v(xla.n1p) v(xla.n1n) v(n2p) v(n2n)
op
if v(xla.n1p) < 1.0
  echo "error: operating point did not converge to the biased state"
end
let power_mw = 1000*v(vsup)*(-i(vsup))
echo "power_mw = $&power_mw"

* la from its input pins, one loaded stage (x2, driven by x1, loaded by x3), buffer, la plus buffer
ac dec 100 1e6 30e9
let gla = db((v(lop)-v(lon))/(v(inp)-v(inn)))
let gst = db((v(n2p)-v(n2n))/(v(xla.n1p)-v(xla.n1n)))
let gbuf = db((v(outp)-v(outn))/(v(lop)-v(lon)))
let gch = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let la_gain_db = gla[0]
let la_peak_db = vecmax(gla) - gla[0]
let stage_gain_db = gst[0]
let chain_gain_db = gch[0]
let fr = real(frequency)
let nf = length(fr)
* last -3 dB crossing of each curve, interpolated in log frequency
let la_bw_mhz = 0
let stage_bw_mhz = 0
let buf_bw_mhz = 0
let chain_bw_mhz = 0
let i = 0
while i < nf - 1
  let j = i + 1
  let lf = log10(fr[i])
  let df = log10(fr[j]) - lf
  if gla[i] >= gla[0]-3
    if gla[j] < gla[0]-3
      let la_bw_mhz = 10^(lf + df*(gla[i]-gla[0]+3)/(gla[i]-gla[j]))/1e6
    end
  end
  if gst[i] >= gst[0]-3
    if gst[j] < gst[0]-3
      let stage_bw_mhz = 10^(lf + df*(gst[i]-gst[0]+3)/(gst[i]-gst[j]))/1e6
    end
  end
  if gbuf[i] >= gbuf[0]-3
    if gbuf[j] < gbuf[0]-3
      let buf_bw_mhz = 10^(lf + df*(gbuf[i]-gbuf[0]+3)/(gbuf[i]-gbuf[j]))/1e6
    end
  end
  if gch[i] >= gch[0]-3
    if gch[j] < gch[0]-3
      let chain_bw_mhz = 10^(lf + df*(gch[i]-gch[0]+3)/(gch[i]-gch[j]))/1e6
    end
  end
  let i = i + 1
end
echo "la_gain_db = $&la_gain_db"
echo "la_bw_mhz = $&la_bw_mhz"
echo "la_peak_db = $&la_peak_db"
echo "stage_gain_db = $&stage_gain_db"
echo "stage_bw_mhz = $&stage_bw_mhz"
echo "buf_bw_mhz = $&buf_bw_mhz"
echo "chain_gain_db = $&chain_gain_db"
echo "chain_bw_mhz = $&chain_bw_mhz"

* settled swing per side, limited: levels at the end of a low and a high half period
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
let buf_swing_mv = 1000*min(abs(v(outp)[ka]-v(outp)[kb]), abs(v(outn)[ka]-v(outn)[kb]))
echo "buf_swing_mv = $&buf_swing_mv"
.endc
.end
