* power: supply at code 15, both TEST states
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=15 test=0

* SOURCE
vs src 0 dc 0
rs src rfin 50

.control
save vdd vdd#branch

* SERVICE STATE
tran 1n 1u
* A transient that stops short leaves a mean over part of the window, so it voids the run.
let t_end = time[length(time)-1]
if t_end < 0.999u
  echo "ERROR: the transient stopped at $&t_end s"
  quit 1
end
let pdd = -v(vdd)*i(vdd)*1e3
meas tran power_mw avg pdd from=900n to=1u

* power_mw lives in this run's plot, so it is carried across the reset in a variable.
let tmp = power_mw
set p_service = "$&tmp"

* TRIM STATE
alterparam test=1
reset
tran 1n 1u
let t_end = time[length(time)-1]
if t_end < 0.999u
  echo "ERROR: the transient stopped at $&t_end s"
  quit 1
end
let pdd = -v(vdd)*i(vdd)*1e3
meas tran power_test_mw avg pdd from=900n to=1u

let power_mw = $p_service
print power_mw power_test_mw
.endc
.end
