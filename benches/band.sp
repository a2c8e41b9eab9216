* band: S21 over 4 to 10 GHz, code 15
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
.param code=15 test=0

* SOURCE
vs src 0 dc 0 ac 1
rs src rfin 50

.control
* S21 OVER THE BAND GRID
ac lin 61 4g 10g
let s21 = db(2*(v(outp)-v(outn))*sqrt(0.5))

* A sweep that stops short or a NaN would leave the least S21 over part of the grid, so either voids
* the run. A NaN fails every comparison and so lands in the error branch.
let points = length(frequency)
let f_first = real(frequency[0])
let f_last = real(frequency[points-1])
let s21_min_c15_db = vecmin(s21)
let s21_max_c15_db = vecmax(s21)
if points <> 61 | f_first < 3.999e9 | f_first > 4.001e9 | f_last < 9.999e9 | f_last > 10.001e9
  echo "ERROR: the band grid has $&points points from $&f_first to $&f_last Hz"
  quit 1
end
if s21_min_c15_db > -100 & s21_max_c15_db < 100
  let s21_ripple_c15_db = s21_max_c15_db - s21_min_c15_db
else
  echo "ERROR: S21 over the band is not a number"
  quit 1
end

print s21_min_c15_db s21_max_c15_db s21_ripple_c15_db
.endc
.end
