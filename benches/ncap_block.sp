* ncap_block: floating C and G of the NCAP cell against code, and its supply current
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/coil.sp
.include ../blocks/ncap_core.sp
.include ../blocks/bias.sp
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLIES AND PINS
* The bias block has a supply of its own, so that vdd carries the cell's current alone.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vd0 d0s 0 {bit0*vdd}
rd0 d0s d0 100
vd1 d1s 0 {bit1*vdd}
rd1 d1s d1 100
vd2 d2s 0 {bit2*vdd}
rd2 d2s d2 100
vd3 d3s 0 {bit3*vdd}
rd3 d3s d3 100

* DAC REFERENCE
xb vddb 0 ilna idac idet 0 vddb bias
* stand-in for the stage's replica, seven unit emitters
xqr1 ilna ilna 0 0 npn13G2 Nx=1
xqr2 ilna ilna 0 0 npn13G2 Nx=1
xqr3 ilna ilna 0 0 npn13G2 Nx=1
xqr4 ilna ilna 0 0 npn13G2 Nx=1
xqr5 ilna ilna 0 0 npn13G2 Nx=1
xqr6 ilna ilna 0 0 npn13G2 Nx=1
xqr7 ilna ilna 0 0 npn13G2 Nx=1

* CELL
* The coils are those of blocks/ulu_span.sp, and must be kept the same.
xn x y c1 c2 e1 e2 t vdd 0 idac d0 d1 d2 d3 ncap_core
xlc1 vdd c1 coil l=10n q=9 fq=4g srf=14g rdc=6
xlc2 vdd c2 coil l=10n q=9 fq=4g srf=14g rdc=6
xle1 e1 t coil l=25n q=7 fq=4g srf=8g rdc=14
xle2 e2 t coil l=25n q=7 fq=4g srf=8g rdc=14

* PORTS AT P+ AND S+
vp1 x 0 dc 0 ac 1 portnum 1 z0=50
vp2 y 0 dc 0 ac 0 portnum 2 z0=50

* KNOWN ELEMENT
* 100 fF in parallel with 1 kohm across ports 3 and 4 is read with the same lines as the cell. The run
* stops if it does not read back within 1 %, which catches a swapped sign or a lost factor of two.
vp3 kx 0 dc 0 ac 0 portnum 3 z0=50
vp4 ky 0 dc 0 ac 0 portnum 4 z0=50
ckn kx ky 100f
rkn kx ky 1k noisy=0

.control
set num_threads=1
set numdgt=6

* C AND G BY CODE
* Im(-Y12)/w is the floating capacitance and Re(-Y12) the floating conductance, so a -C reads negative.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  sp lin 4 4g 10g
  let wk = 2*pi*real(frequency)
  let ceff = imag(-Y_1_2)/wk*1e15
  let gms = real(-Y_1_2)*1e3
  if $code = 0
    let check_ceff = imag(-Y_3_4)/wk*1e15
    let check_g = real(-Y_3_4)*1e3
    let check_c10 = check_ceff[3]
    let check_g10 = check_g[3]
    echo "check_ceff_10g_ff = $&check_c10"
    echo "check_g_10g_ms = $&check_g10"
    if abs(check_c10 - 100) > 1 | abs(check_g10 - 1) > 0.01
      echo "ncap_block: the known element read back wrong"
      quit 1
    end
  end
  let c4 = ceff[0]
  let c6 = ceff[1]
  let c10 = ceff[3]
  let g4 = gms[0]
  let g6 = gms[1]
  let g10 = gms[3]
  echo "ceff_4g_code{$code}_ff = $&c4"
  echo "ceff_6g_code{$code}_ff = $&c6"
  echo "ceff_10g_code{$code}_ff = $&c10"
  echo "g_4g_code{$code}_ms = $&g4"
  echo "g_6g_code{$code}_ms = $&g6"
  echo "g_10g_code{$code}_ms = $&g10"
  destroy all
end

* SUPPLY CURRENT AND TAIL HEADROOM
* Read from a transient after the operating point, so that a failed operating point cannot pass.
foreach code 0 15
  alterparam code=$code
  reset
  tran 10n 2u 1.9u
  let idd = mean(-i(vdd))*1e3
  let vt = mean(v(t))
  echo "idd_code{$code}_ma = $&idd"
  echo "vt_code{$code}_v = $&vt"
  destroy all
end
.endc
.end
