import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, linearity, trim, ulu_model  # noqa: E402
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402
from rfsim.waveform import tones_fit  # noqa: E402

TONE_SPACING_HZ = 0.1e9
RECORD_TONES_HZ = (4.0e9, 6.0e9, 8.0e9, 9.9e9)  # lower tone; the other 0.1 GHz above
SETTLE_S = 15e-9            # the HBTs' self-heating settles first
WINDOW_S = 10e-9            # one common period of tones 0.1 GHz apart
WORKERS = 4  # ngspice runs at once, one thread each
P1DB_HZ = (4e9, 6e9, 8e9, 10e9)
COMPRESSION_DBM = (-30.0, -20.0, -15.0, -12.0, -9.0, -6.0, -3.0, 0.0)


def two_tone_deck(code, emf, f1, f2):
    """The whole amplifier at code, two tones of emf volts peak each behind 50 ohm, V(OUTP,OUTN) written."""
    stop = SETTLE_S + WINDOW_S
    return "\n".join([
        f".param code={code} test=0", ".options method=trap",
        f"vs1 src mid dc 0 sin(0 {emf:.6g} {f1:.6g})", f"vs2 mid 0 dc 0 sin(0 {emf:.6g} {f2:.6g})",
        "rs src rfin 50 noisy=0",
        ".control", "set num_threads=1", "save outp outn",
        f"tran 1p {stop:.6g} {SETTLE_S - 1e-9:.6g} 1p",
        "let vd = v(outp)-v(outn)", "wrdata tones.txt vd", ".endc"])


def transistor_tones(code, emf, f1, f2, folder):
    """{frequency: phasor of V(OUTP,OUTN)} at the tones and their products, from the whole amplifier."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("two_tone", two_tone_deck(code, emf, f1, f2), folder)
    data = spice.read_wrdata(folder / "tones.txt", ["vd"])
    read, others = linearity.fitted_frequencies(f1, f2)
    return tones_fit(data["scale"], data["vd"], read + others, WINDOW_S)


def transistor_iip3(code, f1, f2, folder, power_dbm=blocks.LEVELS_DBM[0], level_ratio=2.0):
    """Input IP3 (dBm) of the whole amplifier from two tone levels; the worse product, and its slope."""
    lower, upper = linearity.third_order_products(f1, f2)
    emf = linearity.emf_amplitude(power_dbm)
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda scale: transistor_tones(code, emf * scale, f1, f2, folder / f"level{scale:g}"),
                             (1.0, level_ratio))
    slope = min(20 * np.log10(abs(high[p]) / abs(low[p])) for p in (lower, upper)) / (20 * np.log10(level_ratio))
    intercept = min(linearity.intercept_from_products(emf, abs(low[f1]), abs(low[lower])),
                    linearity.intercept_from_products(emf, abs(low[f2]), abs(low[upper])))
    return linearity.available_power_dbm(intercept), slope


def one_tone_deck(code, emf, f_hz):
    stop = SETTLE_S + 2e-9
    return "\n".join([
        f".param code={code} test=0", ".options method=trap",
        f"vs src 0 dc 0 sin(0 {emf:.6g} {f_hz:.6g})", "rs src rfin 50 noisy=0",
        ".control", "set num_threads=1", "save outp outn",
        f"tran 1p {stop:.6g} {SETTLE_S - 1e-9:.6g} 1p", "let vd = v(outp)-v(outn)", "wrdata tone.txt vd", ".endc"])


def transistor_compression(code, f_hz, folder):
    """{available dBm: gain in dB} of the whole amplifier at one tone (V(OUTP,OUTN) over the EMF)."""
    def gain(power_dbm):
        sub = folder / f"p{power_dbm:+g}"
        sub.mkdir(parents=True, exist_ok=True)
        emf = linearity.emf_amplitude(power_dbm)
        spice.run("one_tone", one_tone_deck(code, emf, f_hz), sub)
        data = spice.read_wrdata(sub / "tone.txt", ["vd"])
        phasor = tones_fit(data["scale"], data["vd"], [f_hz, 2 * f_hz, 3 * f_hz], 2e-9)[f_hz]
        return power_dbm, float(rf.db20(rf.s21([phasor], emf))[0])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(gain, COMPRESSION_DBM))


def main():
    folder = spice.workdir()
    model = ulu_model.Model(ulu_model.blocks_from_runs(
        blocks.run_all(folder, WORKERS, ulu_model.detector_shapes)))
    code, _ = model.trim()
    band = ulu_model.at(rf.BAND_HZ)
    print(f"code = {code}")

    # NCAP LIFT AT 10 GHZ
    print(f"s21_10g_no_cell_db = {model.s21_db(code, 10e9, cell=ulu_model.REMOVED)[0]:.4f}")
    print(f"ncap_lift_10g_db = {model.ncap_lift_db(code, 10e9)[0]:.4f}")
    print(f"ncap_lift_tail_off_10g_db = {model.ncap_lift_db(code, 10e9, ulu_model.TAIL_OFF)[0]:.4f}")

    # S21, S11 AND NF BY CODE
    for c in trim.CODES:
        s21_db = rf.db20(model.s21(c)[band])
        print(f"s21_4g_code{c}_db = {s21_db[0]:.4f}")
        print(f"s21_6g_code{c}_db = {s21_db[20]:.4f}")
        print(f"s21_10g_code{c}_db = {s21_db[-1]:.4f}")
        print(f"s21_min_code{c}_db = {np.min(s21_db):.4f}")
        print(f"ripple_code{c}_db = {rf.ripple_db(s21_db):.4f}")
        print(f"s11_max_code{c}_db = {np.max(rf.db20(model.s11(c)[band])):.4f}")
        print(f"nf_code{c}_db = {model.nf_avg_db(c):.4f}")
        print(f"detector_err_code{c}_db = {model.detector_error_db(c):.4f}")

    # IIP3 AGAINST FREQUENCY
    for f1 in RECORD_TONES_HZ:
        iip3, slope, change = blocks.iip3(model, code, folder, f1, f1 + TONE_SPACING_HZ)
        tag = f"{f1 / 1e9:g}g".replace(".", "p")
        print(f"iip3_{tag}_dbm = {iip3:.4f}")
        print(f"im3_slope_{tag} = {slope:.3f}")
        print(f"im3_last_pass_{tag}_db = {change:.3f}")

    # P1DB AGAINST FREQUENCY, TRANSISTORS
    for f_hz in P1DB_HZ:
        gains = transistor_compression(code, f_hz, folder / f"compression_{f_hz / 1e9:g}g")
        tag = f"{f_hz / 1e9:g}g"
        for power, value in sorted(gains.items()):
            print(f"transistor_gain_{tag}_{'m' if power < 0 else 'p'}{abs(power):g}dbm_db = {value:.4f}")
        p1db = linearity.p1db_from_sweep(gains)
        print(f"transistor_p1db_{tag}_dbm = {p1db:.4f}" if p1db is not None else
              f"transistor_p1db_{tag}: no 1 dB compression up to {max(gains):g} dBm")

    # TRANSISTOR IIP3 AT 6 GHZ
    iip3, slope = transistor_iip3(code, 6.0e9, 6.1e9, folder / "two_tone")
    print(f"transistor_iip3_6g_dbm = {iip3:.4f}")
    print(f"transistor_im3_slope = {slope:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, ulu_model.ModelError, trim.TrimError, rf.FigureError,
            linearity.LinearityError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
