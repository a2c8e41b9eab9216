* res_noise: do the kit's poly resistors (rppd, rsil, rhigh; r3_cmc OSDI model) make thermal noise?
*
* Each resistor runs from an AC-grounded source node to its own output node, loaded by a 1 pF
* capacitor (ideal: it is the bench's load, not the block's). At 1 MHz, far below each 1/(2 pi R C),
* the output noise density of a resistor at zero DC current is its thermal noise 4kTR alone (the
* model's flicker term scales with current and is zero here). An ideal resistor of 1 kohm in the same
* deck, at the same temperature, gives 4kT. Each kit resistor's value R is read from a DC copy
* carrying 1 uA.
*
* Prints, for each kind: <kind>_noise_ratio = (S_v / R) / (S_v,ideal / R_ideal), expected ~1.0
* (0 means a silent resistor, which would make NF look good); also ideal_noise_ratio =
* S_v,ideal / (4 k T R_ideal) with T read from the circuit temperature (a known answer, 1.0), and
* each kit resistor's value as <kind>_ohm.

.lib cornerRES.lib res_typ

.param vdd=1.2

* noise copies: source node vs (0 V, AC 1 for the .noise input), resistor to an output node
vs vs 0 dc 0 ac 1
xr_ppd  vs o_ppd 0 rppd  w=1u   l=3.6u b=0
xr_sil  vs o_sil 0 rsil  w=0.5u l=7u   b=0
xr_high vs o_high 0 rhigh w=1u  l=1u   b=0
r_ideal vs o_ideal 1k
c_ppd   o_ppd   0 1p
c_sil   o_sil   0 1p
c_high  o_high  0 1p
c_ideal o_ideal 0 1p

* DC copies: 1 uA through each resistor gives its value
i_ppd  0 d_ppd  1u
i_sil  0 d_sil  1u
i_high 0 d_high 1u
xd_ppd  d_ppd  0 0 rppd  w=1u   l=3.6u b=0
xd_sil  d_sil  0 0 rsil  w=0.5u l=7u   b=0
xd_high d_high 0 0 rhigh w=1u   l=1u   b=0

* circuit temperature, read out as a voltage (bench readout only)
btemp tk 0 v=temper+273.15
rtemp tk 0 1meg

.options sparse
.control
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

let fourkt = 4*1.380649e-23*$s_tk
let ideal_noise_ratio = $sv_ideal / (fourkt*1e3)
* the kit ratios are taken against the ideal resistor in the same deck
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
