* fixture: amplifier with its pins
.param code=8 test=0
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

* AMPLIFIER
xdut rfin outp outn detp detn test d0 d1 d2 d3 vdd 0 ulu_span

* tester inputs
rdetp detp 0 1meg
rdetn detn 0 1meg
