* gain: S21 at 6 GHz, code 8
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=8 test=0

* SOURCE
vs src 0 dc 0 ac 1
rs src rfin 50

.control
* S21 AND STAGE GAIN
ac lin 3 5.9g 6.1g
let s21 = db(2*(v(outp)-v(outn))*sqrt(0.5))
let av = db((v(outp)-v(outn))/(v(xdut.inp)-v(xdut.inn)))
meas ac s21_6g_db find s21 at=6g
meas ac av_db find av at=6g

* GM, OUTPUT SHORTED
* The current is read across rload alone, because its 10 nF DC block stays in the branch.
alter rload resistance=1e-3
ac lin 3 5.9g 6.1g
let gm = 2*mag((v(outp)-v(oblk))/1e-3)/mag(v(xdut.inp)-v(xdut.inn))
meas ac gm_eff find gm at=6g
.endc
.end
