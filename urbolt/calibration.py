"""Offset calibration of the model over many seeds at every corner, and its drift with temperature."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from urbolt import model
from urbolt.model import RunError

CORNERS = ["tt", "slow_cold", "fast_hot"]

# drift at the tt process, calibrated at the corner's own 27 C
DRIFT_CORNER = "tt"
REFERENCE_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = [-40.0, 125.0]

# Untrimmed offset sigma of the extracted comparator, 30 samples at tt. Mismatch hardly
# moves with the corner, so every corner draws from it.
OFFSET_SIGMA = 2.87e-3
DRAWS = 200
GENERATOR_SEED = 1

# model noise seeds: draw k takes seed k, and the named cases theirs from CASE_SEED on
CASE_SEED = 100001

INSERTED = 3e-3
LIMIT = 0.5e-3
TRIM_CODES = model.TRIM_CODES

KEYS = re.compile(r"^(offset|noise|trim_half_shift|trim_shift)\s")
HEADING = re.compile(r"^#\s*(\S+) at (\S+) C\s*$")

# The model bench stops at its parameter file, so its sine rows are left unmeasured
# and sign-off exits with 1. Only those complaints are allowed.
UNMEASURED_SINE = re.compile(r"^row \w+, not measured: .*no line 'sndr_db = number' was printed")


def run_folder_name(corner, temperature=None):
    return corner if temperature is None else f"{corner}_temp{temperature:g}"


# parameter files

def read_trim_parameters(path):
    """Corner, temperature, offset, noise and trim shifts of a model parameter file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no parameter file")
    lines = path.read_text().splitlines()
    heading = HEADING.match(lines[0]) if lines else None
    if not heading:
        raise RunError(f"{path}: the first line does not name the corner and temperature")
    values = {}
    table = []
    for line in lines[1:]:
        if not KEYS.match(line):
            continue
        fields = line.split()
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise RunError(f"{path}: not a number in '{line}'") from None
        if not all(math.isfinite(number) for number in numbers):
            raise RunError(f"{path}: not a finite number in '{line}'")
        if fields[0] == "trim_shift":
            if len(numbers) != 2 or numbers[0] != int(numbers[0]):
                raise RunError(f"{path}: '{line}' is not a code and a shift")
            table.append((int(numbers[0]), numbers[1]))
        else:
            if len(numbers) != 1 or fields[0] in values:
                raise RunError(f"{path}: '{line}' is not one value given once")
            values[fields[0]] = numbers[0]
    missing = [key for key in ("offset", "noise", "trim_half_shift") if key not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    table.sort()
    codes = [code for code, _ in table]
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != TRIM_CODES - 1 or len(set(codes)) != len(codes):
        raise RunError(f"{path}: trim_shift at codes {codes}, need each once with 0 and {TRIM_CODES - 1}")
    shifts = [shift for _, shift in table]
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise RunError(f"{path}: trim_shift does not rise with the code")
    try:
        temperature = float(heading.group(2))
    except ValueError:
        raise RunError(f"{path}: temperature {heading.group(2)} is not a number") from None
    return {"corner": heading.group(1), "temperature": temperature, "offset": values["offset"],
            "noise": values["noise"], "half": values["trim_half_shift"],
            "codes": np.array(codes, dtype=float), "shifts": np.array(shifts)}


def run_parameters(folder):
    """The parameter file of the one model run under a sign-off output folder."""
    found = sorted(Path(folder).glob("**/model.params"))
    if len(found) != 1:
        raise RunError(f"{folder}: {len(found)} model parameter files, expected one")
    return found[0]


def with_offset(text, offset):
    """A parameter file's text with its offset line replaced."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.split()[:1] == ["offset"]]
    if len(places) != 1:
        raise RunError(f"{len(places)} offset lines, expected one")
    lines[places[0]] = f"offset {offset:.9g}"
    return "\n".join(lines) + "\n"


# offsets and residuals

def shift_at(trim, code):
    return np.interp(code, trim["codes"], trim["shifts"])


def mean_step(trim):
    return (trim["shifts"][-1] - trim["shifts"][0]) / (TRIM_CODES - 1)


def residual(trim, offset, code):
    """Threshold left at a trim code: the offset less the trim's shift there."""
    return offset - shift_at(trim, code)


def drawn_mismatch(count=DRAWS, sigma=OFFSET_SIGMA, seed=GENERATOR_SEED):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def cases(trim):
    """Named offsets: 3 mV inserted each way on the nominal offset, and offsets near the trim's ends.

    The trim brings an offset between its end shifts within half a step, so a quarter
    step inside each end must still be trimmed, and one step past it stops at the end.
    """
    step = mean_step(trim)
    low, high = trim["shifts"][0], trim["shifts"][-1]
    return [
        ("3 mV inserted", trim["offset"] + INSERTED),
        ("-3 mV inserted", trim["offset"] - INSERTED),
        ("a quarter step inside the top", high - step / 4),
        ("a quarter step inside the bottom", low + step / 4),
        ("a step past the top", high + step),
        ("a step past the bottom", low - step),
    ]


def residual_statistics(residuals, codes, limit=LIMIT):
    """Mean, sigma, the 3 sigma span about the mean, the worst, and the counts past the limit and at an end."""
    residuals = np.asarray(residuals, dtype=float)
    codes = np.asarray(codes)
    if residuals.ndim != 1 or residuals.size < 2 or codes.shape != residuals.shape:
        raise RunError(f"{residuals.size} residuals and {codes.size} codes, need two or more of each, alike")
    if not np.all(np.isfinite(residuals)):
        raise RunError("a residual is not finite")
    mean = float(residuals.mean())
    sigma = float(residuals.std(ddof=1))
    worst = float(residuals[np.argmax(np.abs(residuals))])
    return {
        "count": int(residuals.size),
        "mean": mean,
        "sigma": sigma,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "span": abs(mean) + 3 * sigma,
        "worst": worst,
        "beyond": int(np.count_nonzero(np.abs(residuals) > limit)),
        "at_end": int(np.count_nonzero((codes == 0) | (codes == TRIM_CODES - 1))),
    }


def statistics_line(label, figures):
    return (f"{label:24} {figures['count']:4d} {figures['mean'] * 1e3:+8.3f} {figures['sigma'] * 1e3:7.3f} "
            f"{figures['low'] * 1e3:+8.3f} {figures['high'] * 1e3:+8.3f} {figures['worst'] * 1e3:+8.3f} "
            f"{figures['beyond']:6d} {figures['at_end']:6d}")


STATISTICS_HEADING = (f"{'':24} {'runs':>4} {'mean':>8} {'sigma':>7} {'-3sigma':>8} {'+3sigma':>8} "
                      f"{'worst':>8} {'>0.5mV':>6} {'at end':>6}")


def recalibration_limits(reference, drifted, limit=LIMIT, reference_temperature=REFERENCE_TEMPERATURE):
    """Largest cooling and heating from the calibration temperature that keep the 3 sigma span within the limit.

    `reference` holds each draw's residual at the calibration temperature and `drifted`
    maps each other temperature to the same draws' residuals there. Each residual is
    taken as straight in temperature between the calibration and each measured end, so
    a limit that reaches a measured end is only known to be at least that far.
    Returns {"cooling": (degrees, reached_end), "heating": (degrees, reached_end)}.
    """
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise RunError("need two or more residuals at the calibration temperature")
    found = {}
    for direction, sign in (("cooling", -1), ("heating", 1)):
        ends = [temperature for temperature in drifted if sign * (temperature - reference_temperature) > 0]
        if len(ends) != 1:
            raise RunError(f"{len(ends)} temperatures for {direction}, expected one")
        end = ends[0]
        far = np.asarray(drifted[end], dtype=float)
        if far.shape != reference.shape:
            raise RunError(f"{far.size} residuals at {end:g} C against {reference.size} at the calibration")
        span = abs(end - reference_temperature)
        allowed = None
        for degrees in np.arange(0, math.floor(span) + 1):
            moved = reference + (far - reference) * degrees / span
            if abs(moved.mean()) + 3 * moved.std(ddof=1) > limit:
                break
            allowed = int(degrees)
        found[direction] = (allowed, allowed == math.floor(span))
    return found


def recalibration_rule(limits):
    """The temperature change after which the offset must be calibrated again, in whole degrees."""
    allowed = [degrees for degrees, _ in limits.values()]
    if any(degrees is None for degrees in allowed):
        return None
    return min(allowed)


# block runs

def judge_block_runs(status, output):
    """Whether a parameters-only run of the model bench succeeded, from sign-off's status and output."""
    complaints = [line for line in output.splitlines() if line.startswith("row ") or "exited with" in line]
    others = [line for line in complaints if not UNMEASURED_SINE.match(line)]
    if others:
        raise RunError(others[0].strip()[:400])
    if status not in (0, 1) or (status == 1 and not complaints):
        raise RunError(f"signoff sim exited with {status}: {output.strip()[-400:]}")


def block_runs_command(args):
    """The model bench's block runs at one corner and temperature, stopped at the parameter file."""
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/urbolt.toml", "model", "--corner", args.corner, "--at", "frames=0",
               "-j", "1", "--out", str(out)]
    if args.temp is not None:
        command += ["--at", f"temp={args.temp:g}"]
    if args.workers:
        command += ["--at", f"workers={args.workers}"]
    if args.schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=model.ROOT)
    output = result.stdout + result.stderr
    print(output, end="")
    judge_block_runs(result.returncode, output)
    trim = read_trim_parameters(run_parameters(out))
    wanted = REFERENCE_TEMPERATURE if args.temp is None and args.corner == DRIFT_CORNER else args.temp
    if trim["corner"] != args.corner or (wanted is not None and trim["temperature"] != wanted):
        raise RunError(f"{out}: parameters of {trim['corner']} at {trim['temperature']:g} C")
    print_trim_line(trim)


