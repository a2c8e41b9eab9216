* balun_noise: noise figure of C_in, the balun and the stage, no NCAP
.include hand_tt.sp
.param vdd=1.2
.param cin_side=26u
.include ../blocks/coil.sp
.include ../blocks/transformer.sp
.include ../blocks/lna_stage.sp
.include ../blocks/bias.sp
.include ../blocks/detector.sp

vdd vdd 0 {vdd}
vtest test 0 0

* SOURCE
* The 50 ohm is noiseless: rfsim/rf_figures.noise_factor adds its 4 k T0 50 ohm.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0

* INPUT NETWORK
xcin rfin pp cap_cmim w={cin_side} l={cin_side}
xt pp 0 inp inn 0 transformer

* STAGE
* Wired as benches/stage_4port.sp: bias from the reference, detector taps, wire loads on the four pins.
xs inp inn outp outn vdd 0 i_lna sfp sfqp sfn sfqn slp sln lna_stage
xslfp sfp sfqp coil l=3.25n q=12 fq=6g srf=22g rdc=1    ; the stage's coils, as in the top level
xslfn sfn sfqn coil l=3.25n q=12 fq=6g srf=22g rdc=1
xsllp slp outp coil l=5n q=12 fq=6g srf=21g rdc=2
xslln sln outn coil l=5n q=12 fq=6g srf=21g rdc=2
xb vdd 0 i_lna i_dac i_det test vdd bias
xd outp outn detp detn test vdd 0 i_det detector
rdetp detp 0 1meg
rdetn detn 0 1meg
cwip inp 0 15f
cwin inn 0 15f
cwop outp 0 20f
cwon outn 0 20f

* LOAD
rload outp oblk 100 noisy=0
cblk oblk outn 10n

.options sparse
.control
set num_threads=1
noise v(outp,outn) vs lin 61 4g 10g
setplot previous
wrdata balun_noise.txt inoise_spectrum
.endc
.end
