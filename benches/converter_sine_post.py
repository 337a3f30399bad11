"""Codes of the converter sine bench and their spectral figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.codes import codes_at, code_times  # noqa: E402
from urbolt.spectrum import print_figures, sine_figures, write_codes  # noqa: E402
from urbolt.waves import read_wrdata  # noqa: E402


def whole(name, least=1):
    text = os.environ.get(name)
    if text is None:
        raise ValueError(f"{name} is not set; run the bench through make sine")
    value = float(text)
    if value != int(value) or value < least:
        raise ValueError(f"{name} = {text} is not a whole number of at least {least}")
    return int(value)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    frames = whole("SIGNOFF_FRAMES")
    cycles = whole("SIGNOFF_CYCLES")
    span = whole("SIGNOFF_SPAN") if "SIGNOFF_SPAN" in os.environ else frames
    first = whole("SIGNOFF_FIRST", least=0) if "SIGNOFF_FIRST" in os.environ else 0
    if span > frames or first % span or first + span > frames:
        raise ValueError(f"segment of {span} frames from frame {first} does not tile {frames}")
    bits = [f"v(dn{k})" for k in range(9, 0, -1)] + ["v(q)"]
    time, columns = read_wrdata(run / "converter_sine.txt", ["v(dvalid)"] + bits)

    # every DVALID comes after calibration
    edges = code_times(time, columns["v(dvalid)"], vdd)
    if len(edges) != span:
        raise ValueError(f"{len(edges)} codes presented, expected {span}")
    codes = codes_at(time, [columns[name] for name in bits], edges, vdd)

    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    write_codes(run / "codes.txt", codes)
    if span < frames:
        write_codes(Path("build/sine") / f"codes_{corner}_{frames}_from{first:05d}.txt", codes)
        print(f"segment_lowest_code = {int(codes.min())}")
        print(f"segment_highest_code = {int(codes.max())}")
        return
    write_codes(Path("build/sine") / f"codes_{corner}_{frames}.txt", codes)
    print_figures(sine_figures(codes, cycles))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"converter_sine: {error}")
