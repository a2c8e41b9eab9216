* lna_stage: differential common-emitter pair with resistive shunt feedback and shunt-peaked loads.
* Ports: inp inn (bases, from the balun's secondary), outp outn (collectors, to the 100 ohm load),
*        vdd gnd, ibias (bias current sourced into the pin by the bias block, 230 uA at tt).
*
* Gain chain (tt, 1.2 V): each side is three npn13G2 Nx=10 in parallel (30 emitter units), 6.3 mA a side.
*   gm = Ic/Vt = 0.24 S; emitter resistance 7.13*4/Nx/3 = 0.95 ohm, so gm_eff = gm/(1 + gm RE) = 0.20 S.
*   The band load per side is the coil (3.5 nH: 88 ohm at 4 GHz, 220 ohm at 10 GHz) in parallel with the
*   50 ohm half of the next stage's 100 ohm input, so Av ~ gm_eff * 35 to 45 ohm ~ 16 to 18 dB with the
*   feedback's loss. The coil is sized so that at code 0 the band tilts down ~0.4 dB from 4 to 10 GHz and
*   the NCAP's trim range lifts the top (a 2.5 nH coil left no droop for the trim to take out).
* Match: Rin per side ~ (RF + RLoad)/(1 + gm_eff RLoad) ~ 35 ohm, so Rin,diff ~ 70 ohm for the 1:1 balun.
* Bias: a replica (one npn13G2 Nx=1, 1/30 of a side) carries ibias; the bases take its Vbe through RB,
*   the replica's base through 30 RB, so the base-current drops match (same current density). The mains'
*   base current (2 x 6.3 mA / beta) is drawn from ibias, so the side current is 30 ibias (1 - 60/beta).
.subckt lna_stage inp inn outp outn vdd gnd ibias
* --- input devices: 3 x Nx=10 a side (R1 of the plan's review: one Nx=10 has RE = 2.85 ohm, too much)
xq1a outp inp gnd gnd npn13G2 Nx=10
xq1b outp inp gnd gnd npn13G2 Nx=10
xq1c outp inp gnd gnd npn13G2 Nx=10
xq2a outn inn gnd gnd npn13G2 Nx=10
xq2b outn inn gnd gnd npn13G2 Nx=10
xq2c outn inn gnd gnd npn13G2 Nx=10
* --- shunt feedback: RF sets the input match; CF (1.6 pF cmim, 7 ohm at 14 GHz... -j17 ohm at 6 GHz) blocks DC
*     so the bases keep the replica's bias.
xrfp outp fbp gnd rppd w=4u l=3.6u
xcfp fbp inp cap_cmim w=32u l=32u
xrfn outn fbn gnd rppd w=4u l=3.6u
xcfn fbn inn cap_cmim w=32u l=32u
* --- shunt-peaked loads: small series R (rppd, 10 um wide: ~12 ohm, 76 mV at 6.3 mA) and the peaking coil.
xrlp vdd lp gnd rppd w=10u l=0.2u
xllp lp outp coil l=3.5n q=12 fq=6g srf=25g
xrln vdd ln gnd rppd w=10u l=0.2u
xlln ln outn coil l=3.5n q=12 fq=6g srf=25g
* --- replica bias: Nx=1 npn at the mains' current density; RB = 2 kohm to each base (its noise current is
*     3 % of the ~35 ohm source's), 30 RB = 60 kohm in the replica's base.
xqr ibias br gnd gnd npn13G2 Nx=1
xrbr ibias br gnd rppd w=0.5u l=115u
xrbp ibias inp gnd rppd w=1u l=7.4u
xrbn ibias inn gnd rppd w=1u l=7.4u
* --- decoupling of the bias line so the RB pair sees an AC ground
xcb ibias gnd cap_cmim w=20u l=20u
.ends lna_stage
