import argparse
import io
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402
from rfsim import spice, touchstone  # noqa: E402

CONFIG = "records/ulu_span_records.toml"
NAME = "ulu_span_records"
BENCH = "curves"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
RECORDS = ROOT / "build/records"
TOUCHSTONE = ROOT / "build/touchstone"
LIMITS = ROOT / "signoff/ulu_span.limits.toml"
CELLS = "extracted NCAP cell and gain stage"
SHOWN = ("code", "s21_min_db", "s11_max_db", "nf_avg_db", "k_min", "mu_min")
FIGURE_SIZE = (6.4, 4.0)  # inches at 100 dpi


class RecordError(RuntimeError):
    """A corner's run failed or left no usable record."""


# RUNS
def collect(folder, corner, records=RECORDS):
    """Copies one corner's data file, Touchstone file and log from the run folder -> the figures it printed."""
    folder, records = Path(folder), Path(records)
    sources = {"npz": folder / f"curves_{corner}.npz", "s2p": folder / f"curves_{corner}.s2p",
               "log": folder / "command.log"}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        raise RecordError(f"{corner}: the run left no {', '.join(missing)}")
    data = curves.load_data(sources["npz"])
    label = curves.touchstone_label(sources["s2p"])
    if data["corner"] != corner or label != (corner, data["code"]):
        raise RecordError(f"{corner}: the run's files are of corner {data['corner']} and {label[0]}, "
                          f"codes {data['code']} and {label[1]}")
    figures = spice.values(sources["log"].read_text())
    missing = [name for name in SHOWN if name not in figures]
    if missing:
        raise RecordError(f"{corner}: the run printed no {', '.join(missing)}")
    if figures["code"] != data["code"]:
        raise RecordError(f"{corner}: printed code {figures['code']:g}, data file code {data['code']}")
    records.mkdir(parents=True, exist_ok=True)
    for kind, source in sources.items():
        shutil.copyfile(source, records / f"ulu_span_{corner}.{kind}")
    return figures


def run_corner(corner):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise RecordError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-600:]}")
    folder = ROOT / "build" / "signoff" / f"{NAME}.sim.{BENCH}" / "spec" / BENCH / corner
    return collect(folder, corner), seconds


def simulate(corners):
    failed = 0
    for corner in corners:
        try:
            figures, seconds = run_corner(corner)
        except (RecordError, curves.CurvesError, touchstone.TouchstoneError, OSError,
                subprocess.TimeoutExpired) as error:
            print(f"{corner}: {error}", flush=True)
            failed += 1
            continue
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in SHOWN)
        print(f"{corner}: {shown} ({seconds:.0f} s)", flush=True)
    return failed


def publish_touchstone(corners, records=RECORDS, out=TOUCHSTONE):
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        source = Path(records) / f"ulu_span_{corner}.s2p"
        label = curves.touchstone_label(source)
        if label[0] != corner:
            raise RecordError(f"{source}: holds corner {label[0]}")
        shutil.copyfile(source, Path(out) / f"ulu_span_{corner}.s2p")
        print(f"{Path(out) / f'ulu_span_{corner}.s2p'}: {corner}, code {label[1]}")


# PLOTS
def limits(path=LIMITS):
    """{row: bound} of the rows drawn on the plots, from the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    wanted = {"s21_min": "min", "s11": "max", "nf": "max"}
    missing = [name for name, side in wanted.items() if side not in rows.get(name, {})]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} row with its bound")
    return {name: float(rows[name][side]) for name, side in wanted.items()}


def worse(first, second):
    """The lesser of two stability curves at each point."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise ValueError("two curves of different lengths")
    return np.minimum(first, second)


def checked_records(records):
    if not records:
        raise curves.CurvesError("no corner to plot")
    checked = {corner: curves.check_data(data, corner) for corner, data in records.items()}
    for corner, data in checked.items():
        if not data["cells"].startswith(CELLS):
            raise RecordError(f"{corner}: the data file is of {data['cells']}, not the {CELLS}")
    return checked


