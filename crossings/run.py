import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfsim import spice  # noqa: E402

CONFIG = "crossings/ulu_span_crossings.toml"
NAME = "ulu_span_crossings"
CORNERS = {
    "fast_hot_low": "ff, HBT, res and cap bcs, 1.14 V, 85 C",
    "slow_passives_fast": "ss, HBT wcs, res and cap bcs, 1.14 V, -20 C",
    "fast_cap_slow_hot": "ff, HBT and res bcs, cap wcs, 1.26 V, 85 C",
    "res_slow_cap_fast": "tt, res wcs, cap bcs, 1.2 V, 27 C",
    "res_fast_cap_slow": "tt, res bcs, cap wcs, 1.2 V, 27 C",
}

# block: (shortest bench, the figures kept in the record)
BLOCKS = {
    "balun": ("balun", ["s11_4g_db", "s11_10g_db", "s11_band_max_db"]),
    "lna_stage": ("gain", ["s21_6g_db", "av_db", "gm_eff"]),
    "ncap_core": ("ncap_block", ["ceff_10g_code0_ff", "ceff_10g_code8_ff", "ceff_10g_code15_ff", "g_10g_code15_ms"]),
    "bias": ("startup", ["start_ratio", "startup_branch_ua", "i_ref_ua"]),
    "detector": ("detector_law", ["law_err_db", "read_4g_a_mv", "read_10g_a_mv"]),
    "whole amplifier": ("stability", ["k_min", "k_min_all_codes", "mu_min", "s11_max_above_band"]),
}
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (.*)$", re.M)


def run_one(bench, corner):
    """(figures, [(row, verdict, text)], command) of one `signoff sim` run; a failed run raises."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    folder = ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec" / bench / corner
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise RuntimeError(f"{' '.join(command)} left no log in {folder}")
    figures = {}
    for log in logs:
        figures.update(spice.values(log.read_text()))
    return figures, ROW.findall(done.stdout), " ".join(command)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs each block's shortest bench once at each crossing of "
                                     "the specification's ranges and writes the record.")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    args = parser.parse_args(argv)
    lines = ["# Crossings", "",
             "Each block's shortest bench run once at the crossings of the specification's ranges, with the "
             "NCAP cell extracted from its layout and the other blocks as schematic. Written by `make crossings` (crossings/run.py); each run is "
             f"`signoff sim {CONFIG} BENCH --corner C --samples 0`. A row named in the last column is one of "
             "the sign-off configuration's rows, judged at that crossing; a bench with no row is printed only.",
             "", "| crossing | models, supply, temperature |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    lines += ["", "| block | bench | crossing | figures | rows |", "|---|---|---|---|---|"]
    failed = 0
    for corner in CORNERS:
        for block, (bench, keep) in BLOCKS.items():
            try:
                figures, rows, _ = run_one(bench, corner)
                missing = [name for name in keep if name.lower() not in figures]
                shown = ", ".join(f"{name} {figures[name.lower()]:.4g}" for name in keep if name.lower() in figures)
                if missing:
                    shown += f" (not printed: {', '.join(missing)})"
                    failed += 1
                verdicts = ", ".join(f"{row} {verdict}" for row, verdict, _ in rows) or "printed only"
                failed += sum(verdict == "missed" for _, verdict, _ in rows)
            except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
                shown, verdicts = f"run failed: {error}", "not judged"
                failed += 1
            print(f"{block} {bench} {corner}: {shown}; {verdicts}", flush=True)
            lines.append(f"| {block} | {bench} | {corner} | {shown} | {verdicts} |")
    lines += ["", f"{failed} run(s) failed or missed a row." if failed else "Every run ran and met its rows."]
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
