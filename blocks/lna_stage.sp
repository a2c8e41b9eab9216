* lna_stage
.subckt lna_stage inp inn outp outn vdd gnd ibias

* INPUT PAIR
* Three Nx=10 a side keep the emitter resistance near 1 ohm, so gm_eff stays near 0.2 S at 6.5 mA.
* Sixty emitters a side halve the base-resistance noise but double Cbe, and the top of the band is lost.
xq1a outp inp gnd gnd npn13G2 Nx=10
xq1b outp inp gnd gnd npn13G2 Nx=10
xq1c outp inp gnd gnd npn13G2 Nx=10
xq2a outn inn gnd gnd npn13G2 Nx=10
xq2b outn inn gnd gnd npn13G2 Nx=10
xq2c outn inn gnd gnd npn13G2 Nx=10

* SHUNT FEEDBACK
* The coil in series with RF weakens the feedback toward 10 GHz and so cancels the input pole of the
* pair's Miller capacitance. A larger coil would make the stage rise across the band, so it is held
* where the stage alone is flat within 0.5 dB at tt.
xrfp outp fbp gnd rppd w=4u l=4.2u                    ; RF 290 ohm, noise against the input match
xlfp fbp fbqp coil l=2.3n q=12 fq=6g srf=27g rdc=1
xcfp fbqp inp cap_cmim w=35.4u l=35.4u                ; 1.9 pF, DC block
xrfn outn fbn gnd rppd w=4u l=4.2u
xlfn fbn fbqn coil l=2.3n q=12 fq=6g srf=27g rdc=1
xcfn fbqn inn cap_cmim w=35.4u l=35.4u

* LOADS
xrlp vdd lp gnd rppd w=20u l=0.5u                     ; 10 ohm, 65 mV at 6.5 mA
xllp lp outp coil l=5n q=12 fq=6g srf=21g rdc=2
xrln vdd ln gnd rppd w=20u l=0.5u
xlln ln outn coil l=5n q=12 fq=6g srf=21g rdc=2

* REPLICA BIAS
* The replica runs at the mains' current density and its base resistor is 30 RB, so the base-current
* drops match and a side carries 30 ibias less the mains' base current.
xqr ibias br gnd gnd npn13G2 Nx=1
xrbr ibias br gnd rppd w=0.5u l=115u                  ; 60 kohm
xrbp ibias inp gnd rppd w=1u l=7.4u                   ; 2 kohm, 3 % of the source's noise current
xrbn ibias inn gnd rppd w=1u l=7.4u
xcb ibias gnd cap_cmim w=20u l=20u                    ; AC ground for RB
.ends lna_stage
