"""Codes of the converter bench and their straight-line figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.codes import codes_at, eight_inputs, fit_error_lsb, gain_error_pct, rising_steps, sample_times  # noqa: E402
from urbolt.waves import read_wrdata  # noqa: E402


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    bits = [f"v(dout{k})" for k in range(9, -1, -1)]
    time, columns = read_wrdata(run / "converter.txt", ["v(sample)"] + bits)

    # each frame's code is read where the next frame starts sampling
    edges = sample_times(time, columns["v(sample)"], vdd)
    inputs = eight_inputs()
    if len(edges) != len(inputs):
        sys.exit(f"converter: {len(edges)} frames ended, expected {len(inputs)}")
    codes = codes_at(time, [columns[name] for name in bits], edges, vdd)

    ideal_step = 0.25 * 1024 / (2 * vref)
    for k, code in enumerate(codes):
        print(f"code_{k} = {code}")
    print(f"rising_steps = {rising_steps(codes, ideal_step)}")
    print(f"fit_error_lsb = {fit_error_lsb(inputs, codes):.3f}")
    print(f"gain_error_pct = {gain_error_pct(inputs, codes, vref):.3f}")


if __name__ == "__main__":
    main()
