* detector against S21, codes 0 and 15
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp

.param code=0 test=1 amp=0 ftone=4g

* SOURCE
* -30 dBm available at RFIN: 20 mV peak EMF into 50 ohm
vs src 0 dc 0 ac 1 sin(0 {amp} {ftone})
rs src rfin 50

* thermal voltage at the run's temperature, for x only
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1k

.options method=trap

.control
save detp detn outp outn vt xdut.xd.a xdut.xd.b
foreach c 0 15
  alterparam code=$c
  alterparam test=1
  alterparam amp=0
  reset

  * S21 and common-mode gain
  ac lin 61 4g 10g
  let s21 = db(2*(v(outp)-v(outn))*sqrt(0.5))
  let cm = db(0.5*(v(outp)+v(outn)))
  meas ac s21_4g_code{$c} find s21 at=4g
  meas ac s21_10g_code{$c} find s21 at=10g
  meas ac cm_gain_4g_code{$c} find cm at=4g
  meas ac cm_gain_10g_code{$c} find cm at=10g
  let ds21 = s21_10g_code{$c} - s21_4g_code{$c}
  set ds21_{$c} = "$&ds21"

  * tone off
  tran 10p 10n 0 10p
  let vdet = v(detp)-v(detn)
  meas tran voff_code{$c} avg vdet from=7n to=10n
  meas tran vt_code{$c} avg v(vt) from=7n to=10n
  let tmp = voff_code{$c}
  set voff_{$c} = "$&tmp"
  let tmp = vt_code{$c}
  set vt_{$c} = "$&tmp"

  * 4 GHz
  alterparam amp=20m
  alterparam ftone=4g
  reset
  tran 1p 10n 0 1.5p
  let vdet = v(detp)-v(detn)
  let vtap = v(xdut.xd.a)-v(xdut.xd.b)
  meas tran v4_code{$c} avg vdet from=7n to=10n
  meas tran tap4_code{$c} pp vtap from=9n to=10n
  let tmp = v4_code{$c}
  set v4_{$c} = "$&tmp"
  let tmp = tap4_code{$c}
  set tap4_{$c} = "$&tmp"

  * 10 GHz
  alterparam ftone=10g
  reset
  tran 1p 10n 0 1.5p
  let vdet = v(detp)-v(detn)
  let vtap = v(xdut.xd.a)-v(xdut.xd.b)
  meas tran v10_code{$c} avg vdet from=7n to=10n
  meas tran tap10_code{$c} pp vtap from=9n to=10n
  let tmp = v10_code{$c}
  set v10_{$c} = "$&tmp"
  let tmp = tap10_code{$c}
  set tap10_{$c} = "$&tmp"
end

* ERRORS AND RISES
* Each meas result lives in its own analysis' plot, so the figures are formed from the copies in variables.
let rise_4g_code0_mv = ($v4_0 - $voff_0)*1000
let rise_10g_code0_mv = ($v10_0 - $voff_0)*1000
let rise_4g_code15_mv = ($v4_15 - $voff_15)*1000
let rise_10g_code15_mv = ($v10_15 - $voff_15)*1000
if rise_4g_code0_mv <= 0 | rise_10g_code0_mv <= 0 | rise_4g_code15_mv <= 0 | rise_10g_code15_mv <= 0
  echo "ERROR: a tone-on reading is not above the tone-off reading"
  quit 1
end
let err_code0_db = abs(10*log10(rise_10g_code0_mv/rise_4g_code0_mv) - $ds21_0)
let err_code15_db = abs(10*log10(rise_10g_code15_mv/rise_4g_code15_mv) - $ds21_15)

* per-base tap amplitude over the thermal voltage; the peak-to-peak of V(a,b) is four times it
let x_max = $tap4_0/(4*$vt_0)
foreach q $tap10_0 $tap4_15 $tap10_15
  let xq = $q/(4*$vt_0)
  if xq > x_max
    let x_max = xq
  end
end
print err_code0_db err_code15_db rise_4g_code0_mv rise_10g_code0_mv rise_4g_code15_mv rise_10g_code15_mv x_max
.endc
.end
