import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfsim import spice  # noqa: E402

CONFIG = "records/ulu_span_records.toml"
BENCH = "model_records"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
CODES = range(16)
TONES = ("4g", "6g", "8g", "9p9g")
P1DB_TONES = ("4g", "6g", "8g", "10g")


class RecordError(RuntimeError):
    """A run that failed or left a figure out."""


def run_corner(corner):
    """(figures, messages, command, seconds) of the records bench at one corner, in its own run folder so
    that the corners can run at once; a failed run raises."""
    out = ROOT / "build" / "records" / "model" / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "--out", str(out)]
    began = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=4 * 3600)
    seconds = time.monotonic() - began
    folder = out / "spec" / BENCH / corner
    logs = sorted(folder.glob("*.log"))
    if done.returncode != 0 or not logs:
        raise RecordError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    text = "\n".join(log.read_text() for log in logs)
    figures = spice.values(text)
    messages = [line.strip() for line in text.splitlines()
                if line.startswith("transistor_p1db_") and ": " in line and "=" not in line]
    return figures, messages, " ".join(command), seconds


def cell(figures, name, digits=2):
    value = figures.get(name.lower())
    return "not printed" if value is None else f"{value:.{digits}f}"



def tables(results):
    lines = []
    for corner, (figures, messages, command, seconds) in results.items():
        lines += [f"## {corner}", "", f"`{command}`, {seconds / 60:.1f} min. The model's trimmed code is "
                  f"{int(figures['code']) if 'code' in figures else 'not printed'}.", "",
                  "| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for code in CODES:
            names = [f"s21_4g_code{code}_db", f"s21_6g_code{code}_db", f"s21_10g_code{code}_db",
                     f"s21_min_code{code}_db", f"ripple_code{code}_db", f"s11_max_code{code}_db",
                     f"nf_code{code}_db", f"detector_err_code{code}_db"]
            lines.append(f"| {code} | " + " | ".join(cell(figures, name) for name in names) + " |")
        lines += ["", "| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |",
                  "|---|---|---|---|"]
        for tone in TONES:
            lines.append(f"| {tone[:-1].replace('p', '.')} | {cell(figures, f'iip3_{tone}_dbm')} | "
                         f"{cell(figures, f'im3_slope_{tone}', 2)} | {cell(figures, f'im3_last_pass_{tone}_db', 2)} |")
        lines += ["", "| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |",
                  "|---|---|---|"]
        for tone in P1DB_TONES:
            weak = figures.get(f"transistor_gain_{tone}_m30dbm_db")
            strong = figures.get(f"transistor_gain_{tone}_m12dbm_db")
            drop = "not printed" if weak is None or strong is None else f"{weak - strong:.2f}"
            lines.append(f"| {tone[:-1]} | {cell(figures, f'transistor_p1db_{tone}_dbm')} | {drop} |")
        lines += ["", f"NCAP lift at 10 GHz, model, trimmed code: {cell(figures, 'ncap_lift_10g_db')} dB over the "
                  f"amplifier without the cell (S21 {cell(figures, 's21_10g_no_cell_db')} dB), "
                  f"{cell(figures, 'ncap_lift_tail_off_10g_db')} dB over the cell with its tail off."]
        lines += ["", f"Transistors at 6 GHz, same code: IIP3 {cell(figures, 'transistor_iip3_6g_dbm')} dBm "
                  f"(third-order slope {cell(figures, 'transistor_im3_slope', 3)} dB/dB)."]
        lines += [f"- {message}" for message in messages]
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the model's records at the four corners and writes them.")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model_records.md")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable)")
    parser.add_argument("--parallel", type=int, default=2, help="corners run at once (default 2)")
    args = parser.parse_args(argv)
    if args.parallel < 1:
        parser.error("--parallel must be at least 1")
    results, failed = {}, []

    def one(corner):
        try:
            return corner, run_corner(corner), None
        except (RecordError, OSError, subprocess.TimeoutExpired) as error:
            return corner, None, error

    corners = list(dict.fromkeys(args.corner or CORNERS))
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        for corner, result, error in pool.map(one, corners):
            if error is None:
                results[corner] = result
                print(f"{corner}: {len(result[0])} figures in {result[3] / 60:.1f} min", flush=True)
            else:
                failed.append(f"- {corner}: {error}")
                print(f"{corner}: {error}", flush=True)
    lines = ["# Model records", "",
             "Written by `make model-records` (records/model.py), which runs the bench model_records "
             "(benches/model_records.py) once per corner through the sign-off tool, so the blocks are "
             "simulated with the corner's models and the NCAP cell and the gain stage as extracted. S21, S11, NF and the "
             "detector's error by code are the model's (service state; the detector's error in the trim "
             "state). IIP3 against frequency is the model's large-signal solution at its trimmed code, with "
             "tones 0.1 GHz apart at -25 and -19 dBm each; the worse of the two third-order products is "
             "given, with the product's slope between the levels and its change in the solution's last pass. "
             "P1dB is read from a one-tone sweep (-30 to 0 dBm) on the whole amplifier on transistors at the "
             "same code. P1dB is read 15 to 17 ns after the tone starts. Under a tone this strong the gain is "
             "still drifting then as the bias settles, so the settled compression point lies higher, and a "
             "shorter burst compresses at a lower level. The NCAP's lift at 10 GHz is the model's S21 at its "
             "trimmed code less S21 with the cell left out, and less S21 with the cell in place but its tail "
             "off (doc/model.md). "
             "The model gives no P1dB: its large-signal runs hold each port's DC and so miss the "
             "compression that the DC shift brings, and at 0 dBm its block run of the stage stops on a time "
             "step too small (doc/model.md). The last line of each corner is the transistors' IIP3 at 6 GHz "
             "from the same two tones.", ""]
    lines += tables(results)
    lines += ["## Runs that failed", ""] + (failed or ["None."])
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
