import math
import os
import re
import sys

GROUPS = [
    ("in_r1_uv", re.compile(r"\.xdut\.xr[pn]\d+\.")),
    ("in_dac_uv", re.compile(r"\.xdut\.xdac\.")),
    ("in_ota_uv", re.compile(r"\.xdut\.xota\.")),
    ("in_bias_uv", re.compile(r"\.xbias\.")),
]
PREFIX = re.compile(r"^inoise_total[._](.+)$")
TOLERANCE = 0.01


def read_totals(path):
    totals = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                totals[match.group(1)] = float(match.group(2))
    if "inoise_total" not in totals:
        raise ValueError(f"{path} has no inoise_total")
    return totals


def device_totals(totals):
    """Keep one entry per device: drop names that extend another name by '.part' or '_part'."""
    names = {}
    for key, value in totals.items():
        match = PREFIX.match(key)
        if match:
            names[match.group(1)] = value
    devices = {}
    for name, value in names.items():
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if any(name[:cut] in names for cut in cuts):
            continue
        devices[name] = value
    if not devices:
        raise ValueError("no per-device noise totals")
    return devices


def group(totals):
    devices = device_totals(totals)
    squares = {name: 0.0 for name, _ in GROUPS}
    squares["in_other_uv"] = 0.0
    for device, value in devices.items():
        for name, pattern in GROUPS:
            if pattern.search("." + device + "."):
                squares[name] += value * value
                break
        else:
            squares["in_other_uv"] += value * value
    whole = totals["inoise_total"]
    summed = math.sqrt(sum(squares.values()))
    if whole <= 0 or abs(summed - whole) > TOLERANCE * whole:
        raise ValueError(f"device parts sum to {summed:.4g} V, total is {whole:.4g} V")
    return {name: 1e6 * math.sqrt(value) for name, value in squares.items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_parts.txt")
    try:
        parts = group(read_totals(path))
    except (OSError, ValueError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
