.subckt bias vdd gnd i_lna i_dac i_det test en

* EN (CMOS, high is on)
* enb and eni are the pin inverted and restored; EN low holds the core, the start-up and every output off.
xmei_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmei_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmeo_p eni enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmeo_n eni enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CONSTANT-GM CORE
* Q1 is eight unit emitters and Q2 sixty-four, each its own instance, so the 1:8 area ratio averages the
* kit's per-instance area mismatch (1.8 % of current at one sigma, against 5 % with single instances).
xq1_1 nb nb gnd gnd npn13G2 Nx=1
xq1_2 nb nb gnd gnd npn13G2 Nx=1
xq1_3 nb nb gnd gnd npn13G2 Nx=1
xq1_4 nb nb gnd gnd npn13G2 Nx=1
xq1_5 nb nb gnd gnd npn13G2 Nx=1
xq1_6 nb nb gnd gnd npn13G2 Nx=1
xq1_7 nb nb gnd gnd npn13G2 Nx=1
xq1_8 nb nb gnd gnd npn13G2 Nx=1

xq2_01 pg nb ne gnd npn13G2 Nx=1
xq2_02 pg nb ne gnd npn13G2 Nx=1
xq2_03 pg nb ne gnd npn13G2 Nx=1
xq2_04 pg nb ne gnd npn13G2 Nx=1
xq2_05 pg nb ne gnd npn13G2 Nx=1
xq2_06 pg nb ne gnd npn13G2 Nx=1
xq2_07 pg nb ne gnd npn13G2 Nx=1
xq2_08 pg nb ne gnd npn13G2 Nx=1
xq2_09 pg nb ne gnd npn13G2 Nx=1
xq2_10 pg nb ne gnd npn13G2 Nx=1
xq2_11 pg nb ne gnd npn13G2 Nx=1
xq2_12 pg nb ne gnd npn13G2 Nx=1
xq2_13 pg nb ne gnd npn13G2 Nx=1
xq2_14 pg nb ne gnd npn13G2 Nx=1
xq2_15 pg nb ne gnd npn13G2 Nx=1
xq2_16 pg nb ne gnd npn13G2 Nx=1
xq2_17 pg nb ne gnd npn13G2 Nx=1
xq2_18 pg nb ne gnd npn13G2 Nx=1
xq2_19 pg nb ne gnd npn13G2 Nx=1
xq2_20 pg nb ne gnd npn13G2 Nx=1
xq2_21 pg nb ne gnd npn13G2 Nx=1
xq2_22 pg nb ne gnd npn13G2 Nx=1
xq2_23 pg nb ne gnd npn13G2 Nx=1
xq2_24 pg nb ne gnd npn13G2 Nx=1
xq2_25 pg nb ne gnd npn13G2 Nx=1
xq2_26 pg nb ne gnd npn13G2 Nx=1
xq2_27 pg nb ne gnd npn13G2 Nx=1
xq2_28 pg nb ne gnd npn13G2 Nx=1
xq2_29 pg nb ne gnd npn13G2 Nx=1
xq2_30 pg nb ne gnd npn13G2 Nx=1
xq2_31 pg nb ne gnd npn13G2 Nx=1
xq2_32 pg nb ne gnd npn13G2 Nx=1
xq2_33 pg nb ne gnd npn13G2 Nx=1
xq2_34 pg nb ne gnd npn13G2 Nx=1
xq2_35 pg nb ne gnd npn13G2 Nx=1
xq2_36 pg nb ne gnd npn13G2 Nx=1
xq2_37 pg nb ne gnd npn13G2 Nx=1
xq2_38 pg nb ne gnd npn13G2 Nx=1
xq2_39 pg nb ne gnd npn13G2 Nx=1
xq2_40 pg nb ne gnd npn13G2 Nx=1
xq2_41 pg nb ne gnd npn13G2 Nx=1
xq2_42 pg nb ne gnd npn13G2 Nx=1
xq2_43 pg nb ne gnd npn13G2 Nx=1
xq2_44 pg nb ne gnd npn13G2 Nx=1
xq2_45 pg nb ne gnd npn13G2 Nx=1
xq2_46 pg nb ne gnd npn13G2 Nx=1
xq2_47 pg nb ne gnd npn13G2 Nx=1
xq2_48 pg nb ne gnd npn13G2 Nx=1
xq2_49 pg nb ne gnd npn13G2 Nx=1
xq2_50 pg nb ne gnd npn13G2 Nx=1
xq2_51 pg nb ne gnd npn13G2 Nx=1
xq2_52 pg nb ne gnd npn13G2 Nx=1
xq2_53 pg nb ne gnd npn13G2 Nx=1
xq2_54 pg nb ne gnd npn13G2 Nx=1
xq2_55 pg nb ne gnd npn13G2 Nx=1
xq2_56 pg nb ne gnd npn13G2 Nx=1
xq2_57 pg nb ne gnd npn13G2 Nx=1
xq2_58 pg nb ne gnd npn13G2 Nx=1
xq2_59 pg nb ne gnd npn13G2 Nx=1
xq2_60 pg nb ne gnd npn13G2 Nx=1
xq2_61 pg nb ne gnd npn13G2 Nx=1
xq2_62 pg nb ne gnd npn13G2 Nx=1
xq2_63 pg nb ne gnd npn13G2 Nx=1
xq2_64 pg nb ne gnd npn13G2 Nx=1

