* balun: input network alone, S11 at RFIN
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/transformer.sp
.include ../blocks/coil.sp

* PORTS AND NETWORK
vp1 src 0 dc 0 ac 1 portnum 1 z0=50
rp1 src rfin 1e-3
* the top level's input coil, C_in and input damper
xlin rfin rfc coil l=0.3n q=15 fq=10g srf=60g rdc=0.3
xcin rfc pp cap_cmim w=40u l=40u
xrdp pp dpp 0 rsil w=1u l=13.2u
xcdp dpp 0 cap_cmim w=7.3u l=7.3u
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
