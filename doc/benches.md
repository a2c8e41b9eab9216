# Benches

Every bench in benches/ is a plain ngspice deck or a Python command bench. The decks below print each figure
as "name = number", and the sign-off tool judges every printed name that a row names. Hand runs take the
kit's typical sections from hand_tt.sp. The sign-off tool drops those lines and the deck's own copies of the
blocks, and loads the corner's sections, temperature and cells instead. Its ncap_core is the extracted
layout (build/netlist/ncap_core.spice), while a hand run takes blocks/ncap_core.sp. Run from another folder, a deck
must be given by its absolute path, because its includes are relative to benches/.

| bench | what it runs | what it prints | row |
|---|---|---|---|
| gain | .ac at 5.9, 6.0 and 6.1 GHz, code 8, TEST low, then again with the output shorted | s21_6g_db, av_db, gm_eff | function, function_tt |
| kick | transient to 11 ns, trap, 1 ps step, code 15, TEST low | pp_early_v, pp_late_v, decay_ratio | kick |
| power | 1 us transient at code 15, TEST low, then TEST high | power_mw, power_test_mw | power, power_budget (power_mw) |
| band | .ac over the band grid (61 points, 4 to 10 GHz), code 15, TEST low | s21_min_c15_db, s21_max_c15_db, s21_ripple_c15_db | s21_min_mismatch_slow_hot (s21_min_c15_db) |
| powerdown | EN falls at 10 ns from the running state; a 20 us transient (10 ns steps), TEST low and high, codes 0 and 15, the supply current averaged over 19 to 20 us | idd_off_test{T}_code{C}_ua, idd_off_ua (the worst) | powerdown_current, powerdown_current_tt |
| startup | the bias block alone, a free and a forced 30 us power-up | start_ratio, i_ref_ua, startup_branch_ua, startup_kick_ua, i_lna_ua, i_det_ua, idd_ua | startup, startup_branch |
| balun | .sp of the input coil, C_in, the input damper and the balun, 4 to 10 GHz, 61 points | s11_4g_db, s11_6g_db, s11_10g_db, s11_band_max_db | none |
| res_noise | .op and four .noise runs at 1 MHz | ideal_noise_ratio, rppd/rsil/rhigh_noise_ratio, rppd/rsil/rhigh_ohm | none |
| xfmr_3port | .sp of the balun alone, 1 to 30 GHz in 0.1 GHz steps | cint_4g_ff, cint_10g_ff, cint_30g_ff, cint_zeros, cint_zero_first_ghz, cint_zero_last_ghz | none |
| stage_4port | .op and .sp of the stage, 1 to 30 GHz in 0.1 GHz steps | v(inp), v(inn), v(outp), v(outn), v(i_lna), i(vdd) | none |

The command benches (trimmed, held, noise_split, stability, model, wake, overdrive) are Python scripts that write and run
their own decks through rfsim/spice.py. wake and overdrive are command benches rather than plain decks
because their figures come from the tone's amplitude fitted over each period of the output and from
settling searches over those envelopes (rfsim/waveform.py: envelope, rms_envelope, settle_time,
decay_time, with known-answer tests in tests/test_waveform.py and tests/test_wake_overdrive.py), which the
deck language would only approximate with an analog detector of its own. The model bench is described below; the others in doc/ncap.md,
doc/detector.md and the README. curves and model_records run outside CI, from records/ulu_span_records.toml.

| bench | what it runs | what it prints | row |
|---|---|---|---|
| model | the model's block runs (model/blocks.py), the trim on the model, the large-signal solution at 6.0 and 6.1 GHz, and the whole amplifier's .ac over the band at each code | s21_6g_err_db, s21_band_err_db, code, iip3_6g_dbm, im3_slope, im3_last_pass_db, nf_avg_db, S21 at 10 GHz at the trimmed code with the NCAP on, without the cell and with its tail off (s21_10g_db, s21_10g_no_cell_db, s21_10g_tail_off_db) and the two lifts (ncap_lift_10g_db, ncap_lift_tail_off_10g_db, doc/model.md), and S21 at 6 GHz (model and transistors), NF, detector error and D10 - D4 by code | model_s21, iip3, ncap_lift_10g |
| wake | a 445 ns transient (trap, 8 ps steps), 6 GHz tone at -30 dBm available, code 15, TEST high; EN rises three times (from the power-down operating point, after 20 ns low and after 60 ns low), 100 ps edges through 100 ohm; the tone's amplitude fitted over each period (rfsim/waveform.py) | wake_ns (worst cycle), wake1_ns to wake3_ns, wake_sleep_spread_ns, wake_unsettled, wake_on_off_db, wake_end_spread_db, wake_overshoot_db | wake, wake_sleep_spread, wake_goal (stretch) |
| overdrive | two 130 ns transients (trap, 4 ps steps, run at once), 5.5 GHz, code 15, TEST low: -30 dBm, 0 dBm from 20 to 70 ns, then -30 dBm again (recovery) or silence (ringing) | small_signal_mv, recovery_ns, ringing_decay_ns, ringing_end_db, overdrive_unsettled | overdrive_recovery, overdrive_ringing |
| curves | the production trim on the whole amplifier, .noise and a 0.1 to 30 GHz .sp at the trimmed code and at code 15 | code, s21_min_db, k_min, mu_min and the curves in a data file, the Touchstone file | none (make curves) |
| model_records | the model by code, its IIP3 at four tone pairs, one-tone sweeps on the transistors (and the model at 6 GHz), two tones on the transistors at 6 GHz | see doc/model_records.md | none (make model-records) |