xrref ne gnd gnd rppd w=15u l=21.15u b=0    ; fifteen 10 uA units side by side, 150 uA at tt

* PMOS MIRROR
* A unit is 10u/0.5u (two 5 um fingers) at 10 uA. The gate line pg carries every output, so the wake-up
* is set by its capacitance against the core's current: at 2 um length and a 10 uA core it took microseconds.
* Half-micron units cut the gate area sixteen-fold (5.7 pF of gates on pg at tt, against 93 pF), and the
* core runs fifteen units a side (0.36 mW), so pg slews at 150 uA and more and settles with the diode's
* 2.2 mS (operating point, tt).
xmp1 nb pg vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u    ; 15 units
xmp2 pg pg vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u

* OUTPUTS
* No cascodes: the stage's replica sits 0.27 V below vdd at slow_cold, too little for two devices. The short
* length costs 3.9 % of i_lna at slow_cold against the 2 um mirror (its drain sits lower than the
* reference's; operating point with stand-in loads), 0.4 % at tt.
xmlna i_lna pg vdd vdd sg13_lv_pmos w=1470u l=0.5u ng=294 as=280.8p ad=279.3p ps=1592.3u pd=1581.7u    ; 147 units, 7 replica units at 210 uA
xmdac i_dac pg vdd vdd sg13_lv_pmos w=90u l=0.5u ng=18 as=18.6p ad=17.1p ps=107.44u pd=96.84u    ; 9 units, 90 uA
xmdet ndet pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 2 units

* test switch
xmsw i_det testb ndet vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; under 10 mV at 20 uA
xmti_p testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmti_n testb test gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-DOWN
* EN low lifts pg to vdd (every mirror off), holds nb at ground (the core off) and grounds the stage's and
* the DAC's reference lines, so neither the stage nor the NCAP's tail carries subthreshold current.
xmpu pg eni vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnbd nb enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlnad i_lna enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdacd i_dac enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* The start-up senses the mirror's current, not a voltage on nb, because nb can sit below the core's
* turn-on Vbe during the ramp. xmss (one mirror unit) lifts sx against the weak pull-down xmsd as soon as
* the mirror conducts a few percent of its current; two inverters square sx into sxb and sxk, which end
* the kicks. EN low clears sx (xmsc), so every EN rise starts with the kicks on whatever state the last
* EN-low left: without the clear, sx still reads 'running' after 20 ns low, and the wake from there took
* 67.7 ns instead of 32.7 ns at tt (wake bench). Every kick is in series with a switch on enb, so EN low
* draws no current through them.
xmss sx pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; one unit, 10 uA when running
xmsd sx vdd gnd gnd sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak pull-down, well below MSS
xmsc sx enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; clear on EN low
xmsb1_p sxb sx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; small gate on sx
xmsb1_n sxb sx gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb2_p sxk sxb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb2_n sxk sxb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core kick: lifts nb to the running Vbe within 2 ns
xmse ks enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsk nb sxk ks vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate-line boost: thirty-two emitters on nb with grounded emitters carry four times Q1's (the kick's)
* current and pull pg down beside Q2 until the mirror conducts; then xmqb opens their emitters. Their
* matching does not matter, so they are four Nx=8 instances.
xqb1 pg nb qbe gnd npn13G2 Nx=8
xqb2 pg nb qbe gnd npn13G2 Nx=8
xqb3 pg nb qbe gnd npn13G2 Nx=8
xqb4 pg nb qbe gnd npn13G2 Nx=8
xmqb qbe sxb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage kick: charges the stage's replica line and, through its 2 kohm base resistors, the bases and
* their DC blocks, while pg slews
xmlke lk enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmlk i_lna sxk lk vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* DAC kick: precharges the NCAP's reference line while pg slews (about 5 pF by hand: 648 um² of tail
* gates and the 0.6 pF filter capacitor)
xmdke dk enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdk i_dac sxk dk vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends bias
