* stage_4port: amplifier stage as a four-port
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/coil.sp
.include ../blocks/lna_stage.sp
.include ../blocks/bias.sp
.include ../blocks/detector.sp

* STAGE, BIAS AND DETECTOR
vdd vdd 0 {vdd}
vtest test 0 0
xs inp inn outp outn vdd 0 i_lna sfp sfqp sfn sfqn slp sln lna_stage
xslfp sfp sfqp coil l=3.25n q=12 fq=6g srf=22g rdc=1    ; the stage's coils, as in the top level
xslfn sfn sfqn coil l=3.25n q=12 fq=6g srf=22g rdc=1
xsllp slp outp coil l=5n q=12 fq=6g srf=21g rdc=2
xslln sln outn coil l=5n q=12 fq=6g srf=21g rdc=2
xb vdd 0 i_lna i_dac i_det test vdd bias    ; i_dac open
xd outp outn detp detn test vdd 0 i_det detector
rdetp detp 0 1meg
rdetn detn 0 1meg

* wire loads
cwip inp 0 15f
cwin inn 0 15f
cwop outp 0 20f
cwon outn 0 20f

* PORTS
* Each port is DC-blocked so that its 50 ohm takes no current from the bases' replica bias.
vp1 p1 0 dc 0 ac 1 portnum 1 z0=50
cb1 p1 inp 10n
vp2 p2 0 dc 0 ac 1 portnum 2 z0=50
cb2 p2 inn 10n
vp3 p3 0 dc 0 ac 1 portnum 3 z0=50
cb3 p3 outp 10n
vp4 p4 0 dc 0 ac 1 portnum 4 z0=50
cb4 p4 outn 10n

.control
set num_threads=1
op
print v(inp) v(inn) v(outp) v(outn) v(i_lna) i(vdd)
* 0.1 GHz steps put the 4.0 to 10.0 GHz band grid on analysis points.
sp lin 291 1g 30g
set wr_singlescale
set wr_vecnames
wrdata stage_4port_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
