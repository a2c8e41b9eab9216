"""Merges the parallel MOS fingers of an extracted netlist: merge_fingers.py IN OUT."""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ADDED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def mos(fields, where):
    nets, model, params = fields[1:5], fields[5], {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"{where}: '{item}' is not a parameter")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ADDED + ("l",):
        if key not in params:
            raise NetlistError(f"{where}: the {model} has no {key}")
        value(params[key], where)
    return nets, model, params


# Magic extracts every finger of the DAC array as its own device. Fingers with the same model, length and
# nets (drain and source in either order) become one device with their widths, junction areas and
# perimeters added (drain and source taken in the first finger's order) and ng set to the count. A device
# with drain, gate and source on one net (a dummy) is dropped. Every other line is copied unchanged.
def merge(lines):
    out, groups = [], {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() in MOS_MODELS:
            nets, model, params = mos(fields, f"line {number}")
            drain, gate, source, bulk = nets
            if drain == gate == source:
                continue
            key = (model, params["l"], gate, bulk) + tuple(sorted((drain, source)))
            if key not in groups:
                groups[key] = (fields[0], nets, model, params, [])
                out.append(key)
            if (drain, source) != (groups[key][1][0], groups[key][1][2]):
                params = dict(params, **{"as": params["ad"], "ad": params["as"],
                                         "ps": params["pd"], "pd": params["ps"]})
            groups[key][4].append(params)
        else:
            out.append(line)
    if ".ends" not in "".join(line for line in out if isinstance(line, str)):
        raise NetlistError("no .ends: the netlist is cut short")

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        name, nets, model, first, fingers = groups[item]
        params = dict(first)
        for key in ADDED:
            params[key] = f"{sum(value(p[key], name) for p in fingers):.6g}"
        params["ng"] = str(sum(int(p.get("ng", "1")) for p in fingers))
        text.append(" ".join([name, *nets, model] + [f"{k}={v}" for k, v in params.items()]) + "\n")
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py IN OUT")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        text = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers.py: {error}")
    with open(target, "w") as handle:
        handle.writelines(text)


if __name__ == "__main__":
    main()
