* lna_stage
.subckt lna_stage inp inn outp outn vdd gnd ibias fbp fbqp fbn fbqn lp ln
* The four coils (feedback, fbp to fbqp and fbn to fbqn; loads, lp to outp and ln to outn) sit in the top
* level: the kit has no inductor model, so the drawn cell gives a port at each coil end.

* INPUT PAIR
* Thirty unit emitters a side keep the emitter resistance near 1 ohm, so gm_eff stays near 0.18 S at 6.3 mA.
* The kit draws each instance's emitter area on its own, whatever its Nx, so unit instances average the
* mismatch. Sixty emitters a side halve the base-resistance noise but double Cbe, and the top of the band
* is lost.
xq1_01 outp inp gnd gnd npn13G2 Nx=1
xq1_02 outp inp gnd gnd npn13G2 Nx=1
xq1_03 outp inp gnd gnd npn13G2 Nx=1
xq1_04 outp inp gnd gnd npn13G2 Nx=1
xq1_05 outp inp gnd gnd npn13G2 Nx=1
xq1_06 outp inp gnd gnd npn13G2 Nx=1
xq1_07 outp inp gnd gnd npn13G2 Nx=1
xq1_08 outp inp gnd gnd npn13G2 Nx=1
xq1_09 outp inp gnd gnd npn13G2 Nx=1
xq1_10 outp inp gnd gnd npn13G2 Nx=1
xq1_11 outp inp gnd gnd npn13G2 Nx=1
xq1_12 outp inp gnd gnd npn13G2 Nx=1
xq1_13 outp inp gnd gnd npn13G2 Nx=1
xq1_14 outp inp gnd gnd npn13G2 Nx=1
xq1_15 outp inp gnd gnd npn13G2 Nx=1
xq1_16 outp inp gnd gnd npn13G2 Nx=1
xq1_17 outp inp gnd gnd npn13G2 Nx=1
xq1_18 outp inp gnd gnd npn13G2 Nx=1
xq1_19 outp inp gnd gnd npn13G2 Nx=1
xq1_20 outp inp gnd gnd npn13G2 Nx=1
xq1_21 outp inp gnd gnd npn13G2 Nx=1
xq1_22 outp inp gnd gnd npn13G2 Nx=1
xq1_23 outp inp gnd gnd npn13G2 Nx=1
xq1_24 outp inp gnd gnd npn13G2 Nx=1
xq1_25 outp inp gnd gnd npn13G2 Nx=1
xq1_26 outp inp gnd gnd npn13G2 Nx=1
xq1_27 outp inp gnd gnd npn13G2 Nx=1
xq1_28 outp inp gnd gnd npn13G2 Nx=1
xq1_29 outp inp gnd gnd npn13G2 Nx=1
xq1_30 outp inp gnd gnd npn13G2 Nx=1

xq2_01 outn inn gnd gnd npn13G2 Nx=1
xq2_02 outn inn gnd gnd npn13G2 Nx=1
xq2_03 outn inn gnd gnd npn13G2 Nx=1
xq2_04 outn inn gnd gnd npn13G2 Nx=1
xq2_05 outn inn gnd gnd npn13G2 Nx=1
xq2_06 outn inn gnd gnd npn13G2 Nx=1
xq2_07 outn inn gnd gnd npn13G2 Nx=1
xq2_08 outn inn gnd gnd npn13G2 Nx=1
xq2_09 outn inn gnd gnd npn13G2 Nx=1
xq2_10 outn inn gnd gnd npn13G2 Nx=1
xq2_11 outn inn gnd gnd npn13G2 Nx=1
xq2_12 outn inn gnd gnd npn13G2 Nx=1
xq2_13 outn inn gnd gnd npn13G2 Nx=1
xq2_14 outn inn gnd gnd npn13G2 Nx=1
xq2_15 outn inn gnd gnd npn13G2 Nx=1
xq2_16 outn inn gnd gnd npn13G2 Nx=1
xq2_17 outn inn gnd gnd npn13G2 Nx=1
xq2_18 outn inn gnd gnd npn13G2 Nx=1
xq2_19 outn inn gnd gnd npn13G2 Nx=1
xq2_20 outn inn gnd gnd npn13G2 Nx=1
xq2_21 outn inn gnd gnd npn13G2 Nx=1
xq2_22 outn inn gnd gnd npn13G2 Nx=1
xq2_23 outn inn gnd gnd npn13G2 Nx=1
xq2_24 outn inn gnd gnd npn13G2 Nx=1
xq2_25 outn inn gnd gnd npn13G2 Nx=1
xq2_26 outn inn gnd gnd npn13G2 Nx=1
xq2_27 outn inn gnd gnd npn13G2 Nx=1
xq2_28 outn inn gnd gnd npn13G2 Nx=1
xq2_29 outn inn gnd gnd npn13G2 Nx=1
xq2_30 outn inn gnd gnd npn13G2 Nx=1

* SHUNT FEEDBACK
* RF, then the feedback coil (top level, fbp to fbqp), then the DC block to the base.
xrfp outp fbp gnd rppd w=4u l=4.2u                    ; RF 290 ohm, noise against the input match
xcfp fbqp inp cap_cmim w=35.4u l=35.4u                ; 1.9 pF, DC block
xrfn outn fbn gnd rppd w=4u l=4.2u
xcfn fbqn inn cap_cmim w=35.4u l=35.4u

* LOADS
* The load resistor to vdd, then the load coil (top level, lp to outp).
xrlp vdd lp gnd rppd w=20u l=0.5u                     ; 10 ohm, 65 mV at 6.5 mA
xrln vdd ln gnd rppd w=20u l=0.5u

* REPLICA BIAS
* Seven unit emitters at the mains' current density, 210 uA each. The base resistor is 30/7 RB, so the
* base-current drops match and a side carries 30/7 ibias less the mains' base current.
xqr1 ibias br gnd gnd npn13G2 Nx=1
xqr2 ibias br gnd gnd npn13G2 Nx=1
xqr3 ibias br gnd gnd npn13G2 Nx=1
xqr4 ibias br gnd gnd npn13G2 Nx=1
xqr5 ibias br gnd gnd npn13G2 Nx=1
xqr6 ibias br gnd gnd npn13G2 Nx=1
xqr7 ibias br gnd gnd npn13G2 Nx=1
xrbr ibias br gnd rppd w=0.5u l=16.4u                  ; 8.6 kohm
xrbp ibias inp gnd rppd w=1u l=7.4u                   ; 2 kohm, 3 % of the source's noise current
xrbn ibias inn gnd rppd w=1u l=7.4u
xcb ibias gnd cap_cmim w=20u l=20u                    ; AC ground for RB
.ends lna_stage