def plot(records, out_dir, bounds):
    """records: {corner: data} -> the PNG paths (S21, S11, NF, K and mu)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
    plt.rcParams.update({"font.size": 8})
    records = checked_records(records)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []

    # A palette of 128 colours keeps each picture near 20 kB, where full colour takes up to 70 kB.
    def save(fig, name):
        fig.tight_layout()
        buffer = io.BytesIO()
        fig.savefig(buffer, dpi=100, format="png")
        plt.close(fig)
        path = out_dir / name
        Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
        written.append(path)

    def limit_line(ax, value, text):
        ax.axhline(value, color="0.5", linewidth=0.8, linestyle="-.", label=text)

    # S21 at codes 0, trimmed and 15
    rows = (len(records) + 1) // 2
    fig, axes = plt.subplots(rows, 2, figsize=FIGURE_SIZE, sharex=True, sharey=True, squeeze=False)
    for ax, (corner, data) in zip(axes.flat, records.items()):
        code = data["code"]
        ghz = data["band_hz"] / 1e9
        ax.plot(ghz, data["s21_code0_db"], "--", color="C0", label="code 0")
        ax.plot(ghz, data["s21_trimmed_db"], "-", color="C1", label=f"code {code} (trimmed)")
        if code != 15:
            ax.plot(ghz, data["s21_code15_db"], ":", color="C2", label="code 15")
        limit_line(ax, bounds["s21_min"], "limit")
        ax.set_title(corner)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, loc="lower left")
    for ax in axes.flat[len(records):]:
        ax.set_visible(False)
    for ax in axes[-1]:
        ax.set_xlabel("frequency (GHz)")
    for ax in axes[:, 0]:
        ax.set_ylabel("S21 (dB)")
    fig.suptitle("ulu-span S21, NCAP cell and gain stage extracted", fontsize=9)
    save(fig, "curves_s21.png")

    # S11 and NF at the trimmed code
    for key, bound, label, name, title in (
            ("s11_db", bounds["s11"], "S11 (dB)", "curves_s11.png", "ulu-span S11 at the trimmed code"),
            ("nf_db", bounds["nf"], "NF (dB)", "curves_nf.png", "ulu-span noise figure at the trimmed code")):
        fig, ax = plt.subplots(figsize=FIGURE_SIZE)
        for corner, data in records.items():
            ax.plot(data["band_hz"] / 1e9, data[key], label=f"{corner} (code {data['code']})")
        limit_line(ax, bound, "limit")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(label)
        ax.set_title(f"{title}, NCAP cell and gain stage extracted", fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.legend()
        save(fig, name)

    # K and mu at code 15, worse of service and trim
    fig, (k_ax, mu_ax) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    for corner, data in records.items():
        ghz = data["sp_hz"] / 1e9
        k_ax.plot(ghz, worse(data["k_code15_service"], data["k_code15_trim"]), label=corner)
        mu_ax.plot(ghz, worse(data["mu_code15_service"], data["mu_code15_trim"]), label=corner)
    for ax, label in ((k_ax, "Rollett K"), (mu_ax, "mu")):
        ax.axhline(1.0, color="k", linewidth=0.8)
        ax.set_xscale("log")
        ax.set_xlim(0.1, 30)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(label)
        ax.grid(True, alpha=0.3)
        ax.legend()
    k_ax.set_yscale("log")
    fig.suptitle("ulu-span K and mu at code 15 (worse of TEST low and high), both cells extracted", fontsize=9)
    save(fig, "curves_stability.png")
    return written


def load_records(corners, records=RECORDS):
    return {corner: curves.load_data(Path(records) / f"ulu_span_{corner}.npz") for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the curves bench at each corner through signoff sim, "
                                     "then writes the Touchstone files or the datasheet's plots.")
    parser.add_argument("step", choices=("simulate", "touchstone", "plot"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    try:
        if args.step == "simulate":
            failed = simulate(args.corners)
            if failed:
                print(f"{failed} corner(s) failed")
                return 1
        elif args.step == "touchstone":
            publish_touchstone(args.corners)
        else:
            for path in plot(load_records(args.corners), args.out, limits()):
                print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    except (RecordError, curves.CurvesError, touchstone.TouchstoneError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