# model runs

def calibrate_draws(image, params_path, folder, offsets, first_seed):
    """Trim code found by the model's calibration for each offset, each with its own noise seed."""
    text = Path(params_path).read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draw_params = folder / "draw.params"
    codes = []
    for index, offset in enumerate(offsets):
        draw_params.write_text(with_offset(text, offset))
        codes.append(model.calibrate(image, draw_params, folder / "trim.txt", noise=True, seed=first_seed + index))
    return np.array(codes)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "offset_mv", "code", "residual_mv"])
        for label, offset, code, value in rows:
            writer.writerow([label, f"{offset * 1e3:.4f}", code, f"{value * 1e3:.4f}"])


def print_trim_line(trim):
    print(f"{trim['corner']} at {trim['temperature']:g} C: offset {trim['offset'] * 1e3:+.3f} mV, "
          f"noise {trim['noise'] * 1e6:.1f} uV, step {mean_step(trim) * 1e6:.1f} uV, "
          f"half step {trim['half'] * 1e6:.1f} uV, range {trim['shifts'][0] * 1e3:+.2f} to "
          f"{trim['shifts'][-1] * 1e3:+.2f} mV")


def corner_record(image, folder, corner, mismatch):
    """Calibrate every draw and case at one corner; print and return the codes of the draws."""
    params_path = run_parameters(folder / run_folder_name(corner))
    trim = read_trim_parameters(params_path)
    if trim["corner"] != corner:
        raise RunError(f"{params_path}: parameters of corner {trim['corner']}")
    print_trim_line(trim)

    offsets = trim["offset"] + mismatch
    work = folder / "draws" / corner
    codes = calibrate_draws(image, params_path, work, offsets, 1)
    residuals = residual(trim, offsets, codes)
    rows = [(index + 1, offset, code, value) for index, (offset, code, value) in enumerate(zip(offsets, codes, residuals))]

    print(STATISTICS_HEADING)
    print(statistics_line(f"{corner}, drawn", residual_statistics(residuals, codes)))
    named = cases(trim)
    case_codes = calibrate_draws(image, params_path, work, [offset for _, offset in named], CASE_SEED)
    for (label, offset), code in zip(named, case_codes):
        value = residual(trim, offset, code)
        rows.append((label, offset, int(code), value))
        print(f"  {label:34} offset {offset * 1e3:+7.3f} mV, code {int(code):2d}, residual {value * 1e3:+.3f} mV")
    write_table(folder / f"residuals_{corner}.csv", rows)
    return trim, codes


