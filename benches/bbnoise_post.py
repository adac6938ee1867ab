#!/usr/bin/env python3
# ==================================================================================================
# bbnoise_post.py  Baseband noise estimate from the bbnoise bench
# ==================================================================================================
"""The square demodulator folds the TIA's output noise from every odd carrier harmonic into the
baseband with weight 8/(pi^2 k^2). The filter's own sources (its resistors, its OTA and the
demodulator's switches) are read at 1 kHz at the filter's output and referred to its input through
its gain. The sum is referred to the bridge through the rectified sensitivity 4 Z_d V_car f_car,
with V_car the supply (the drivers swing rail to rail)."""
import math
import os
import re
import sys

CARRIER_HZ = 200e3
HARMONICS = list(range(1, 32, 2))
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


class Garbled(Exception):
    pass


# ---- reading -------------------------------------------------------------------------------------

def read_pairs(path):
    """[(name, value)] of the "name = value" lines that ngspice's print writes, in file order."""
    with open(path) as stream:
        return read_pairs_text(stream.read(), path)


def read_pairs_text(text, path="text"):
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise Garbled(f"{path} line {number}: not a printed value")
        try:
            pairs.append((found.group(1), float(found.group(2))))
        except ValueError:
            raise Garbled(f"{path} line {number}: {found.group(2)!r} is no number") from None
    if not pairs:
        raise Garbled(f"{path} is empty")
    return pairs


def read_one(path):
    pairs = read_pairs(path)
    if len(pairs) != 1:
        raise Garbled(f"{path}: {len(pairs)} values, one expected")
    return pairs[0][1]


def harmonics(pairs):
    """{k: output noise in V/rtHz} from alternating frequency and onoise_spectrum lines."""
    spectrum = {}
    names = [name for name, _ in pairs]
    if names != ["frequency", "onoise_spectrum"] * (len(pairs) // 2) or len(pairs) % 2:
        raise Garbled("the harmonics file must alternate frequency and onoise_spectrum")
    for (_, frequency), (_, noise) in zip(pairs[0::2], pairs[1::2]):
        k = frequency / CARRIER_HZ
        if abs(k - round(k)) > 1e-6 or round(k) % 2 == 0:
            raise Garbled(f"{frequency:g} Hz is no odd harmonic of the carrier")
        spectrum[round(k)] = noise
    if sorted(spectrum) != HARMONICS:
        raise Garbled(f"harmonics {sorted(spectrum)} run, {HARMONICS} expected")
    return spectrum


def device_totals(pairs):
    """{device: V/rtHz} for every noise source whose parts are also listed under its name."""
    names = [name for name, _ in pairs]
    values = dict(pairs)
    totals = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(other.startswith(name + "_") for other in names):
            totals[name[len("onoise_"):]] = values[name]
    if not totals:
        raise Garbled("no noise source in the 1 kHz run")
    return totals


def filter_shares(totals):
    """Squared output noise (V^2/Hz) of the filter's resistors, its OTA and the switches."""
    shares = {"res": 0.0, "ota": 0.0, "sw": 0.0}
    for device, noise in totals.items():
        path = device.split(".")
        if len(path) < 3:
            continue
        block, leaf = path[1], path[-1]
        if block == "xlpf":
            shares["ota" if leaf.startswith("nsg13") else "res"] += noise ** 2
        elif block == "xdemod":
            shares["sw"] += noise ** 2
    if shares["res"] == 0 or shares["ota"] == 0 or shares["sw"] == 0:
        raise Garbled("the 1 kHz run holds no filter resistor, OTA device or switch")
    return shares


# ---- figures -------------------------------------------------------------------------------------

def figures(tz_ohm, gain, spectrum, shares, vdd):
    per_farad = 4 * tz_ohm * vdd * CARRIER_HZ
    folded = sum(8 / (math.pi ** 2 * k ** 2) * spectrum[k] ** 2 for k in HARMONICS)
    parts = {"tia": folded}
    parts.update({name: value / gain ** 2 for name, value in shares.items()})
    result = {f"{name}_zf": math.sqrt(value) / per_farad * 1e21 for name, value in parts.items()}
    result["cn_zf"] = math.sqrt(sum(parts.values())) / per_farad * 1e21
    result["tia_fold_nv"] = math.sqrt(folded) * 1e9
    result["sens_mv_ff"] = per_farad * gain * 1e-15 * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        tz_ohm = read_one(os.path.join(folder, "bbnoise_tz.txt"))
        gain = read_one(os.path.join(folder, "bbnoise_gain.txt"))
        spectrum = harmonics(read_pairs(os.path.join(folder, "bbnoise_tia.txt")))
        shares = filter_shares(device_totals(read_pairs(os.path.join(folder, "bbnoise_parts.txt"))))
        if tz_ohm <= 0 or gain <= 0:
            raise Garbled(f"transimpedance {tz_ohm:g} and gain {gain:g} must be positive")
        result = figures(tz_ohm, gain, spectrum, shares, vdd)
    except (Garbled, OSError, KeyError, ValueError) as error:
        print(f"bbnoise_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
