* startup: constant-gm reference from zero

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

.include ../blocks/bias.sp

.param vdd=1.2
.param kick=0

* SUPPLY AND BLOCK
vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 lna dac det vdd vdd bias

* LOADS
* LNA replica
vmlna lna lnad 0
xqr1 lnad lnad 0 0 npn13G2 Nx=1
xqr2 lnad lnad 0 0 npn13G2 Nx=1
xqr3 lnad lnad 0 0 npn13G2 Nx=1
xqr4 lnad lnad 0 0 npn13G2 Nx=1
xqr5 lnad lnad 0 0 npn13G2 Nx=1
xqr6 lnad lnad 0 0 npn13G2 Nx=1
xqr7 lnad lnad 0 0 npn13G2 Nx=1

* DAC input
vmdac dac dacd 0
xnd dacd dacd 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* detector input
vmdet det detd 0
xnt detd detd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FORCING KICK
ikick 0 xbias.nb pulse(0 {kick} 10u 10n 10n 100n 1)

.control
option method=gear reltol=1e-4

* FREE START-UP
alterparam kick=0
reset
save vmdac#branch vmlna#branch vmdet#branch vdd#branch
save @n.xbias.xmsk.nsg13_lv_pmos[ids] @n.xbias.xmsd.nsg13_lv_nmos[ids]
tran 20n 30u uic
meas tran i_free find i(vmdac) at=30u
meas tran i_lna_free find i(vmlna) at=30u
meas tran i_det_free find i(vmdet) at=30u
meas tran idd_free find i(vdd) at=30u
let iks = @n.xbias.xmsk.nsg13_lv_pmos[ids]
let ips = @n.xbias.xmsd.nsg13_lv_nmos[ids]
meas tran ik_free find iks at=30u
meas tran ip_free find ips at=30u
if i_free > 0
  set i_free_s = "$&i_free"
else
  echo "startup bench error: no reference current after the free start-up (i_dac = $&i_free A)"
  set i_free_s = "$&i_free"
end

* results kept across the reset
let ref_ua = i_free*1e6
let lna_ua = i_lna_free*1e6
let det_ua = i_det_free*1e6
let idd_ua_v = -idd_free*1e6
let kick_ua = abs(ik_free)*1e6
let branch_ua = (abs(ik_free) + abs(ip_free))*1e6
set ref_s = "$&ref_ua"
set lna_s = "$&lna_ua"
set det_s = "$&det_ua"
set idd_s = "$&idd_ua_v"
set kick_s = "$&kick_ua"
set branch_s = "$&branch_ua"

* FORCED START-UP
alterparam kick=10u
reset
save vmdac#branch
tran 20n 30u uic
meas tran i_forced find i(vmdac) at=30u
if i_forced > 1e-6
  let start_ratio = $i_free_s / i_forced
  echo "start_ratio = $&start_ratio"
else
  echo "startup bench error: the forced run carries no reference current (i_dac = $&i_forced A)"
end

* REPORT
echo "i_ref_ua = $ref_s"
echo "startup_branch_ua = $branch_s"
echo "startup_kick_ua = $kick_s"
echo "i_lna_ua = $lna_s"
echo "i_det_ua = $det_s"
echo "idd_ua = $idd_s"
.endc

.end
