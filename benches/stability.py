import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfsim import spice, twoport  # noqa: E402

PORTS = """
vsp1 src 0 dc 0 ac 1 portnum 1 z0=50
rsp1 src rfin 1e-3
vsp2 outp oblk2 dc 0 ac 0 portnum 2 z0=100
cblk2 oblk2 outn 10n
"""
NAMES = ["s11", "s21", "s12", "s22"]


def sweep(points, folder):
    """points: [(code, test, 'sp ...' card)] -> list of {scale, s11, s21, s12, s22}, one ngspice run."""
    lines = [PORTS, ".control", "set num_threads=1"]  # one thread a run (ngspice's default is two)
    for n, (code, test, card) in enumerate(points):
        lines += [f"alterparam code={code}", f"alterparam test={test}", "reset", card,
                  f"wrdata sp{n}.txt S_1_1 S_2_1 S_1_2 S_2_2", "destroy all"]
    lines += [".endc"]
    spice.run("stability", "\n".join(lines), folder, load=False)
    return [read(folder / f"sp{n}.txt") for n in range(len(points))]


def read(path):
    return spice.read_wrdata(path, NAMES)


def k_and_mu(data):
    return (twoport.rollett_k(data["s11"], data["s12"], data["s21"], data["s22"]),
            twoport.mu(data["s11"], data["s12"], data["s21"], data["s22"]))


def reflection_above_band(data):
    """(greatest |S11|, greatest |S22|) from 10 to 30 GHz."""
    above = data["scale"].real >= 10e9
    if not np.any(above):
        raise ValueError("the sweep holds no point from 10 to 30 GHz")
    return float(np.max(np.abs(data["s11"][above]))), float(np.max(np.abs(data["s22"][above])))


def coarse_card():
    return "sp dec 200 0.1g 30g"


def refine_cards(freq, k):
    cards = []
    for i in twoport.local_minima(k):
        lo, hi = freq[max(i - 2, 0)], freq[min(i + 2, len(freq) - 1)]
        cards.append((freq[i], f"sp lin 101 {lo:.6e} {hi:.6e}"))
    return cards


def main():
    folder = spice.workdir()
    states = [(code, test) for code in range(16) for test in (0, 1)]
    coarse = sweep([(code, test, coarse_card()) for code, test in states], folder)
    fine_points, owners = [], []
    for (code, test), data in zip(states, coarse):
        k, _ = k_and_mu(data)
        cards = refine_cards(data["scale"].real, k)
        if code != 15:  # outside the locked row, each code's lowest minimum is refined
            cards = [min(cards, key=lambda card: np.interp(card[0], data["scale"].real, k))]
        for _, card in cards:
            fine_points.append((code, test, card))
            owners.append((code, test))
    fine = sweep(fine_points, folder)
    worst = {}
    mu_least = (np.inf, 0.0)
    for (code, test), data in list(zip(states, coarse)) + list(zip(owners, fine)):
        k, m = k_and_mu(data)
        i = int(np.argmin(k))
        entry = worst.setdefault((code, test), [np.inf, 0.0])
        if k[i] < entry[0]:
            entry[0], entry[1] = float(k[i]), float(data["scale"][i].real)
        j = int(np.argmin(m))
        if m[j] < mu_least[0]:
            mu_least = (float(m[j]), float(data["scale"][j].real))
    above = [reflection_above_band(data) for data in coarse]
    k15 = min((worst[(15, t)] for t in (0, 1)), key=lambda e: e[0])
    (wcode, wtest), wentry = min(worst.items(), key=lambda item: item[1][0])
    for code in range(16):
        print(f"k_min_code{code} = {min(worst[(code, t)][0] for t in (0, 1)):.6g}")
    print(f"k_min = {k15[0]:.6g}")
    print(f"k_min_freq_ghz = {k15[1] / 1e9:.6g}")
    print(f"k_min_all_codes = {wentry[0]:.6g}")
    print(f"worst_code = {wcode}")
    print(f"worst_test = {wtest}")
    print(f"mu_min = {mu_least[0]:.6g}")
    print(f"mu_min_freq_ghz = {mu_least[1] / 1e9:.6g}")
    print(f"s11_max_above_band = {max(s11 for s11, _ in above):.6g}")
    print(f"s22_max_above_band = {max(s22 for _, s22 in above):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
