* xfmr_3port: the input balun's lumped model as a three-port, S-parameters 1 to 30 GHz.
* Port 1 at pp (P+), port 2 at sp (S+), port 3 at sm (S-), 50 ohm each; pm (P-) and sub grounded.
* The model's capacitances scale with the kit's cap_cpara (cap section) and its resistors with their tc1
* (temperature): the sign-off tool or model/interwinding.py supplies the section and .temp; the .lib line
* below is for hand runs at typical. There is no supply in this bench.
* Prints the interwinding curve -Im[Y12]/omega of the P+/S+ pair (all other ports shorted) at 4, 10 and
* 30 GHz, and its zero crossing; writes the 3 x 3 S matrix to xfmr_3port_s.txt (frequency, then re/im of
* S_1_1 S_1_2 S_1_3 S_2_1 ... S_3_3) in the folder it runs in.

.lib cornerCAP.lib cap_typ
.include ../blocks/transformer.sp

Xt pp 0 sp sm 0 transformer
* ports: an AC source with portnum is a matched 50 ohm port for the .sp analysis
V1 pp 0 dc 0 ac 1 portnum 1 z0=50
V2 sp 0 dc 0 ac 1 portnum 2 z0=50
V3 sm 0 dc 0 ac 1 portnum 3 z0=50

.control
set num_threads=1
* 0.1 GHz steps, so the 4.0 to 10.0 GHz band grid falls on the analysis points
sp lin 291 1g 30g
set wr_singlescale
set wr_vecnames
wrdata xfmr_3port_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
let cint_ff = -imag(Y_1_2)/(2*pi*real(frequency))*1e15
meas sp cint_4g find cint_ff at=4e9
meas sp cint_10g find cint_ff at=10e9
meas sp cint_30g find cint_ff at=30e9
echo "cint_4g_ff = $&cint_4g"
echo "cint_10g_ff = $&cint_10g"
echo "cint_30g_ff = $&cint_30g"
* zero crossings of the curve, linear between analysis points ('meas sp ... when' crashes ngspice 45)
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
* the first and the last crossing (the same one where there is one)
if nz > 0
  echo "cint_zero_first_ghz = $&fz_lo"
  echo "cint_zero_last_ghz = $&fz_hi"
end
.endc
.end
