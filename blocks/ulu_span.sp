* ulu_span
.subckt ulu_span rfin outp outn detp detn test d0 d1 d2 d3 en vdd gnd

* INPUT MATCH
* C_in and the balun's magnetising inductance form a high-pass match. The series coil cancels the
* capacitance that P+ shows at 10 GHz (S11 there was -8 dB at fast_cold and low codes without it).
xlin rfin rfc coil l=0.3n q=15 fq=10g srf=60g rdc=0.3     ; one turn, 10 um wide, 60 um across
xcin rfc pp cap_cmim w=40u l=40u                           ; 2.4 pF

* INPUT DAMPER
* The NCAP's negative conductance grows above the band, where the source behind a bond wire can be
* reactive. A series R-C from P+ to ground holds K above 1 there. Its corner (20 GHz) lies above the
* band, because its conductance in the band adds noise beside the source's.
xrdp pp dpp gnd rsil w=1u l=13.2u                          ; 100 ohm
xcdp dpp gnd cap_cmim w=7.3u l=7.3u                        ; 80 fF

* BALUN
xt pp gnd inp inn gnd transformer

* NCAP ACROSS P+ AND S+
xn pp inp nc1 nc2 ne1 ne2 nt vdd gnd i_dac d0 d1 d2 d3 ncap_core

* NCAP COILS
* Chokes and emitter coils are estimated TopMetal2 spirals. The emitter coils must stay near 2.5 times
* the chokes. At 1.6 times (16 nH emitter coils, or 15 nH chokes) the pair oscillates near 1.2 GHz at mid
* codes, and 8 nH emitter coils cost about 1.5 dB of S21 at 4 GHz.
xlc1 vdd nc1 coil l=10n q=9 fq=4g srf=14g rdc=6    ; 5.5 turns, 6 um wide, 180 um across
xlc2 vdd nc2 coil l=10n q=9 fq=4g srf=14g rdc=6
xle1 ne1 nt coil l=25n q=7 fq=4g srf=8g rdc=14     ; 8.5 turns, 6 um wide, 280 um across
xle2 ne2 nt coil l=25n q=7 fq=4g srf=8g rdc=14

* AMPLIFIER
xs inp inn outp outn vdd gnd i_lna sfp sfqp sfn sfqn slp sln lna_stage

* STAGE COILS
* Estimated TopMetal2 spirals beside the stage cell (sizes from the modified Wheeler formula, 2 um
* gaps). The feedback coil in series with RF weakens the feedback toward 10 GHz and so cancels the input
* pole of the pair's Miller capacitance. At 3.25 nH the stage rises toward 10 GHz and takes part of the
* balun's droop, and of the drawn stage's wiring capacitance, off the NCAP. At 3.5 nH fast_cold would trim
* at code 0, outside the trim window. The load coils peak the collectors toward 10 GHz.
xslfp sfp sfqp coil l=3.25n q=12 fq=6g srf=22g rdc=1   ; 2.5 turns, 8 um wide, 255 um across
xslfn sfn sfqn coil l=3.25n q=12 fq=6g srf=22g rdc=1
xsllp slp outp coil l=5n q=12 fq=6g srf=21g rdc=2      ; 3.5 turns, 8 um wide, 240 um across
xslln sln outn coil l=5n q=12 fq=6g srf=21g rdc=2

* BIAS
* EN low turns the bias off, and with it the stage, the NCAP's tail and the detector.
xb vdd gnd i_lna i_dac i_det test en bias

* DETECTOR
xd outp outn detp detn test vdd gnd i_det detector

* WIRE LOADS
* Estimated at 0.1 fF per um of top-metal track over the substrate, lengths from the floor plan. They are
* the tracks between blocks that neither drawn cell holds: pad to C_in, C_in and the NCAP cell to P+, the
* secondary to the stage's base ports (100 um), and the stage's collector ports to the load coils, the
* detector and the output (100 um). The wiring inside the NCAP cell and the stage comes from their
* extractions, and each coil is placed against its ports.
cwrf rfin gnd 10f
cwpp pp gnd 15f
cwip inp gnd 10f
cwin inn gnd 10f
cwop outp gnd 10f
cwon outn gnd 10f
.ends ulu_span
