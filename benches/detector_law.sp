* detector law at known amplitudes
.include ../blocks/detector.sp

* kit models for hand runs, replaced by the sign-off tool at each corner
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param a4=0 a10=0 acm=0 ten=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vtest test 0 {vdd*ten}
ibias 0 ib {20u*ten}

* SOURCE
* Differential tones at 4 and 10 GHz (a4, a10 peak differential) on the LNA's 1.1 V output level, an
* optional common-mode 4 GHz tone (acm a side, 60 degrees off), 50 ohm a side.
vcp cp 0 dc 1.1 ac 0.5
v4p t4p cp sin(0 {a4/2} 4g 0 0 0)
v10p t10p t4p sin(0 {a10/2} 10g 0 0 0)
vcmp sp t10p sin(0 {acm} 4g 0 0 60)
vcn cn 0 dc 1.1 ac 0.5 180
v4n t4n cn sin(0 {-a4/2} 4g 0 0 0)
v10n t10n t4n sin(0 {-a10/2} 10g 0 0 0)
vcmn sn t10n sin(0 {acm} 4g 0 0 60)
rp sp outp 50
rn sn outn 50

* DETECTOR AND TESTER
xdet outp outn detp detn test vdd 0 ib detector
rdetp detp 0 1meg
rdetn detn 0 1meg

* thermal voltage at the run's temperature, for x only
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1k

* A reltol of 1e-4 leaves a bias in the readings that grows with the tone's frequency (0.22 dB at 10 GHz
* with 1 ps steps), so these transients run at 1e-5.
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
let amp_a = 0.08
let amp_b = 0.08*10^(-4.4/20)
let cm_ratio = 0.3
save detp detn vdd#branch outp outn vt xdet.a xdet.b

* PIN AND TAP TRANSFER
ac lin 7 4g 10g
let hp = mag(v(outp)-v(outn))
let h4 = hp[0]
let h10 = hp[6]
let tap = mag(v(xdet.a)-v(xdet.b))/hp
let k4 = tap[0]
set g_h4 = "$&h4"
set g_h10 = "$&h10"
set g_k4 = "$&k4"
if h4 < 0.9 | h10 < 0.9
  echo "ERROR: pin amplitude below 0.9 of the source: tap or source wiring broken"
  quit 1
end

* TONE OFF
alterparam a4=0
alterparam a10=0
alterparam acm=0
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_off avg vd from=8n to=10n
meas tran i_test avg vdd#branch from=8n to=10n
meas tran v_t avg v(vt) from=8n to=10n
set g_v_off = "$&v_off"
set g_i_test = "$&i_test"
set g_v_t = "$&v_t"

* AMP_A AT 4 GHZ
alterparam a4=$&amp_a
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4a avg vd from=8n to=10n
set g_v_4a = "$&v_4a"

* settling: the last 0.5 ns window, stepped by 0.25 ns, whose mean is off by more than 0.02 dB
let tol = 0.0046*abs(v_4a - ($g_v_off))
let ts = 0
let t1 = 0.5n
while t1 < 7.49n
  let t2 = t1 + 0.5n
  meas tran vw avg vd from=$&t1 to=$&t2
  if abs(vw - v_4a) > tol
    let ts = t2
  end
  let t1 = t1 + 0.25n
end
set g_settle_4 = "$&ts"

* AMP_B AT 10 GHZ
alterparam a4=0
alterparam a10=$&amp_b
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_10b avg vd from=8n to=10n
set g_v_10b = "$&v_10b"

* AMP_B AT 4 GHZ
alterparam a4=$&amp_b
alterparam a10=0
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4b avg vd from=8n to=10n
set g_v_4b = "$&v_4b"

* AMP_A AT 10 GHZ
alterparam a4=0
alterparam a10=$&amp_a
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_10a avg vd from=8n to=10n
set g_v_10a = "$&v_10a"
let tol = 0.0046*abs(v_10a - ($g_v_off))
let ts = 0
let t1 = 0.5n
while t1 < 7.49n
  let t2 = t1 + 0.5n
  meas tran vw avg vd from=$&t1 to=$&t2
  if abs(vw - v_10a) > tol
    let ts = t2
  end
  let t1 = t1 + 0.25n
end
set g_settle_10 = "$&ts"

* COMMON MODE ADDED
let acm_v = cm_ratio*amp_a
alterparam a4=$&amp_a
alterparam a10=0
alterparam acm=$&acm_v
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4cm avg vd from=8n to=10n
set g_v_4cm = "$&v_4cm"

* TEST LOW
alterparam a4=0
alterparam acm=0
alterparam ten=0
reset
tran 1p 10n 0 1p
meas tran i_off avg vdd#branch from=8n to=10n
set g_i_off = "$&i_off"

* LAW
let h4 = ($g_h4)
let h10 = ($g_h10)
let d4a = ($g_v_4a) - ($g_v_off)
let d10b = ($g_v_10b) - ($g_v_off)
let d4b = ($g_v_4b) - ($g_v_off)
let d10a = ($g_v_10a) - ($g_v_off)
let d4cm = ($g_v_4cm) - ($g_v_off)
if d4a <= 0 | d10b <= 0 | d4b <= 0 | d10a <= 0 | d4cm <= 0
  echo "ERROR: a tone-on reading is not above the tone-off reading"
  quit 1
end
let law_err_ab_db = abs((10*log10(d4a) - 10*log10(d10b)) - 20*log10(amp_a*h4/(amp_b*h10)))
let law_err_ba_db = abs((10*log10(d4b) - 10*log10(d10a)) - 20*log10(amp_b*h4/(amp_a*h10)))
let law_err_db = law_err_ab_db
if law_err_ba_db > law_err_db
  let law_err_db = law_err_ba_db
end
let cm_err_db = abs(10*log10(d4cm) - 10*log10(d4a))
let settle_4 = ($g_settle_4)
let settle_10 = ($g_settle_10)
let settle_ns = settle_4*1e9
if settle_10 > settle_4
  let settle_ns = settle_10*1e9
end

* PRINTED FIGURES
let pin_10g_4g_db = 20*log10(h10/h4)
let tap_ratio = $g_k4
let x_80mv = tap_ratio*0.04/($g_v_t)
let read_off_mv = ($g_v_off)*1000
let idd_test_ma = -($g_i_test)*1000
let idd_off_ua = -($g_i_off)*1e6
let read_4g_a_mv = d4a*1000
let read_10g_b_mv = d10b*1000
let read_4g_b_mv = d4b*1000
let read_10g_a_mv = d10a*1000
let amp_a_mv = amp_a*1000
let amp_b_mv = amp_b*1000
echo "law_err_db = $&law_err_db"
echo "law_err_ab_db = $&law_err_ab_db"
echo "law_err_ba_db = $&law_err_ba_db"
echo "read_off_mv = $&read_off_mv"
echo "read_4g_a_mv = $&read_4g_a_mv"
echo "read_10g_b_mv = $&read_10g_b_mv"
echo "read_4g_b_mv = $&read_4g_b_mv"
echo "read_10g_a_mv = $&read_10g_a_mv"
echo "cm_err_db = $&cm_err_db"
echo "settle_ns = $&settle_ns"
echo "pin_10g_4g_db = $&pin_10g_4g_db"
echo "tap_ratio = $&tap_ratio"
echo "x_80mv = $&x_80mv"
echo "idd_test_ma = $&idd_test_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "amp_a_mv = $&amp_a_mv"
echo "amp_b_mv = $&amp_b_mv"
.endc

.end