## Fixture

The whole-amplifier decks (gain, kick, power, band, powerdown) include blocks.sp, fixture.sp and load.sp.

- blocks.sp includes every block, leaves first, then the top level.
- fixture.sp places ulu_span with its supply and pins. The deck adds the RF source and sets code (0 to 15)
  and test (0 for the service state, 1 for the trim state). D[3:0] and TEST are driven at 0 V or vdd through
  100 ohm by their own sources, as from the tester or a register, so their current is not counted in the
  supply. DETP and DETN see the tester's 1 Mohm inputs. EN is driven the same way, with 100 ps edges: it
  starts at the parameter en (1, high, for every locked row) and toggles at en_t1 to en_t5, which lie
  past every run unless a bench sets them (powerdown and wake do).
- load.sp is the next stage's 100 ohm differential input across OUTP and OUTN. It is noiseless and sits
  behind a 10 nF bench DC block, so it loads the output at AC only.

In these decks RFIN is driven from a 0 V source through 50 ohm (AC 1 in gain), and the output is terminated
by load.sp.

## Whole amplifier

**gain.** S21 is the specification's figure. av_db is the stage's differential voltage gain into the 100 ohm
load, V(OUTP,OUTN) over V(S+,S-) at 6 GHz. For gm_eff the load resistor is set to 1 mohm, which shorts the
output differentially, and gm_eff is twice the current through that resistor over V(S+,S-), the gm of one
side. The current is read across the resistor alone, because its DC block stays in the branch (2.7 ohm at
6 GHz).

**kick.** A 100 uA step with a 10 ps edge is driven into S+ (xdut.inp), where the NCAP meets the secondary,
1 ns after the operating point. The step is about 1.5 % of a side's collector current, small signal yet far
above numerical noise. The early and late windows are 1 to 3 ns and 9 to 11 ns of the run, which are 0 to 2
ns and 8 to 10 ns after the step. We use trap with a 1 ps maximum step because gear damps a ringing mode.

**power.** The supply power is averaged over 900 ns to 1 us of each run. power_mw is the service state and is
judged. power_test_mw is the trim state and is printed.

