import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import rf_figures as rf  # noqa: E402
from rfsim import spice  # noqa: E402
from model import trim  # noqa: E402

WORKERS = 4  # ngspice runs at once, one thread each
TONE_AMP = "20m"  # source EMF, V peak: -30 dBm available into 50 ohm
TONE_HZ = {"4g": "4g", "10g": "10g"}
BAND_CARD = "lin 61 4g 10g"  # the band grid, 4.0 to 10.0 GHz in 0.1 GHz steps

# RF source: EMF vs (AC 1 for .ac and .noise, a sine for the tones) behind the 50 ohm port resistor, which
# is noiseless (its 4 k T0 50 ohm is added in rfsim/rf_figures.noise_factor).
SOURCE = """.param amp=0 ftone=4g
vs src 0 dc 0 ac 1 sin(0 {amp} {ftone})
rs src rfin 50 noisy=0"""


# one thread per run (ngspice's own default is two); print at full width (meas itself keeps 7 digits)
CONTROL_START = ["set num_threads=1", "set numdgt=12"]


def code_deck(code):
    """One code's run: service-state .ac over the band, then the trim state's three detector readings."""
    lines = [SOURCE, f".param code={code} test=0", ".options method=trap", ".control", *CONTROL_START,
             "save rfin outp outn detp detn",
             f"alterparam code={code}", "alterparam test=0", "alterparam amp=0", "reset",
             f"ac {BAND_CARD}", "let vd = v(outp)-v(outn)", "wrdata service.txt v(rfin) vd", "destroy all",
             "alterparam test=1", "reset", "tran 10p 10n 0 10p"]
    lines += trim.reading_commands("off")
    lines += [f"alterparam amp={TONE_AMP}"]
    for tone, freq in TONE_HZ.items():
        lines += [f"alterparam ftone={freq}", "reset", trim.TONE_TRANSIENT] + trim.reading_commands(tone)
    lines += [".endc"]
    return "\n".join(lines)


def run_code(code, folder, header=None):
    """-> (code, {tone: volts}, freq, V(RFIN), V(OUTP,OUTN)) for one code, from its own sub-folder."""
    sub = folder / f"code{code}"
    sub.mkdir(parents=True, exist_ok=True)
    log = spice.run(f"trimmed_code{code}", code_deck(code), sub, minutes=20, header=header)
    found = spice.values(log)
    readings = {}
    for tone in trim.TONES:
        key = f"reading_{tone}"
        if key not in found or not np.isfinite(found[key]):
            raise spice.SimulationError(f"code {code}: no {tone} reading in {sub}/trimmed_code{code}.log")
        readings[tone] = found[key]
    ac = spice.read_wrdata(sub / "service.txt", ["vin", "vd"])
    return code, readings, rf.check_band(ac["scale"].real), ac["vin"], ac["vd"]


def noise_deck(code):
    """Service state at `code`: input-referred noise over the band, V(OUTP,OUTN) out, vs in."""
    return "\n".join([SOURCE, f".param code={code} test=0", ".options sparse", ".control", *CONTROL_START,
                      f"alterparam code={code}", "alterparam test=0", "reset",
                      f"noise v(outp,outn) vs {BAND_CARD}", "setplot previous",
                      "wrdata noise.txt inoise_spectrum", ".endc"])


def run_noise(code, folder):
    sub = folder / "noise"
    sub.mkdir(parents=True, exist_ok=True)
    spice.run("trimmed_noise", noise_deck(code), sub, minutes=20)
    data = spice.read_wrdata(sub / "noise.txt", ["inoise"])
    return rf.check_band(data["scale"]), data["inoise"]


def transistor_trim(folder, header=None, workers=WORKERS):
    """The production trim on the whole amplifier -> (code, {code: D10 - D4}, {code: (freq, V(RFIN),
    V(OUTP,OUTN))} in the service state). Each code runs in its own sub-folder, `workers` at once."""
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        results = list(pool.map(lambda code: run_code(code, folder, header), trim.CODES))
    finally:  # a failed code stops the codes not yet started
        pool.shutdown(wait=True, cancel_futures=True)
    table = {code: readings for code, readings, *_ in results}
    service = {code: (freq, vin, vd) for code, _, freq, vin, vd in results}

    def reader(code, tone):
        if code not in table or tone not in table[code]:
            raise trim.TrimError(f"no simulated {tone} reading at code {code}")
        return table[code][tone]

    code, diffs = trim.trim(reader)
    return code, diffs, service


