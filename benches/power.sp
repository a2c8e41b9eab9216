* power: VDD times the mean supply current over the last 100 ns of a 1 us transient, code 15, RF ports
* terminated (RFIN through the 50 ohm source resistance, OUTP/OUTN into the 100 ohm load).
* power_mw: service state (TEST low), the locked figure. power_test_mw: trim state (TEST high), printed.
* The D[3:0] and TEST pins are driven by their own sources (the tester or a register), not from VDD.
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=15 test=0
vs src 0 dc 0
rs src rfin 50
.control
save vdd vdd#branch
tran 1n 1u
let pdd = -v(vdd)*i(vdd)*1e3
meas tran power_mw avg pdd from=900n to=1u
let tmp = power_mw
set p_service = "$&tmp"
alterparam test=1
reset
tran 1n 1u
let pdd = -v(vdd)*i(vdd)*1e3
meas tran power_test_mw avg pdd from=900n to=1u
let power_mw = $p_service
print power_mw power_test_mw
.endc
.end
