* ncap_core
.subckt ncap_core x y c1 c2 e1 e2 t vdd gnd ibias d0 d1 d2 d3

* AC COUPLING
xcax x c1 cap_cmim w=25.8u l=25.8u                 ; 1.0 pF
xcay y c2 cap_cmim w=25.8u l=25.8u

* CHOKE DAMPING
* The chokes sit in the top level, vdd to c1 and c2. A parallel resistor on each damps its own resonance.
xrp1 vdd c1 gnd rppd w=1u l=11.4u                  ; 3 kohm
xrp2 vdd c2 gnd rppd w=1u l=11.4u

* CROSS-COUPLED PAIR
* Nx=3 keeps the collectors' own capacitance, which loads P+ and S+ at code 0, low at 1 mA a side.
xq1 c1 b1 e1 gnd npn13G2 Nx=3
xq2 c2 b2 e2 gnd npn13G2 Nx=3
xcx1 c1 b2 cap_cmim w=18.26u l=18.26u              ; 0.5 pF, as good as 1 pF in the sweep
xcx2 c2 b1 cap_cmim w=18.26u l=18.26u
xrb1 vdd b1 gnd rppd w=0.5u l=19.4u                ; 10 kohm
xrb2 vdd b2 gnd rppd w=0.5u l=19.4u

* EMITTER CAPACITOR
* At the top code a = 2 w C_E / gm is about 0.17 at 10 GHz. A larger C_E gives more -C in the band
* but more negative conductance just above the band, which the input damper no longer holds at fast_cold.
* Two anti-parallel halves, so e1 and e2 each see one top plate.
xcea e1 e2 cap_cmim w=5.77u l=5.77u                ; 50 fF
xceb e2 e1 cap_cmim w=5.77u l=5.77u

* TAIL BYPASS
* The emitter coils (top level, e1 and e2 to t) keep the tail's noise off the emitters. One tail feeds
* both coils, so t is a virtual ground for the pair and no bypass resonance reaches it.
xct t gnd cap_cmim w=51.6u l=51.6u                 ; 4 pF

* DAC REFERENCE
* One unit is a 4 um / 1 um finger, 22.5 uA at tt from a 90 uA reference. The tail carries 8 units and
* 10, 20, 40 and 80 for d0 to d3, 0.18 to 3.6 mA for the pair. The extracted cell needed the 3.6 mA to
* keep the band flat at slow_hot; at 2 mA its wiring left 2.14 dB of ripple there.
xmr ibias ibias gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcr ibias gnd cap_cmim w=20u l=20u

* OFFSET
xmo t ibias gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* BIT SWITCHES
* The switches sit in the gate lines, because the tail has about 0.25 V at slow_cold, code 15.
xi0 d0 d0b vdd gnd ncap_inv
xp0 ibias d0 g0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0 g0 d0b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1 d1 d1b vdd gnd ncap_inv
xp1 ibias d1 g1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 g1 d1b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2 d2 d2b vdd gnd ncap_inv
xp2 ibias d2 g2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 g2 d2b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3 d3 d3b vdd gnd ncap_inv
xp3 ibias d3 g3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 g3 d3b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL BITS
xm0 t g0 gnd gnd sg13_lv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xm1 t g1 gnd gnd sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xm2 t g2 gnd gnd sg13_lv_nmos w=160u l=1u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xm3 t g3 gnd gnd sg13_lv_nmos w=320u l=1u ng=80 as=62p ad=60.8p ps=359u pd=350.4u
.ends ncap_core

.subckt ncap_inv a y vdd gnd
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ncap_inv