def main(argv=None):
    args = parse_args(argv)
    folder = spice.workdir()
    code, diffs, service = transistor_trim(folder)

    s21_db, s11_db = {}, {}
    for c, (freq, vin, vd) in service.items():
        s21_db[c] = rf.db20(rf.s21(vd))
        s11_db[c] = rf.db20(rf.s11(vin))
    freq = service[code][0]
    s21_10g = {c: rf.at_hz(service[c][0], s21_db[c], 10e9) for c in trim.CODES}
    steps = np.diff([s21_10g[c] for c in trim.CODES])

    nfreq, inoise = run_noise(code, folder)
    f_factor = rf.noise_factor(inoise)

    figures = {"code": code,
               "s21_min_db": float(np.min(s21_db[code])),
               "ripple_db": rf.ripple_db(s21_db[code]),
               "ripple_code0_db": rf.ripple_db(s21_db[0]),
               "s21_10g_over_code0_db": s21_10g[code] - s21_10g[0],
               "s11_max_db": float(np.max(s11_db[code])),
               "nf_avg_db": rf.nf_avg_db(f_factor)}
    for ghz in (4, 6, 10):
        figures[f"nf_{ghz}g_db"] = 10 * np.log10(rf.at_hz(nfreq, f_factor, ghz * 1e9))
    figures["s21_max_db"] = float(np.max(s21_db[code]))
    figures["s21_4g_db"] = rf.at_hz(freq, s21_db[code], 4e9)
    figures["s21_10g_db"] = s21_10g[code]
    for c in trim.CODES:
        figures[f"s21_10g_code{c}"] = s21_10g[c]
    figures["s21_10g_step_min_db"] = float(np.min(steps))
    figures["s21_10g_step_max_db"] = float(np.max(steps))
    for c in trim.CODES:
        figures[f"dd_code{c}_db"] = diffs[c]

    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise rf.FigureError(f"non-finite figure(s): {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    if args.report:
        report(freq, s21_db, s11_db, code, nfreq, f_factor)
    if args.plot:
        plot(args.plot, freq, s21_db, code)


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Production trim on the transistors, then the band figures "
                                     "at its code (run by the sign-off tool with no options).")
    parser.add_argument("--report", action="store_true",
                        help="also print S21 (codes 0, trimmed, 15), S11 and NF over the band, every 0.5 GHz")
    parser.add_argument("--plot", type=Path, help="write a PNG of S21 at codes 0, trimmed and 15")
    return parser.parse_args(argv)


def report(freq, s21_db, s11_db, code, nfreq, f_factor):
    """The band table of `make run`: every 0.5 GHz of the grid."""
    print(f"\n{'GHz':>5} {'S21 c0':>8} {'S21 c' + str(code):>8} {'S21 c15':>8} {'S11':>8} {'NF':>7}   (dB, "
          f"S11 and NF at code {code})")
    for ghz in np.arange(4.0, 10.01, 0.5):
        nf = 10 * np.log10(rf.at_hz(nfreq, f_factor, ghz * 1e9))
        row = [rf.at_hz(freq, s21_db[c], ghz * 1e9) for c in (0, code, 15)] + [rf.at_hz(freq, s11_db[code], ghz * 1e9)]
        print(f"{ghz:5.1f} " + " ".join(f"{v:8.2f}" for v in row) + f" {nf:7.2f}")


def plot(path, freq, s21_db, code):
    """S21 over the band at codes 0, trimmed and 15 (schematic, the models of this run)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c in dict.fromkeys((0, code, 15)):  # the trimmed code once, even when it is 0 or 15
        style = "-" if c == code else ("--" if c == 0 else ":")
        label = f"code {c}" + (" (trimmed)" if c == code else "")
        ax.plot(freq / 1e9, s21_db[c], style, label=label)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title("ulu-span S21, schematic, " + ("sign-off corner" if os.environ.get("SIGNOFF_HEADER")
                                                 else "typical models, 1.2 V, 27 C"), fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, rf.FigureError, OSError, ValueError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
