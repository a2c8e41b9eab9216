* powerdown: supply current with EN low, TEST low and high, codes 0 and 15
.include hand_tt.sp
.param vdd=1.2
.include blocks.sp
.include fixture.sp
.include load.sp
* EN starts high (the running state) and falls at 10 ns, so every node discharges as it would in use;
* the current is read from 19 to 20 us, from a transient and not from an operating point. The detector's
* hold nodes discharge over microseconds: at tt, TEST high, the current reads 0.77 uA at 2 us, 0.40 uA at 10 us.
.param code=0 test=0 en=1 en_t1=10n

* SOURCE
vs src 0 dc 0
rs src rfin 50

.control
save vdd#branch
let worst = 0
foreach t 0 1
  foreach c 0 15
    alterparam test=$t
    alterparam code=$c
    reset
    tran 10n 20u 0 10n
    * A transient that stops short would read a current before the nodes settle: it voids the run.
    let t_end = time[length(time)-1]
    if t_end < 19.999u
      echo "ERROR: the transient stopped at $&t_end s"
      quit 1
    end
    let idd = -i(vdd)
    meas tran i_off avg idd from=19u to=20u
    let i_ua = abs(i_off)*1e6
    echo "idd_off_test{$t}_code{$c}_ua = $&i_ua"
    if i_ua > worst
      let worst = i_ua
    end
  end
end
echo "idd_off_ua = $&worst"
.endc
.end
