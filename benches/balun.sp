* balun: input network alone, S11 at RFIN
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/transformer.sp

* PORTS AND NETWORK
vp1 src 0 dc 0 ac 1 portnum 1 z0=50
rp1 src rfin 1e-3
xcin rfin pp cap_cmim w=36.5u l=36.5u    ; C_in of the top level
xt pp 0 sp sm 0 transformer
vp2 sp sm dc 0 ac 0 portnum 2 z0=70    ; the stage's planned differential input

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