def drift_record(folder, trim, mismatch, codes):
    """Residuals of the codes found at the calibration temperature, read at the other temperatures."""
    if trim["temperature"] != REFERENCE_TEMPERATURE:
        raise RunError(f"the calibration at {DRIFT_CORNER} ran at {trim['temperature']:g} C, "
                       f"not {REFERENCE_TEMPERATURE:g} C")
    offsets = trim["offset"] + mismatch
    reference = residual(trim, offsets, codes)
    drifted = {}
    print(STATISTICS_HEADING)
    print(statistics_line(f"{trim['temperature']:g} C, calibrated", residual_statistics(reference, codes)))
    for temperature in DRIFT_TEMPERATURES:
        hot_or_cold = read_trim_parameters(run_parameters(folder / run_folder_name(DRIFT_CORNER, temperature)))
        if hot_or_cold["corner"] != DRIFT_CORNER or hot_or_cold["temperature"] != temperature:
            raise RunError(f"the {temperature:g} C run holds {hot_or_cold['corner']} at {hot_or_cold['temperature']:g} C")
        print_trim_line(hot_or_cold)
        # the mismatch part stays; the nominal offset and the step are the temperature's own
        drifted[temperature] = residual(hot_or_cold, hot_or_cold["offset"] + mismatch, codes)
        print(statistics_line(f"{temperature:g} C, same codes", residual_statistics(drifted[temperature], codes)))
    return reference, drifted


