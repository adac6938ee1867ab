#!/usr/bin/env python3
# ==================================================================================================
# lpf_post.py  Section poles of the baseband filter from its response
# ==================================================================================================
import math
import os
import sys

import numpy as np

# Points up to this frequency are fitted, with a fourth-order term that takes up the OTA's own
# poles. The sections are the roots below F_SECTION, which must be one real pole and one pair.
F_FIT = 1e6
F_SECTION = 500e3
COLUMNS = ["frequency", "hr", "hi"]


class Garbled(Exception):
    pass


def read_response(path):
    """(frequency, complex response) from an ngspice wrdata file written with wr_singlescale and
    wr_vecnames."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise Garbled(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if names != COLUMNS:
        raise Garbled(f"{path}: columns {' '.join(names)}, not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise Garbled(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise Garbled(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if len(data) < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise Garbled(f"{path}: frequency is not increasing over ten points or more")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def sections(frequency, response, f_fit=F_FIT, f_section=F_SECTION):
    """(pole_hz, f0_hz, q) of the roots below f_section of the quartic that fits 1/H below f_fit:
    one real pole and one complex pair."""
    keep = frequency <= f_fit
    if np.count_nonzero(keep) < 10:
        raise Garbled(f"fewer than ten points below {f_fit:g} Hz")
    # 1/H = c0 + c1 s + c2 s^2 + c3 s^3 + c4 s^4 with real c, s in units of 2 pi 10 kHz
    w = frequency[keep] / 1e4
    inverse = 1 / response[keep]
    scale = np.abs(inverse)
    even, _, _, _ = np.linalg.lstsq(np.column_stack([np.ones_like(w), -w ** 2, w ** 4]) / scale[:, None],
                                    inverse.real / scale, rcond=None)
    odd, _, _, _ = np.linalg.lstsq(np.column_stack([w, -w ** 3]) / scale[:, None], inverse.imag / scale, rcond=None)
    c0, c2, c4 = even
    c1, c3 = odd
    roots = np.roots([c4, c3, c2, c1, c0]) * 2 * math.pi * 1e4
    low = [r for r in roots if abs(r) < 2 * math.pi * f_section]
    real = [r for r in low if abs(r.imag) < 1e-6 * abs(r)]
    pair = [r for r in low if r.imag > 1e-6 * abs(r)]
    if len(low) != 3 or len(real) != 1 or len(pair) != 1 or real[0].real >= 0 or pair[0].real >= 0:
        raise Garbled(f"the roots below {f_section:g} Hz are not one stable real pole and one stable pair: "
                      f"{roots / (2 * math.pi)}")
    w0 = abs(pair[0])
    return -real[0].real / (2 * math.pi), w0 / (2 * math.pi), w0 / (-2 * pair[0].real)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pole, f0, q = sections(*read_response(os.path.join(folder, "lpf_h.txt")))
    except (Garbled, OSError) as error:
        print(f"lpf_post: error: {error}", file=sys.stderr)
        return 1
    print(f"pole_khz = {pole / 1e3:.6g}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"q = {q:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
