# ulu-span review table

One line for each finding of the plan's design review (R1 to R11): the test or run that shows it, and its
result. The runs are `signoff sim signoff/ulu_span.toml BENCH --corner C` on the schematic (first-cut
transistors, estimated wire loads), 2026-12-23. The tests are `pytest tests` (the first part of `make test`).
"Not yet" says plainly what has not been run or built.

| id | test or run | result |
|---|---|---|
| R1 | gain bench: s21_6g_db with av_db and gm_eff (three Nx=10 a side, shunt-peaked load) | tt: S21(6 GHz) 12.57 dB, av_db 17.05 dB, gm_eff 0.182 S (budget 0.2 S); the row function holds at the four corners (least 11.33 dB at slow_hot) |
| R2 | balun bench (C_in 1 pF, balun, 70 ohm differential port: S11 at 4, 6, 10 GHz); trimmed bench s11_max_db | balun alone at tt: -19.6 / -12.4 / -8.5 dB, so the lumped ≤ -10 dB of the plan is not met at 10 GHz with a flat 70 ohm; the whole amplifier at the trimmed code: S11 ≤ -12.16 dB at tt, ≤ -11.76 dB at every corner |
| R3 | tests/test_interwinding.py (a lone capacitor gives C exactly; the lumped balun gives C_c/2 - M/(ω²Δ) within 1 %; the ngspice three-port agrees with the Python model; a missing or garbled Touchstone file fails); `python -m model.interwinding --corner all` and the sizing sweep, printed in blocks/ncap_core.sp | tests pass; per-corner table printed (model: the lumped balun in ngspice and scikit-rf; the sizing cascade adds the stage's 4-port simulated on the schematic at tt): -Im[Y12]/ω is negative over the band (tt: -789, -531, -218 fF at 4, 6, 10 GHz), C_c/2 = 95 fF; an ideal -C across P+/S+ flattens the tilt by 0.46 dB at most (at -250 to -300 fF), which bounds trim_gain_10g (pending) |
| R4 | trimmed bench prints S21(10 GHz) at every code; stability bench prints k_min_all_codes, mu_min and the worst code; project row rollett_all_codes | tt: S21(10 GHz) 11.08 dB at code 0 to 11.73 dB at code 15; it falls 0.05 dB from code 0 to 1 and rises at every step after, so it is not monotonic, and it spans 0.66 dB, not ≥ 2 dB; tt trim lands at code 9 (inside 6 to 10). k_min_all_codes: 1.150 at tt, -2.10 at fast_cold (pending) |
| R5 | detector bench at tt and fast_cold; tests/test_detector_law.py (benches/detector_law.sp: known amplitudes, both orders) | err_code0/15: 0.002/0.009 dB at tt, 0.006/0.015 dB at fast_cold; law test passes (0.015 and 0.018 dB for a 4.4 dB pair, both orders). Not met: each tone moves the reading by 1.3 to 4.8 mV over the corners, not ≥ 20 mV (doc/design-notes.md) |
| R6 | tests/test_timestep.py: a known RLC's transient amplitude ratio at 10 and 4 GHz against .ac (trap) | 1 ps step: 0.006 dB from .ac (within 0.02 dB); 4 ps: 0.092 dB (misses, as it must) |
| R7 | trimmed is a command bench that runs model/trim.py with a reader simulating the whole circuit through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; tests/test_trim.py (known readings, both orders, a tie, missing and non-finite readings fail) | tests pass; the trimmed bench prints its code at each corner: 9 (tt), 15 (slow_cold), 15 (slow_hot), 6 (fast_cold) |
| R8 | rows with the code held from a 27 C, 1.2 V trim, at each corner | not yet: on signoff/pending (held-code-rows) |
| R9 | stability bench (200 points a decade, refined around each minimum, μ printed) and kick bench (trap, 1 ps) at fast_cold; the ff / bcs / res bcs / cap wcs crossing | fast_cold: K = -2.10 at 21.1 GHz at code 15, μ < 1 (rollett pending); kick decays at fast_cold (0.018). The crossing is not run yet (pending: crossings) |
| R10 | detector bench: error at codes 0 and 15, and the stage's common-mode gain at 4 and 10 GHz | the detector rectifies V(OUTP) - V(OUTN); CM gain at tt: -9.7 / -9.6 dB at code 0, -7.9 / -5.8 dB at code 15; errors as in R5 |
| R11 | startup bench prints the start-up branch's current after start; project row startup_branch (≤ 1 uA) | 0.30 uA at tt, 0.28 / 0.20 / 0.45 uA at slow_cold / slow_hot / fast_cold; the kick device itself carries < 1e-4 uA after start |