def record_command(args):
    folder = Path(args.folder)
    image = model.compile_model(folder, model.ROOT)
    mismatch = drawn_mismatch(args.draws)
    print(f"{args.draws} draws of {OFFSET_SIGMA * 1e3:.2f} mV sigma (generator seed {GENERATOR_SEED}, "
          f"drawn sigma {mismatch.std(ddof=1) * 1e3:.3f} mV), model noise on, one seed a draw; residuals in mV")

    found = {}
    for corner in CORNERS:
        print()
        found[corner] = corner_record(image, folder, corner, mismatch)

    print()
    print(f"Drift at {DRIFT_CORNER}: codes found at {REFERENCE_TEMPERATURE:g} C, read at "
          f"{' and '.join(f'{t:g}' for t in DRIFT_TEMPERATURES)} C with the mismatch held")
    trim, codes = found[DRIFT_CORNER]
    reference, drifted = drift_record(folder, trim, mismatch, codes)
    limits = recalibration_limits(reference, drifted)
    for temperature, far in drifted.items():
        moved = far - reference
        span = abs(moved.mean()) + 3 * moved.std(ddof=1)
        change = abs(temperature - REFERENCE_TEMPERATURE)
        print(f"drift alone to {temperature:g} C: {span * 1e3:.3f} mV at 3 sigma about its mean, "
              f"{span / change * 1e6:.1f} uV a degree")
    for direction, (degrees, reached) in limits.items():
        if degrees is None:
            print(f"{direction}: the 3 sigma span is past {LIMIT * 1e3:g} mV at the calibration temperature")
        else:
            print(f"{direction}: within {LIMIT * 1e3:g} mV at 3 sigma for {'at least ' if reached else ''}{degrees} C")
    rule = recalibration_rule(limits)
    if rule is None:
        print(f"recalibration rule: none, the residual is past {LIMIT * 1e3:g} mV at 3 sigma without any change")
    else:
        print(f"recalibration rule: calibrate again after a temperature change of more than {rule} C")


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration record of the model from block runs at each corner")
    commands = parser.add_subparsers(dest="command", required=True)
    blocks = commands.add_parser("blocks", help="the model bench's block runs at one corner, parameters only")
    blocks.add_argument("--corner", required=True)
    blocks.add_argument("--temp", type=float, help="temperature (C) in place of the corner's")
    blocks.add_argument("--workers", type=int, help="ngspice runs at once")
    blocks.add_argument("--schematic", action="store_true", help="simulate the schematics")
    blocks.add_argument("--out", required=True, help="sign-off output folder")
    record = commands.add_parser("record", help="calibrate the drawn offsets at every corner and read the drift")
    record.add_argument("folder", help="folder of the block runs, one sign-off output folder a corner")
    record.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    try:
        if args.command == "blocks":
            block_runs_command(args)
        elif args.draws < 2:
            raise RunError("need two draws or more")
        else:
            record_command(args)
    except (RunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