**band.** S21 is taken over the band grid at code 15 in the service state, without a trim, so that it can
run under mismatch samples at a corner where the trim already sits at code 15. The least and greatest
values come from vecmin and vecmax, which cannot keep an old value as a failed meas does. The deck checks
that the sweep holds 61 points from 4 to 10 GHz and that both values are numbers, and otherwise prints an
error and quits, which voids the run. At slow_hot, where the trim picks code 15, it gives the trimmed
bench's least S21 and ripple to the last digit (11.157 and 2.0847 dB, `signoff sim signoff/ulu_span.toml
band --corner slow_hot --samples 0` and the same for trimmed).

**model.** Every block of the model is run alone at the run's corner through the sign-off tool's header and
netlist (doc/model.md), four ngspice runs at once. The transistors' S21 comes from the bench's own run of
the whole amplifier, a service-state .ac over the band grid at each of the 16 codes; nothing is shared
with another bench. The model trims with model/trim.py, the same procedure that the trimmed bench runs on
the transistors, and its code is printed; the transistors' trimmed code is the trimmed bench's in the same
run. The production trim on the transistors is left out of this bench because the fault that wires the
NCAP to S- reruns it at every corner, and sixteen codes of tone transients would add about 9 CPU-minutes a
run to CI.

## Bias

**startup.** The bias block runs alone on the kit's MOS, HBT and resistor sections, with TEST and EN tied to VDD, so EN rises with the supply.
VDD ramps from 0 V to 1.2 V in 10 us and every node starts at 0 V (uic). The transients use gear with
reltol = 1e-4. The reference's current is taken as the i_dac output's, read by a 0 V source at 30 us, which is
20 us after the ramp ends. The forced run adds a 10 uA pulse of 100 ns (10 ns edges) into the core's base
line (xbias.nb) at the end of the ramp.

The outputs are loaded by kit-device stand-ins for the next stages:

- i_lna by seven diode-connected npn13G2 Nx=1 (the stage's replica);
- i_dac by a diode-connected nMOS, w 5 um, l 0.5 um;
- i_det by a diode-connected nMOS, w 2 um, l 0.5 um.

Both runs hold the block's own start-up circuit, so the bench also prints that circuit's current after the
start. startup_branch_ua is the kick device MSK plus the sense pull-down MSD, and startup_kick_ua is MSK
alone. A branch that never turns off shows there. Every current after start_ratio is from the free run at
30 us. idd_ua is the whole deck's supply current, loads included, which is the block's own because the loads
draw only what the block sources. If either run carries no reference current the bench prints an error line
and no start_ratio, so the row fails.

## Input network and kit checks

**balun.** The top level's input network is in series at RFIN (the 0.3 nH input coil, then C_in, a
cap_cmim 40 um square, about 2.4 pF), the input damper (100 ohm rsil and 80 fF) runs from P+ to ground,
and the balun follows with its primary to ground. The secondary is loaded by a 70 ohm differential S-parameter port, the
stage's planned differential input resistance, standing in for the stage. Port 1 is 50 ohm. S11 is printed
at 4, 6 and 10 GHz with its greatest value over the band grid. The whole amplifier's S11 is
trimmed.s11_max_db.

**res_noise.** Each of rppd (1 x 3.6 um), rsil (0.5 x 7 um) and rhigh (1 x 1 um) runs from a source node at
0 V DC to its own output node, loaded by an ideal 1 pF. An ideal 1 kohm resistor in the same deck gives the
reference. At 1 MHz, far below each 1/(2 pi R C), a resistor at zero DC current shows only its thermal noise
4kTR, because the model's flicker term scales with current. Each kit resistor's value is read from a DC copy
carrying 1 uA.

- <kind>_noise_ratio is (S_v / R) over (S_v,ideal / R_ideal) and should be 1. A silent resistor gives 0,
  which would make the noise figure look good.
- ideal_noise_ratio is S_v,ideal over 4kT R_ideal, with T read from the circuit temperature. It is a known
  answer (1).

**xfmr_3port.** The balun's lumped model is a three-port with port 1 at P+ (pp), port 2 at S+ (sp) and port
3 at S- (sm), 50 ohm each. P- and the substrate are grounded and there is no supply. The bench prints the
interwinding curve -Im[Y12]/ω of the P+/S+ pair (every other port shorted) in fF at 4, 10 and 30 GHz, and
the number of its zero crossings with the first and the last in GHz, linear between points. It writes the
3 x 3 S matrix to xfmr_3port_s.txt in the folder it runs in (frequency, then the real and imaginary parts of
S_1_1, S_1_2, ... S_3_3). The model's capacitances scale with the kit's cap_cpara and its resistors with
their tc1. model/interwinding.py runs the bench at a corner by swapping its one `.lib cornerCAP.lib` line and
adding .temp, so the deck must keep exactly one such line.

**stage_4port.** The amplifier stage is a four-port for the NCAP sizing in model/interwinding.py and
model/balun.py: port 1 at inp, 2 at inn, 3 at outp and 4 at outn, 50 ohm each. It is biased as in the top
level, with i_lna from the bias block and TEST low. The detector taps the outputs with its 1 Mohm tester
loads, and the top level's wire loads sit on the four pins (15 fF a base, 20 fF a collector). The balun,
C_in and the NCAP are left out, because the sizing adds the balun's three-port and an ideal C, and so is the
NCAP core's own loading of P+ and S+. i_dac is left open, since the stage's 230 uA does not depend on it.
Each port reaches its pin through a 10 nF bench DC block (4 mohm at 4 GHz), so the ports' 50 ohm take no DC
and the bases keep the replica's bias. The bench prints the stage's DC pin voltages and supply current and
writes stage_4port_s.txt (frequency, then the real and imaginary parts of S_1_1 to S_4_4, row by row).
`python -m rfsim.touchstone stage_4port_s.txt 4 stage_4port.s4p` makes the Touchstone file.
