* fixture: amplifier with its pins
.param code=8 test=0 en=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vtst tsts 0 {test*vdd}
rtst tsts test 100
vd0 d0s 0 {bit0*vdd}
rd0 d0s d0 100
vd1 d1s 0 {bit1*vdd}
rd1 d1s d1 100
vd2 d2s 0 {bit2*vdd}
rd2 d2s d2 100
vd3 d3s 0 {bit3*vdd}
rd3 d3s d3 100
* EN: a CMOS driver with 100 ohm and 100 ps edges. It starts at en (1: high for every locked row) and
* toggles at en_t1 to en_t5, which lie past every run unless a bench sets them (powerdown and wake do).
.param en_tr=100p en_t1=1 en_t2=2 en_t3=3 en_t4=4 en_t5=5
.param en_a={en*vdd} en_b={(1-en)*vdd}
ven ens 0 dc {en_a} pwl(0 {en_a} {en_t1} {en_a} {en_t1+en_tr} {en_b} {en_t2} {en_b} {en_t2+en_tr} {en_a}
+ {en_t3} {en_a} {en_t3+en_tr} {en_b} {en_t4} {en_b} {en_t4+en_tr} {en_a} {en_t5} {en_a} {en_t5+en_tr} {en_b})
ren ens en 100

* AMPLIFIER
xdut rfin outp outn detp detn test d0 d1 d2 d3 en vdd 0 ulu_span

* tester inputs
rdetp detp 0 1meg
rdetn detn 0 1meg
