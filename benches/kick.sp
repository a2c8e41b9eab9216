* kick: ringing after a current step at S+, code 15
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=15 test=0

* SOURCE AND STEP
vs src 0 dc 0
rs src rfin 50
ik 0 xdut.inp pwl(0 0 1n 0 1.01n 100u)    ; small signal, well above numerical noise

* Trap with a 1 ps step, because gear would damp a ringing mode.
.options method=trap

.control
save outp outn
tran 1p 11n 0 1p

* DECAY
let vout = v(outp)-v(outn)
meas tran pp_early_v pp vout from=1n to=3n
meas tran pp_late_v pp vout from=9n to=11n
let decay_ratio = pp_late_v/pp_early_v
print decay_ratio
.endc
.end
