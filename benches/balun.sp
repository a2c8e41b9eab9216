* balun: the input network alone (design review R2): C_in (1.0 pF cap_cmim) in series at RFIN, then the
* 1:1 stacked balun (primary to ground), its secondary loaded by a 70 ohm differential port, the stage's planned
* Rin,diff (standing in for the stage; the whole amplifier's S11 is trimmed.s11_max_db).
* Prints S11 at RFIN (50 ohm) at 4, 6 and 10 GHz and its greatest value over the band grid (printed only:
* no row judges it).
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/transformer.sp
vp1 src 0 dc 0 ac 1 portnum 1 z0=50
rp1 src rfin 1e-3
xcin rfin pp cap_cmim w=26u l=26u
xt pp 0 sp sm 0 transformer
* port 2: the 70 ohm differential stand-in, as an S-parameter port across the secondary
vp2 sp sm dc 0 ac 0 portnum 2 z0=70
.control
set num_threads=1
sp lin 61 4g 10g
let s11 = db(S_1_1)
meas sp s11_4g_db find s11 at=4g
meas sp s11_6g_db find s11 at=6g
meas sp s11_10g_db find s11 at=10g
meas sp s11_band_max_db max s11
.endc
.end
