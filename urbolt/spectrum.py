"""Spectral figures of a coherent sine record of converter codes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SHORTEST_RECORD = 32
HARMONICS = range(2, 10)

# 63 is not prime, but it is prime to 128 and is the plan's record
STANDARD_CYCLES = {128: 63, 1024: 503}

# A coherent record leaves only noise beside the fundamental. We take a
# neighbour bin far above the mean noise bin as leakage, because a slip of
# a fraction of a bin puts its energy next to the fundamental first.
LEAKAGE_RATIO = 20.0


def power_spectrum(codes):
    """One-sided power per bin, bins 0 to N/2, of a record with its mean removed."""
    record = np.asarray(codes, dtype=float)
    record = record - record.mean()
    spectrum = np.fft.rfft(record) / record.size
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    return power


def alias_bin(frequency_bin, points):
    """Bin at which a tone of `frequency_bin` cycles per record lands after sampling."""
    folded = frequency_bin % points
    return min(folded, points - folded)


def check_record(codes):
    if codes is None:
        raise ValueError("no codes given")
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes are not numbers") from None
    if record.ndim != 1:
        raise ValueError(f"codes must be one record, not an array of shape {record.shape}")
    if record.size < SHORTEST_RECORD:
        raise ValueError(f"{record.size} codes, need {SHORTEST_RECORD} or more")
    if not np.all(np.isfinite(record)):
        raise ValueError("codes hold a non-finite value")
    if np.any(record != np.round(record)):
        raise ValueError("codes hold a value that is not a whole number")
    if np.ptp(record) == 0:
        raise ValueError("codes are constant, there is no sine")
    return record


def sine_figures(codes, cycles=None):
    """SNDR, SFDR, THD, HD3 and ENOB of a coherent sine, with the code range.

    `cycles` is the number of input periods in the record. Without it the
    largest bin is taken as the fundamental. The record must be coherent:
    the cycle count prime to the number of points, and no leakage beside
    the fundamental.
    """
    record = check_record(codes)
    points = record.size
    power = power_spectrum(record)

    if cycles is None:
        cycles = int(np.argmax(power[1:])) + 1
    if cycles != int(cycles) or not 0 < cycles < points / 2:
        raise ValueError(f"{cycles} cycles in {points} points is not a sine below Nyquist")
    cycles = int(cycles)
    if math.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles and {points} points share a factor, the record repeats")

    signal = power[cycles]
    harmonic_bins = sorted({alias_bin(order * cycles, points) for order in HARMONICS})
    others = np.ones(power.size, dtype=bool)
    others[0] = False
    others[cycles] = False
    if signal <= 0 or not np.any(others):
        raise ValueError("no signal in the fundamental bin")

    noise_only = others.copy()
    noise_only[harmonic_bins] = False
    neighbours = [k for k in (cycles - 1, cycles + 1) if 0 < k < power.size and noise_only[k]]
    if neighbours and np.count_nonzero(noise_only) > len(neighbours):
        rest = noise_only.copy()
        rest[neighbours] = False
        mean_noise = power[rest].mean()
        worst = max(power[k] for k in neighbours)
        if worst > LEAKAGE_RATIO * mean_noise and worst > 1e-12 * signal:
            raise ValueError(
                f"bin beside the fundamental at {10 * math.log10(worst / signal):.1f} dBc, "
                f"the record is not coherent"
            )

    noise_and_distortion = power[others].sum()
    spur = power[others].max()
    distortion = power[harmonic_bins].sum()
    third = power[alias_bin(3 * cycles, points)]
    if noise_and_distortion <= 0:
        raise ValueError("the record holds no error at all, which no quantised sine can")
    if third <= 0:
        raise ValueError("the third harmonic's bin is empty, so HD3 has no value in dB")

    sndr = 10 * math.log10(signal / noise_and_distortion)
    return {
        "cycles": cycles,
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "thd_db": 10 * math.log10(distortion / signal),
        "hd3_dbc": 10 * math.log10(third / signal),
        "enob": (sndr - 1.76) / 6.02,
        "lowest_code": int(record.min()),
        "highest_code": int(record.max()),
    }


def read_codes(path):
    """Codes from a text file, one whole number a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such codes file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            codes.append(int(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a code: {line!r}") from None
    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(codes)


def write_codes(path, codes):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{int(code)}\n" for code in codes))


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if name == "cycles":
            continue
        text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}", file=stream)


def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def sine_cycles(frames):
    """Input periods for a record of `frames` codes, a little under half the frame rate."""
    if frames in STANDARD_CYCLES:
        return STANDARD_CYCLES[frames]
    if frames < SHORTEST_RECORD:
        raise ValueError(f"{frames} frames, need {SHORTEST_RECORD} or more")
    target = 0.49 * frames
    candidates = [n for n in range(2, frames // 2) if is_prime(n) and frames % n]
    return min(candidates, key=lambda n: (abs(n - target), n))


def main(argv=None):
    parser = argparse.ArgumentParser(description="coherent sine records of converter codes")
    commands = parser.add_subparsers(dest="command", required=True)
    figures_command = commands.add_parser("figures", help="spectral figures of a codes file")
    figures_command.add_argument("codes", nargs="+", help="text files, one code a line, joined in the order given")
    figures_command.add_argument("--cycles", type=int, help="input periods in the record (default: largest bin)")
    cycles_command = commands.add_parser("cycles", help="input periods for a record length")
    cycles_command.add_argument("frames", type=int)
    args = parser.parse_args(argv)
    try:
        if args.command == "cycles":
            print(sine_cycles(args.frames))
        else:
            record = np.concatenate([read_codes(path) for path in args.codes])
            print_figures(sine_figures(record, args.cycles))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
