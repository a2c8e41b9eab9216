.subckt detector outp outn detp detn test vdd gnd ibias

* TEST GATING
xmpi testb test vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.204p ps=1.78u pd=1.88u
xmni testb test gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.102p ps=1.18u pd=1.28u
xmnoff ibias testb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.17p ps=1.58u pd=1.68u    ; TEST low: nMOS mirror off
xmpoff pg test vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.17p ps=1.58u pd=1.68u       ; TEST low: pMOS mirror off

* NMOS MIRROR
* Units of 40u/4u at 20 uA: Vdsat near 0.15 V, because the rectifier emitters sit at 0.26 V at slow_cold.
xmn0 ibias ibias gnd gnd sg13_lv_nmos w=40u l=4u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u
xmntm e ibias gnd gnd sg13_lv_nmos w=40u l=4u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u
xmntr er ibias gnd gnd sg13_lv_nmos w=40u l=4u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u
xmnp pg ibias gnd gnd sg13_lv_nmos w=40u l=4u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u
xmnb vbb ibias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.36p ps=8.58u pd=8.68u    ; 2 uA

* BASE BIAS
xrbb vdd vbb gnd rhigh w=0.5u l=17u b=0    ; vbb = vdd - 0.1 V
xcbb vbb gnd cap_cmim w=20u l=20u

* TAP
xcsa outp a cap_cmim w=2.65u l=2.65u       ; 10.9 fF, k = 0.21 at tt
xcpa a gnd cap_cmim w=3u l=3u              ; 14 fF
xcsb outn b cap_cmim w=2.65u l=2.65u
xcpb b gnd cap_cmim w=3u l=3u

* replica taps, half of Cs from each output
xcsra1 outp ra cap_cmim w=1.86u l=1.86u
xcsra2 outn ra cap_cmim w=1.86u l=1.86u
xcpra ra gnd cap_cmim w=3u l=3u
xcsrb1 outp rb cap_cmim w=1.86u l=1.86u
xcsrb2 outn rb cap_cmim w=1.86u l=1.86u
xcprb rb gnd cap_cmim w=3u l=3u

* tap returns
* About 10 kohm: the emitter drags the base through Cbe, and the base then recovers with this RC, so it is
* kept near 0.6 ns. The high-pass corner it sets tilts the 4-to-10 GHz reading by under 0.01 dB.
xra a vbb gnd rhigh w=0.5u l=3.7u b=0
xrb b vbb gnd rhigh w=0.5u l=3.7u b=0
xrra ra vbb gnd rhigh w=0.5u l=3.7u b=0
xrrb rb vbb gnd rhigh w=0.5u l=3.7u b=0

* MAIN RECTIFIER
* Six single-emitter devices a base: the kit draws a 10 % area error per instance whatever Nx, so the
* offset falls only with the count, while their Cbe shares the tap with Cp.
xqa1 vdd a e gnd npn13G2 Nx=1
xqa2 vdd a e gnd npn13G2 Nx=1
xqa3 vdd a e gnd npn13G2 Nx=1
xqa4 vdd a e gnd npn13G2 Nx=1
xqa5 vdd a e gnd npn13G2 Nx=1
xqa6 vdd a e gnd npn13G2 Nx=1
xqb1 vdd b e gnd npn13G2 Nx=1
xqb2 vdd b e gnd npn13G2 Nx=1
xqb3 vdd b e gnd npn13G2 Nx=1
xqb4 vdd b e gnd npn13G2 Nx=1
xqb5 vdd b e gnd npn13G2 Nx=1
xqb6 vdd b e gnd npn13G2 Nx=1
xch e gnd cap_cmim w=11.5u l=11.5u         ; with the stage 1 gate, tau 0.45 ns

* REPLICA RECTIFIER
xqra1 vdd ra er gnd npn13G2 Nx=1
xqra2 vdd ra er gnd npn13G2 Nx=1
xqra3 vdd ra er gnd npn13G2 Nx=1
xqra4 vdd ra er gnd npn13G2 Nx=1
xqra5 vdd ra er gnd npn13G2 Nx=1
xqra6 vdd ra er gnd npn13G2 Nx=1
xqrb1 vdd rb er gnd npn13G2 Nx=1
xqrb2 vdd rb er gnd npn13G2 Nx=1
xqrb3 vdd rb er gnd npn13G2 Nx=1
xqrb4 vdd rb er gnd npn13G2 Nx=1
xqrb5 vdd rb er gnd npn13G2 Nx=1
xqrb6 vdd rb er gnd npn13G2 Nx=1
xchr er gnd cap_cmim w=11.5u l=11.5u

* PMOS REFERENCE
xmp0 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.36p ps=9.16u pd=8.68u    ; 20 uA unit

* STAGE 1
* Wells tied to the sources in every pMOS pair: no body effect, headroom at slow_hot.
xmp1t s1 pg vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.3p ad=5.1p ps=32.52u pd=32.04u    ; 75 uA
xmp1m o1m e s1 s1 sg13_lv_pmos w=40u l=0.5u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u           ; 0.7 mV offset for the pair
xmp1r o1r er s1 s1 sg13_lv_pmos w=40u l=0.5u ng=8 as=8p ad=6.8p ps=43.2u pd=42.72u
xr1m o1m gnd gnd rppd w=0.5u l=15.3u b=0    ; 0.32 V at tt
xr1r o1r gnd gnd rppd w=0.5u l=15.3u b=0

* STAGE 2
xmp2tm s2m pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u    ; 25 uA
xmp2tr s2r pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u
xrd2 s2m s2r gnd rppd w=0.5u l=1u b=0
xmp2m o2m o1m s2m s2m sg13_lv_pmos w=10u l=0.2u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u    ; small, for the stage 1 pole
xmp2r o2r o1r s2r s2r sg13_lv_pmos w=10u l=0.2u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u
xr2m o2m gnd gnd rppd w=0.5u l=23u b=0
xr2r o2r gnd gnd rppd w=0.5u l=23u b=0

* STAGE 3
* nMOS loads with their gates on the midpoint of rcm: diodes for the common mode, current sources for the
* difference. The load resistors carry no DC, so the output swings about 0.4 V a side with the offset.
xmp3tm s3m pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.68p ad=2.72p ps=17.84u pd=17.36u    ; 40 uA
xmp3tr s3r pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.68p ad=2.72p ps=17.84u pd=17.36u
xrd3 s3m s3r gnd rppd w=0.5u l=6u b=0      ; linear over the offset at stage 3
xmp3m detn o2m s3m s3m sg13_lv_pmos w=10u l=0.3u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u
xmp3r detp o2r s3r s3r sg13_lv_pmos w=10u l=0.3u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u
xmn3m detn cmg gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u    ; output common mode 0.4 V
xmn3r detp cmg gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.7p ps=11.16u pd=10.68u
xrcm detn cmg gnd rppd w=0.5u l=90u b=0
xrcr detp cmg gnd rppd w=0.5u l=90u b=0

.ends detector
