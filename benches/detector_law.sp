* detector_law: block bench of blocks/detector.sp, TEST high.
* The detector's outp/outn are driven through 50 ohm a side from a differential source biased at 1.1 V (the
* LNA output's DC level), standing in for the stage; the 20 uA bias is a current source into ibias.
* Runs (trap, 1 ps maximum step, 10 ns each, every reading the mean of V(DETP,DETN) over 8 to 10 ns, a whole
* number of periods of both tones and of their 2f ripple):
*   off; 4 GHz at amp_a; 10 GHz at amp_b; 4 GHz at amp_b; 10 GHz at amp_a (the two orders of a pair 4.4 dB
*   apart, amp_b = amp_a 10^(-4.4/20));
*   4 GHz at amp_a with a common-mode 4 GHz tone of cm_ratio x amp_a a side added (common-mode rejection);
*   TEST low with no bias current (service-state supply current).
* Law: D = 10 log10(V_on - V_off) (model/trim.py, law_db).  The known amplitudes are those at the pins:
* the source amplitude times |V(outp,outn)/V_source| from an .ac at 4 and 10 GHz (the tap's few fF).
* Prints (name = number):
*   law_err_db      worst |(D_4 - D_10) - 20 log10(A_4/A_10)| over the two orders
*   law_err_ab_db, law_err_ba_db   each order (amp_a at 4 GHz; amp_a at 10 GHz)
*   read_off_mv     tone-off reading;  read_4g_a_mv read_10g_b_mv read_4g_b_mv read_10g_a_mv  tone-on less off
*   cm_err_db       |D(4 GHz, with common mode) - D(4 GHz, without)|
*   settle_ns       worst over the 4 and 10 GHz amp_a runs: time after the tone starts from which every 0.5 ns
*                   mean stays within 0.02 dB of the 8 to 10 ns reading (7.75, the last window checked, means
*                   not settled by then)
*   pin_10g_4g_db   |V(outp,outn)| at 10 GHz over that at 4 GHz, same source (tap loading)
*   idd_test_ma     detector supply current, TEST high, tone off (the 20 uA into ibias comes from the bias block)
*   idd_off_ua      detector supply current, TEST low, ibias 0
*   amp_a_mv amp_b_mv   the pair's source amplitudes (peak differential)
* Kit .lib lines below serve hand runs; the sign-off tool replaces them and sets vdd and the temperature.

.include ../blocks/detector.sp

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param a4=0 a10=0 acm=0 ten=1

Vdd vdd 0 {vdd}
Vtest test 0 {vdd*ten}
Ibias 0 ib {20u*ten}

* differential source: 4 GHz and 10 GHz tones of peak differential amplitude a4 and a10, plus an optional
* 4 GHz common-mode tone (acm a side, 60 degrees from the differential one); 50 ohm a side
Vcp cp 0 dc 1.1 ac 0.5
V4p t4p cp sin(0 {a4/2} 4g 0 0 0)
V10p t10p t4p sin(0 {a10/2} 10g 0 0 0)
Vcmp sp t10p sin(0 {acm} 4g 0 0 60)
Vcn cn 0 dc 1.1 ac 0.5 180
V4n t4n cn sin(0 {-a4/2} 4g 0 0 0)
V10n t10n t4n sin(0 {-a10/2} 10g 0 0 0)
Vcmn sn t10n sin(0 {acm} 4g 0 0 60)
Rp sp outp 50
Rn sn outn 50

Xdet outp outn detp detn test vdd 0 ib detector

.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-15
* reltol 1e-5: at 1e-4 the readings carry a bias that grows with the tone's frequency and falls with the
* step and with reltol (Newton's iterations stopped short on the rectifier's exponential, by the same sign
* at every step); with 1 ps steps it read 10 GHz 0.22 dB above 4 GHz at equal pin amplitude (0.06 dB at
* 0.25 ps). At 1e-5 the readings at 1 ps agree with reltol 1e-6 within 0.006 dB.

.control
set num_threads=1
* peak differential amplitudes of the pair (4.4 dB apart), and the common-mode tone a side over amp_a
let amp_a = 0.08
let amp_b = 0.08*10^(-4.4/20)
let cm_ratio = 0.3
save detp detn vdd#branch outp outn

* --- pin amplitude against the source (small signal) ---
ac lin 7 4g 10g
let hp = mag(v(outp)-v(outn))
let h4 = hp[0]
let h10 = hp[6]
set g_h4 = "$&h4"
set g_h10 = "$&h10"
if h4 < 0.9 | h10 < 0.9
  echo "ERROR: pin amplitude below 0.9 of the source: tap or source wiring broken"
  quit 1
end

* --- tone-off reading and supply current, TEST high ---
alterparam a4=0
alterparam a10=0
alterparam acm=0
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_off avg vd from=8n to=10n
set g_v_off = "$&v_off"
meas tran i_test avg vdd#branch from=8n to=10n
set g_i_test = "$&i_test"

* --- the pair, amp_a at 4 GHz and amp_b at 10 GHz ---
alterparam a4=$&amp_a
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4a avg vd from=8n to=10n
set g_v_4a = "$&v_4a"
* settling of this run
let vfin = v_4a
let tol = 0.0046*abs(v_4a - ($g_v_off))
let ts = 0
let t1 = 0.5n
while t1 < 7.49n
  let t2 = t1 + 0.5n
  meas tran vw avg vd from=$&t1 to=$&t2
  if abs(vw - vfin) > tol
    let ts = t2
  end
  let t1 = t1 + 0.25n
end
set g_settle_4 = "$&ts"

alterparam a4=0
alterparam a10=$&amp_b
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_10b avg vd from=8n to=10n
set g_v_10b = "$&v_10b"

* --- the other order, amp_b at 4 GHz and amp_a at 10 GHz ---
alterparam a4=$&amp_b
alterparam a10=0
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4b avg vd from=8n to=10n
set g_v_4b = "$&v_4b"

alterparam a4=0
alterparam a10=$&amp_a
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_10a avg vd from=8n to=10n
set g_v_10a = "$&v_10a"
let vfin = v_10a
let tol = 0.0046*abs(v_10a - ($g_v_off))
let ts = 0
let t1 = 0.5n
while t1 < 7.49n
  let t2 = t1 + 0.5n
  meas tran vw avg vd from=$&t1 to=$&t2
  if abs(vw - vfin) > tol
    let ts = t2
  end
  let t1 = t1 + 0.25n
end
set g_settle_10 = "$&ts"

* --- common mode added to the 4 GHz amp_a tone ---
let acm_v = cm_ratio*amp_a
alterparam a4=$&amp_a
alterparam a10=0
alterparam acm=$&acm_v
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran v_4cm avg vd from=8n to=10n
set g_v_4cm = "$&v_4cm"

* --- TEST low, no bias current ---
alterparam a4=0
alterparam acm=0
alterparam ten=0
reset
tran 1p 10n 0 1p
let vd = v(detp) - v(detn)
meas tran i_off avg vdd#branch from=8n to=10n
set g_i_off = "$&i_off"

* --- law ---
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
let pin_10g_4g_db = 20*log10(h10/h4)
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
echo "idd_test_ma = $&idd_test_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "amp_a_mv = $&amp_a_mv"
echo "amp_b_mv = $&amp_b_mv"
.endc

.end
