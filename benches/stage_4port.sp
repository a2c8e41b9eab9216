* stage_4port: the amplifier stage (blocks/lna_stage.sp) as a 4-port for the NCAP sizing in
* model/interwinding.py: port 1 inp, 2 inn, 3 outp, 4 outn, 50 ohm each, S-parameters 1 to 30 GHz.
* The stage is biased as in blocks/ulu_span.sp: i_lna from blocks/bias.sp, service state (TEST low); the
* detector taps the outputs (blocks/detector.sp, its 1 Mohm tester loads) and the schematic's wire loads sit
* on the four pins (15 fF a base, 20 fF a collector). Not in it: the balun, C_in and the NCAP (the
* sizing adds the balun's three-port and an ideal C), nor the NCAP core's own loading of P+/S+.
* Each port reaches its pin through a 10 nF bench DC block (4 mohm at 4 GHz), so that the ports' 50 ohm
* take no DC and the bases keep the replica's bias. Hand runs at tt (hand_tt.sp); writes
* stage_4port_s.txt (frequency, then re/im of S_1_1 .. S_4_4, row-major) in the folder it runs in;
* python -m model.touchstone stage_4port_s.txt 4 stage_4port.s4p makes the Touchstone file.
.include hand_tt.sp
.param vdd=1.2
.include ../blocks/coil.sp
.include ../blocks/lna_stage.sp
.include ../blocks/bias.sp
.include ../blocks/detector.sp

vdd vdd 0 {vdd}
vtest test 0 0
xs inp inn outp outn vdd 0 i_lna lna_stage
* i_dac is left open (its pMOS mirror output drops out; the stage's 230 uA does not depend on it)
xb vdd 0 i_lna i_dac i_det test bias
xd outp outn detp detn test vdd 0 i_det detector
rdetp detp 0 1meg
rdetn detn 0 1meg
* wire loads of blocks/ulu_span.sp on the stage's pins
cwip inp 0 15f
cwin inn 0 15f
cwop outp 0 20f
cwon outn 0 20f

* ports, each through a DC block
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
* 0.1 GHz steps: the 4.0 to 10.0 GHz band grid falls on the analysis points
sp lin 291 1g 30g
set wr_singlescale
set wr_vecnames
wrdata stage_4port_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
