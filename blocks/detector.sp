* detector: TEST-enabled differential power detector on the LNA output (ulu-span).
* Ports: outp outn detp detn test vdd gnd ibias
*
* Reads V(OUTP) - V(OUTN) only. V(DETP,DETN) less its tone-off value is proportional to the mean square of
* the differential output: D = 10 log10(V_on - V_off) (model/trim.py, law_db) follows S21 in dB.
*
* Signal path
*   tap      series cap_cmim from each output to a tap node, shunt cap_cmim to ground: a frequency-flat
*            capacitive divider, k = Cs / (Cs + Cp + C_base) ~ 0.21, so that the per-base amplitude
*            x = k A / (2 Vt) stays <= 0.5 at the strongest corner (A = 90 mV peak differential, fast_cold,
*            -20 C, Vt = 21.8 mV): the law Vt ln I0(x) = Vt x^2/4 (1 - x^2/16) then errs <= 0.05 dB for a 2:1
*            amplitude pair, less as the two tones approach equal.  The load on OUTP/OUTN is only these
*            capacitors (~16 fF a side), in both TEST states.
*   rectify  two npn13G2 followers per tap (main), joined emitters on a hold cap and a 20 uA tail: the joined
*            emitter rises by Vt ln I0(x) with the differential tone; the hold time constant
*            tau = Ch Vt / I_tail ~ 0.6 ns sets settling (0.02 dB in ~5.4 tau) and the 2f ripple (~2 %).
*   replica  the same rectifier, whose two bases are each tapped by Cs/2 from OUTP and Cs/2 from OUTN: it sees
*            the common mode with the same ratio k and no differential.  A follower pair with a held emitter
*            rectifies common mode four times as strongly per volt^2 as the difference
*            (<e^(c/Vt) cosh(d/2Vt)>); subtracting this replica removes the common-mode term, to the tap
*            caps' matching, and also cancels supply, temperature and bias drift of the rectifier.
*   buffer   two pMOS differential stages (the rectifier's emitters sit at 0.25 to 0.5 V): stage 1 gain ~5,
*            stage 2 source-degenerated, gain ~3.5; DETP rises with the tone.  Total differential gain ~17.
*            The degeneration keeps stage 2 linear over the mismatch offset (rectifier area sigma 10 % per
*            instance in the kit, ~1.8 mV input offset sigma) plus the largest reading, so the tone-off
*            subtraction removes the offset without changing the law.
* Bias: ibias = 20 uA from the bias block when TEST is high (0 when low) into the nMOS diode MN0; nMOS and
* pMOS mirrors set every current.  TEST low: an inverter drives pull-offs on both mirror gates, so the block
* draws leakage only; the tap capacitors stay as they are.
* Supply with TEST high: 20 uA x (2 rectifier + 0.1 base bias + 1 pMOS reference + 5 + 5) ~ 0.26 mA.

.subckt detector outp outn detp detn test vdd gnd ibias

* ---- TEST gating ---------------------------------------------------------------------------------------
* inverter, minimum-size logic
XMPI testb test vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI testb test gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* TEST low: hold the nMOS mirror gate at ground and the pMOS mirror gate at vdd (no floating mirror)
XMNOFF ibias testb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPOFF pg test vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- nMOS mirror (unit: w=10u l=1u carries 20 uA in weak inversion, Vdsat ~0.1 V: the rectifier tails run
* with only 0.25 V at slow_cold) -----------------------------------------------------------------------------
XMN0 ibias ibias gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
* rectifier tails, 20 uA each, main and replica drawn alike
XMNTM e ibias gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
XMNTR er ibias gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
* pMOS reference, 20 uA
XMNP pg ibias gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
* base bias sink, 2 uA (w/l one tenth of the unit)
XMNB vbb ibias gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- base bias: vbb = vdd - 2 uA x 50 k = vdd - 0.1 V, so the rectifier emitters (vbb - Vbe) stay low
* enough for the stage-1 pMOS pair and high enough (>= 0.25 V) for the tails; decoupled so the tap
* resistors return to an AC ground -------------------------------------------------------------------------
XRBB vdd vbb gnd rhigh w=0.5u l=17u b=0
XCBB vbb gnd cap_cmim w=20u l=20u

* ---- tap: Cs = 10 fF (2.58 um square), Cp = 30 fF; k ~ 10/(10+30+6 base) ~ 0.21 -------------------------
XCSA outp a cap_cmim w=2.58u l=2.58u
XCPA a gnd cap_cmim w=4.47u l=4.47u
XCSB outn b cap_cmim w=2.58u l=2.58u
XCPB b gnd cap_cmim w=4.47u l=4.47u
* replica taps: Cs/2 from each output into each replica base (common mode only, same k)
XCSRA1 outp ra cap_cmim w=1.826u l=1.826u
XCSRA2 outn ra cap_cmim w=1.826u l=1.826u
XCPRA ra gnd cap_cmim w=4.47u l=4.47u
XCSRB1 outp rb cap_cmim w=1.826u l=1.826u
XCSRB2 outn rb cap_cmim w=1.826u l=1.826u
XCPRB rb gnd cap_cmim w=4.47u l=4.47u
* tap DC returns, 50 k rhigh: corner with the ~46 fF node ~70 MHz, base current drop ~0.6 mV (same in the
* replica)
XRA a vbb gnd rhigh w=0.5u l=17u b=0
XRB b vbb gnd rhigh w=0.5u l=17u b=0
XRRA ra vbb gnd rhigh w=0.5u l=17u b=0
XRRB rb vbb gnd rhigh w=0.5u l=17u b=0

* ---- rectifiers: two Nx=1 instances per base (kit mismatch is 10 % area per instance: two halve the
* offset variance), 5 uA each; hold cap 0.55 pF: tau = Ch Vt / I = 0.55p x 25.9m / 20u ~ 0.7 ns at 27 C --
XQA1 vdd a e gnd npn13G2 Nx=1
XQA2 vdd a e gnd npn13G2 Nx=1
XQB1 vdd b e gnd npn13G2 Nx=1
XQB2 vdd b e gnd npn13G2 Nx=1
XCH e gnd cap_cmim w=19.1u l=19.1u
XQRA1 vdd ra er gnd npn13G2 Nx=1
XQRA2 vdd ra er gnd npn13G2 Nx=1
XQRB1 vdd rb er gnd npn13G2 Nx=1
XQRB2 vdd rb er gnd npn13G2 Nx=1
XCHR er gnd cap_cmim w=19.1u l=19.1u

* ---- pMOS reference: 20 uA diode -------------------------------------------------------------------------
XMP0 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* ---- stage 1: pMOS pair, 50 uA a side; wells tied to the common source (lower |Vt|, headroom at
* slow_cold); w/l 40/0.3 near weak inversion, gm ~1 mS; R1 = 5 k: gain ~5, output ~0.25 V --------------
XMP1T s1 pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=6.8p ad=6.8p ps=48u pd=48u
XMP1M o1m e s1 s1 sg13_lv_pmos w=40u l=0.3u ng=8 as=6.8p ad=6.8p ps=48u pd=48u
XMP1R o1r er s1 s1 sg13_lv_pmos w=40u l=0.3u ng=8 as=6.8p ad=6.8p ps=48u pd=48u
XR1M o1m gnd gnd rppd w=1u l=18u b=0
XR1R o1r gnd gnd rppd w=1u l=18u b=0

* ---- stage 2: pMOS pair, 50 uA a side from two tails, degeneration 2 k between the sources (gm_eff ~
* gm/2); R2 = 7 k: gain ~3.5; DETP is the side driven by the main rectifier (two inversions: rises) ------
XMP2TM s2m pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=3.4p ad=3.4p ps=24u pd=24u
XMP2TR s2r pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=3.4p ad=3.4p ps=24u pd=24u
XRDEG s2m s2r gnd rppd w=1u l=7.2u b=0
XMP2M detp o1m s2m s2m sg13_lv_pmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XMP2R detn o1r s2r s2r sg13_lv_pmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XR2M detp gnd gnd rppd w=1u l=25u b=0
XR2R detn gnd gnd rppd w=1u l=25u b=0

.ends detector
