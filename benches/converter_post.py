"""Codes of the converter bench and their straight-line figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.codes import (codes_at, eight_inputs, fit_error_lsb, full_scale_v, gain_error_pct, rising_steps,  # noqa: E402
                          code_times, word_at)
from urbolt.waves import read_wrdata  # noqa: E402


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    bits = [f"v(dn{k})" for k in range(9, 0, -1)] + ["v(q)"]
    trim = [f"v(trim{k})" for k in range(5, -1, -1)]
    time, columns = read_wrdata(run / "converter.txt", ["v(dvalid)"] + trim + bits)

    # every DVALID comes after calibration
    edges = code_times(time, columns["v(dvalid)"], vdd)
    inputs = eight_inputs()
    if len(edges) != len(inputs):
        sys.exit(f"converter: {len(edges)} codes presented, expected {len(inputs)}")
    codes = codes_at(time, [columns[name] for name in bits], edges, vdd)
    trim_code = word_at(time, [columns[name] for name in trim], edges[0], vdd)

    ideal_step = 0.25 * 1024 / (2 * vref)
    for k, code in enumerate(codes):
        print(f"code_{k} = {code}")
    print(f"trim_code = {trim_code}")
    print(f"rising_steps = {rising_steps(codes, ideal_step)}")
    print(f"fit_error_lsb = {fit_error_lsb(inputs, codes):.3f}")
    print(f"gain_error_pct = {gain_error_pct(inputs, codes, vref):.3f}")
    print(f"full_scale_v = {full_scale_v(inputs, codes):.4f}")


if __name__ == "__main__":
    main()
