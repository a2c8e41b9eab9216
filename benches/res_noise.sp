* res_noise: thermal noise of the kit's poly resistors

.lib cornerRES.lib res_typ

.param vdd=1.2

* NOISE COPIES
vs vs 0 dc 0 ac 1
xr_ppd  vs o_ppd 0 rppd  w=1u   l=3.6u b=0
xr_sil  vs o_sil 0 rsil  w=0.5u l=7u   b=0
xr_high vs o_high 0 rhigh w=1u  l=1u   b=0
r_ideal vs o_ideal 1k
c_ppd   o_ppd   0 1p
c_sil   o_sil   0 1p
c_high  o_high  0 1p
c_ideal o_ideal 0 1p

* DC COPIES
i_ppd  0 d_ppd  1u
i_sil  0 d_sil  1u
i_high 0 d_high 1u
xd_ppd  d_ppd  0 0 rppd  w=1u   l=3.6u b=0
xd_sil  d_sil  0 0 rsil  w=0.5u l=7u   b=0
xd_high d_high 0 0 rhigh w=1u   l=1u   b=0

* temperature readout
btemp tk 0 v=temper+273.15
rtemp tk 0 1meg

.options sparse
.control
* RESISTOR VALUES
op
let r_ppd  = v(d_ppd)/1e-6
let r_sil  = v(d_sil)/1e-6
let r_high = v(d_high)/1e-6
let tk = v(tk)
if (r_ppd < 1) | (r_sil < 1e-3) | (r_high < 1) | (tk < 100)
  echo "res_noise bench error: resistor values or temperature not read (check the kit .lib lines)"
end
set s_rppd  = "$&r_ppd"
set s_rsil  = "$&r_sil"
set s_rhigh = "$&r_high"
set s_tk    = "$&tk"

* NOISE DENSITIES
* A one-point noise run gives no spectrum vectors, so each runs two points and goes back to the spectrum plot.
noise v(o_ideal) vs lin 2 1meg 2meg
setplot previous
let sv = onoise_spectrum[0]^2
set sv_ideal = "$&sv"
noise v(o_ppd) vs lin 2 1meg 2meg
setplot previous
let sv = onoise_spectrum[0]^2
set sv_ppd = "$&sv"
noise v(o_sil) vs lin 2 1meg 2meg
setplot previous
let sv = onoise_spectrum[0]^2
set sv_sil = "$&sv"
noise v(o_high) vs lin 2 1meg 2meg
setplot previous
let sv = onoise_spectrum[0]^2
set sv_high = "$&sv"

* RATIOS
let fourkt = 4*1.380649e-23*$s_tk
let ideal_noise_ratio = $sv_ideal / (fourkt*1e3)
let k_ideal = $sv_ideal / 1e3
let rppd_noise_ratio  = ($sv_ppd / $s_rppd) / k_ideal
let rsil_noise_ratio  = ($sv_sil / $s_rsil) / k_ideal
let rhigh_noise_ratio = ($sv_high / $s_rhigh) / k_ideal
echo "ideal_noise_ratio = $&ideal_noise_ratio"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "rsil_noise_ratio = $&rsil_noise_ratio"
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
echo "rppd_ohm = $s_rppd"
echo "rsil_ohm = $s_rsil"
echo "rhigh_ohm = $s_rhigh"
.endc

.end
