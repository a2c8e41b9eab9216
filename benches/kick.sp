* kick: ringing after a current step, code 15, service state (TEST low), ports terminated (RFIN through the
* 50 ohm source resistance, OUTP/OUTN into the 100 ohm load). A 100 uA step (10 ps edge) is driven into
* the node where the NCAP meets the secondary (S+, xdut.inp) 1 ns after the operating point.
* decay_ratio = pp of V(OUTP,OUTN) over 8 to 10 ns after the step / pp over 0 to 2 ns after it.
* Transient with trap and a 1 ps maximum step (design review R6, R9: gear would damp a ringing mode).
* Printed besides: both peak-to-peak values in volts.
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=15 test=0
vs src 0 dc 0
rs src rfin 50
* the step: 100 uA is ~1.5 % of a side's collector current, small signal yet far above numerical noise
ik 0 xdut.inp pwl(0 0 1n 0 1.01n 100u)
.options method=trap
.control
save outp outn
tran 1p 11n 0 1p
let vout = v(outp)-v(outn)
meas tran pp_early_v pp vout from=1n to=3n
meas tran pp_late_v pp vout from=9n to=11n
let decay_ratio = pp_late_v/pp_early_v
print decay_ratio
.endc
.end
