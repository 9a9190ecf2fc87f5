rxafe ocl block: correction range, the loop's sense inputs held 100 mV apart in each polarity
* signoff form: signoff supplies the models, the cells, {vdd} and the temperature
* The offset loop alone with its correction outputs on a tia's outputs: the photodiode model unlit,
* IB from a 50 uA bench source through the bias tree's 1.3 kohm, EN and ACQ high (the steady state,
* fast acquisition over). Each sense input is held at the buffer's output level (VDD - 0.2 V, 1.597 V
* at tt in the chain's operating point) 50 mV above or below it, so the integrator rails and the
* correction pair is steered as far as the loop can; then the polarity is swapped. icorr_ua is the
* smaller of the two differential correction currents, each the current drawn from the TIA output
* that the loop pulls down less subtracted from the other.

.include $ROOT/bench/pd_model.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* BIAS, EN AND ACQ
Iibt vdd ibtleg 50u
Ribt ibtleg ibt 1.3k
Iibo vdd iboleg 50u
Ribo iboleg ibo 1.3k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Vacq acqsrc 0 {vdd}
Racq acqsrc acq 1k

* TIA WITH THE PHOTODIODE MODEL, UNLIT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 0
xtia inp inn top ton ibt en vdd 0 tia

* CORRECTION OUTPUTS THROUGH AMMETERS
Vmp top injp 0
Vmn ton injn 0

* SENSE INPUTS
Vcm sencm 0 {vdd - 0.2}
Vdp senp sencm 0.05
Vdn sencm senn 0.05
xocl senp senn injp injn ibo en acq vdd 0 ocl

.control
set num_threads=1
op
let ipos_ua = 1e6 * (i(vmp) - i(vmn))
set ipos = "$&ipos_ua"
alter vdp dc = -0.05
alter vdn dc = -0.05
op
let ineg_ua = 1e6 * (i(vmn) - i(vmp))
let ipos_ua = $ipos
echo "icorr_pos_ua = $&ipos_ua"
echo "icorr_neg_ua = $&ineg_ua"
let icorr_ua = ipos_ua
if ineg_ua < ipos_ua
  let icorr_ua = ineg_ua
end
echo "icorr_ua = $&icorr_ua"
.endc
.end
