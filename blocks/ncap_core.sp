* ncap_core: floating negative capacitance between x and y, trimmed by a 4-bit binary current DAC.
* Ports: x y (AC-coupled to the balun's P+ and S+), vdd gnd, ibias (DAC reference, 50 uA sourced into the
*        pin by the bias block), d0 d1 d2 d3 (trim code, CMOS levels at vdd; d3 is the MSB).
*
* Circuit: npn13G2 pair Q1/Q2, each collector capacitively cross-coupled to the other's base through
* cap_cmim and a damping rppd; cap_cmim C_E between the emitters; nMOS tail DACs at each emitter; collectors
* fed from vdd through lumped chokes (coil.sp, stated Q and SRF). Between the collectors the pair shows
*   Z = -2/gm - 1/(j w C_E),  C_eff = -C_E / (1 + a^2),  a = 2 w C_E / gm   (plan's trim note)
* with C_E taken with half the emitter nodes' capacitance to ground (the tails' drains). The tail current
* sets gm and so the trim: code 0 leaves a small -C, code 15 the largest.
* DAC (per side): an always-on offset of 1 unit and binary bits of 2, 4, 8, 16 units of the reference
* device (50 uA): I_side = 50 uA + code x 100 uA, 1.55 mA at code 15 (budget: <= 2 mA a side). The offset
* keeps the pair biased at code 0 (gm 2 mS: a ~ 4, C_eff ~ -C_E/17), so code 0 is the uncompensated band.
* Bits switch the unit gates (gate to the mirror line through an nMOS pass device, or to gnd through an
* nMOS pull-down, d_i and its complement from a kit inverter), so no switch sits in the tail's
* 0.19 V of headroom (emitter = vdd - Vbe at 1.14 V, -20 C).
.subckt ncap_core x y vdd gnd ibias d0 d1 d2 d3
* --- AC coupling to the windings: C_ac = 1.0 pF (26 um square), >= 3 |C_n| at the largest -C.
xcax c1 x cap_cmim w=26u l=26u
xcay c2 y cap_cmim w=26u l=26u
* --- chokes to vdd: 5 nH, Q 10 at 6 GHz, SRF 15 GHz (stated); 1.55 mA drops 31 mV across the 20 ohm.
*     A 3 nH choke loads P+ too much at 4 GHz (S11 -4 dB).
xl1 vdd c1 coil l=5n q=10 fq=6g srf=15g
xl2 vdd c2 coil l=5n q=10 fq=6g srf=15g
* --- the pair: Nx=2 (ikf 4.5 mA) keeps fT high at 0.15 to 1.65 mA.
xq1 c1 b1 e1 gnd npn13G2 Nx=2
xq2 c2 b2 e2 gnd npn13G2 Nx=2
* --- cross-coupling: 0.5 pF cmim (18 um square) and 540 ohm rppd in series; the R, with the base's
*     input capacitance, rolls the loop's gain off above the band. With 40 ohm the chokes' self-resonance
*     (15 GHz) and the pair oscillated: Rollett K = -8.8 at 26 GHz, code 15 (docs/design-notes.md).
xcx1 c1 xm1 cap_cmim w=18u l=18u
xrx1 xm1 b2 gnd rppd w=4u l=8u
xcx2 c2 xm2 cap_cmim w=18u l=18u
xrx2 xm2 b1 gnd rppd w=4u l=8u
* --- base bias: bases at vdd through 1.1 kohm rppd (base current 1.55 mA / beta ~ 3 uA drops 3 mV);
*     collectors sit 31 mV below, so Vbc stays near zero. The low base resistance is the other half of the
*     damping: 4 kohm left K below 1 above 20 GHz.
xrb1 vdd b1 gnd rppd w=0.5u l=1.9u
xrb2 vdd b2 gnd rppd w=0.5u l=1.9u
* --- emitter capacitor C_E = 216 fF (12 um square cmim); with the tails' drain capacitance the
*     differential emitter capacitance is ~ 0.3 pF. 150 fF lifted 10 GHz by only 0.85 dB at the flattest
*     code; 250 fF took S11 at 4 GHz above -8 dB at code 15.
xce e1 e2 cap_cmim w=12u l=12u
* --- DAC reference: diode nMOS, one unit (W/L = 5u/0.3u at 50 uA, Vov ~ 0.13 V for 0.19 V headroom).
xmr ibias ibias gnd gnd sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xcr ibias gnd cap_cmim w=10u l=10u
* --- offset: 1 unit a side, always on.
xmo1 e1 ibias gnd gnd sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xmo2 e2 ibias gnd gnd sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
* --- bit 0: 2 units a side
xi0 d0 d0b vdd gnd ncap_inv
xp0 ibias d0 g0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xn0 g0 d0b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xm01 e1 g0 gnd gnd sg13_lv_nmos w=10u l=0.3u ng=2 as=2.3e-12 ad=1.7e-12 ps=16e-6 pd=10.7e-6
xm02 e2 g0 gnd gnd sg13_lv_nmos w=10u l=0.3u ng=2 as=2.3e-12 ad=1.7e-12 ps=16e-6 pd=10.7e-6
* --- bit 1: 4 units a side
xi1 d1 d1b vdd gnd ncap_inv
xp1 ibias d1 g1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xn1 g1 d1b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xm11 e1 g1 gnd gnd sg13_lv_nmos w=20u l=0.3u ng=4 as=4e-12 ad=3.4e-12 ps=28e-6 pd=21e-6
xm12 e2 g1 gnd gnd sg13_lv_nmos w=20u l=0.3u ng=4 as=4e-12 ad=3.4e-12 ps=28e-6 pd=21e-6
* --- bit 2: 8 units a side
xi2 d2 d2b vdd gnd ncap_inv
xp2 ibias d2 g2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xn2 g2 d2b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xm21 e1 g2 gnd gnd sg13_lv_nmos w=40u l=0.3u ng=8 as=7.4e-12 ad=6.8e-12 ps=52e-6 pd=42e-6
xm22 e2 g2 gnd gnd sg13_lv_nmos w=40u l=0.3u ng=8 as=7.4e-12 ad=6.8e-12 ps=52e-6 pd=42e-6
* --- bit 3: 16 units a side
xi3 d3 d3b vdd gnd ncap_inv
xp3 ibias d3 g3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xn3 g3 d3b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xm31 e1 g3 gnd gnd sg13_lv_nmos w=80u l=0.3u ng=16 as=14e-12 ad=13.6e-12 ps=100e-6 pd=84e-6
xm32 e2 g3 gnd gnd sg13_lv_nmos w=80u l=0.3u ng=16 as=14e-12 ad=13.6e-12 ps=100e-6 pd=84e-6
.ends ncap_core

* ncap_inv: the bit inverter (minimum kit devices; it switches only at a code change).
.subckt ncap_inv a y vdd gnd
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
xmn y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
.ends ncap_inv
