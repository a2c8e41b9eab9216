"""Each device group's share of the output noise, from ngspice's per-device noise densities."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from rfsim.rf_figures import K_BOLTZMANN, T0, Z_SOURCE


class NoiseSplitError(ValueError):
    """A noise file that is missing, garbled, or whose device densities do not add up to the total."""


def read_raw_ascii(path):
    """{vector name: real values} of an ngspice ASCII raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseSplitError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseSplitError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseSplitError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseSplitError(f"{path}: {len(numbers)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseSplitError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseSplitError(f"{path}: a value is not finite")
    found = {}
    for column, name in enumerate(names):
        found.setdefault(name, table[:, column])  # ngspice repeats some component names
    return found


def device_totals(vectors):
    """{device: output noise density} of each device's own total; its components (NAME_suffix) are
    left out, since the total holds them."""
    devices = {name[len("onoise_"):]: value for name, value in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    return {name: value for name, value in devices.items()
            if not any(name.startswith(other + "_") for other in devices if other != name)}


def shares(vectors, groups, index=0):
    """{group: share of the output noise power} at point `index`, the 50 ohm source included.

    groups: [(group, regex on the device path)]; the first match wins and a device that matches none is
    an error. The source resistor is simulated noiseless, so its share is 4 k T0 50 ohm times the power
    gain |onoise/inoise|^2. The device totals must add up to onoise_spectrum within 1 %."""
    for need in ("onoise_spectrum", "inoise_spectrum"):
        if need not in vectors:
            raise NoiseSplitError(f"no {need} in the noise vectors")
    total = float(vectors["onoise_spectrum"][index]) ** 2
    referred = float(vectors["inoise_spectrum"][index]) ** 2
    if total <= 0 or referred <= 0:
        raise NoiseSplitError("zero output or input-referred noise")
    power = {group: 0.0 for group, _ in groups}
    summed = 0.0
    for device, density in device_totals(vectors).items():
        square = float(density[index]) ** 2
        summed += square
        for group, pattern in groups:
            if re.search(pattern, device):
                power[group] += square
                break
        else:
            raise NoiseSplitError(f"device {device} is in no group")
    if abs(summed - total) > 0.01 * total:
        raise NoiseSplitError(f"the device densities add up to {summed:.4g} V^2/Hz, the total is {total:.4g}")
    power["source"] = 4 * K_BOLTZMANN * T0 * Z_SOURCE * total / referred
    whole = sum(power.values())
    return {group: value / whole for group, value in power.items()}


def instance_groups(netlist, cell, path, kinds):
    """[(group, regex)] for each device instance of subcircuit `cell` in a netlist's text, grouped by its
    model as `kinds` ({model: group}) gives it; path is the instance's place (".xdut.xn."). Names come
    from the netlist, so a schematic and an extracted cell (X0, X1, ...) are grouped alike."""
    found, inside = [], False
    for line in netlist.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
        elif inside and word.startswith(".ends"):
            return found
        elif inside and word[0] == "x":
            models = [field.lower() for field in fields[1:] if "=" not in field]
            if not models:
                raise NoiseSplitError(f"garbled instance line '{line}' in {cell}")
            group = kinds.get(models[-1])
            if group:
                found.append((group, re.escape(path) + re.escape(word) + r"\."))
    raise NoiseSplitError(f"no complete .subckt {cell} in the netlist")
