* xfmr_3port: input balun as a three-port

.lib cornerCAP.lib cap_typ
.include ../blocks/transformer.sp

Xt pp 0 sp sm 0 transformer

* PORTS
V1 pp 0 dc 0 ac 1 portnum 1 z0=50
V2 sp 0 dc 0 ac 1 portnum 2 z0=50
V3 sm 0 dc 0 ac 1 portnum 3 z0=50

.control
set num_threads=1
* 0.1 GHz steps put the 4.0 to 10.0 GHz band grid on analysis points.
sp lin 291 1g 30g
set wr_singlescale
set wr_vecnames
wrdata xfmr_3port_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* INTERWINDING CURVE
let cint_ff = -imag(Y_1_2)/(2*pi*real(frequency))*1e15
meas sp cint_4g find cint_ff at=4e9
meas sp cint_10g find cint_ff at=10e9
meas sp cint_30g find cint_ff at=30e9
echo "cint_4g_ff = $&cint_4g"
echo "cint_10g_ff = $&cint_10g"
echo "cint_30g_ff = $&cint_30g"

* ZERO CROSSINGS
* They are found by a loop, linear between points, because 'meas sp ... when' crashes ngspice 45.
let cr = real(cint_ff)
let fr = real(frequency)
let nz = 0
let i = 1
while i < length(cr)
  if cr[i-1]*cr[i] < 0
    let nz = nz + 1
    let fz_hi = (fr[i-1] - cr[i-1]*(fr[i]-fr[i-1])/(cr[i]-cr[i-1]))/1e9
    if nz = 1
      let fz_lo = fz_hi
    end
  end
  let i = i + 1
end
echo "cint_zeros = $&nz"
if nz > 0
  echo "cint_zero_first_ghz = $&fz_lo"
  echo "cint_zero_last_ghz = $&fz_hi"
end
.endc
.end
