* ulu_span: top level of the 4 to 10 GHz LNA.
* Ports: rfin (50 ohm single-ended input), outp outn (differential output to the next stage's 100 ohm),
*        detp detn (detector reading, TEST high), test (CMOS, high = trim state), d0..d3 (trim code, d3 MSB),
*        vdd gnd.
* RFIN -> C_in -> P+ of the 1:1 stacked balun (P- grounded on chip); S+/S- drive the CE pair's bases; the
* NCAP sits between P+ and S+ (its coupling capacitors are inside ncap_core). The detector taps the output.
* Blocks (one a file, included by the benches before this one): transformer.sp, coil.sp, ncap_core.sp,
* lna_stage.sp, bias.sp, detector.sp.
.subckt ulu_span rfin outp outn detp detn test d0 d1 d2 d3 vdd gnd
* --- input series capacitor: 1.0 pF cap_cmim (26 um square); with the balun's magnetising inductance it
*     forms the high-pass match (S11 <= -10 dB over the band at tt in the block run).
xcin rfin pp cap_cmim w=26u l=26u
* --- balun: primary pp -> gnd, secondary inp/inn, substrate at gnd
xt pp gnd inp inn gnd transformer
* --- NCAP between P+ and S+
xn pp inp vdd gnd i_dac d0 d1 d2 d3 ncap_core
* --- amplifier
xs inp inn outp outn vdd gnd i_lna lna_stage
* --- bias: constant-gm reference, DAC reference, detector bias (TEST)
xb vdd gnd i_lna i_dac i_det test bias
* --- detector on the differential output
xd outp outn detp detn test vdd gnd i_det detector
* --- estimated wire loads while schematic (0.1 fF/um of top-metal track to the substrate, lengths from the
*     floor plan: input pad to C_in 100 um, C_in and NCAP to P+ 150 um, secondary to bases 150 um a side,
*     collectors to the output and detector taps 200 um a side)
cwrf rfin gnd 10f
cwpp pp gnd 15f
cwip inp gnd 15f
cwin inn gnd 15f
cwop outp gnd 20f
cwon outn gnd 20f
.ends ulu_span
