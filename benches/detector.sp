* detector: the 4-to-10 GHz gain difference read by the detector against that of S21, codes 0 and 15,
* trim state (TEST high), no trim. err_codeN_db = |(D10 - D4) - (S21(10 GHz) - S21(4 GHz))|, D by the
* detector's fixed law D = 10 log10(V_on - V_off) (model/trim.py, law_db), V = V(DETP,DETN) averaged over
* 7 to 10 ns of a 10 ns tone, V_off the tone-off reading at the same code. Tone: -30 dBm available at RFIN
* (source EMF 20 mV peak into 50 ohm). Transients use trap with a 1 ps maximum step (design review R6).
* Printed besides: each reading, S21 at 4 and 10 GHz in the trim state, and the stage's common-mode gain
* at 4 and 10 GHz (V((OUTP+OUTN)/2) over the source EMF, design review R10).
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=0 test=1 amp=0 ftone=4g
vs src 0 dc 0 ac 1 sin(0 {amp} {ftone})
rs src rfin 50
.options method=trap
.control
save detp detn outp outn
foreach c 0 15
  alterparam code=$c
  alterparam test=1
  alterparam amp=0
  reset
  ac lin 61 4g 10g
  let s21 = db(2*(v(outp)-v(outn))*sqrt(0.5))
  let cm = db(0.5*(v(outp)+v(outn)))
  meas ac s21_4g_code{$c} find s21 at=4g
  meas ac s21_10g_code{$c} find s21 at=10g
  meas ac cm_gain_4g_code{$c} find cm at=4g
  meas ac cm_gain_10g_code{$c} find cm at=10g
  let ds21 = s21_10g_code{$c} - s21_4g_code{$c}
  set ds21_{$c} = "$&ds21"
  tran 10p 10n 0 10p
  let vdet = v(detp)-v(detn)
  meas tran voff_code{$c} avg vdet from=7n to=10n
  let tmp = voff_code{$c}
  set voff_{$c} = "$&tmp"
  alterparam amp=20m
  alterparam ftone=4g
  reset
  tran 1p 10n 0 1p
  let vdet = v(detp)-v(detn)
  meas tran v4_code{$c} avg vdet from=7n to=10n
  let tmp = v4_code{$c}
  set v4_{$c} = "$&tmp"
  alterparam ftone=10g
  reset
  tran 1p 10n 0 1p
  let vdet = v(detp)-v(detn)
  meas tran v10_code{$c} avg vdet from=7n to=10n
  let tmp = v10_code{$c}
  set v10_{$c} = "$&tmp"
end
* meas results live in the plot of their own analysis, so the error is formed from copies kept in
* variables (a first cut used the meas vectors across plots and ngspice rejected the expression)
let err_code0_db = abs(10*log10(($v10_0 - $voff_0)/($v4_0 - $voff_0)) - $ds21_0)
let err_code15_db = abs(10*log10(($v10_15 - $voff_15)/($v4_15 - $voff_15)) - $ds21_15)
print err_code0_db err_code15_db
.endc
.end
