"""Comparator offset trim: calibration through the co-simulated register, and the offset left at the code found."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from urbolt.model import Corner, RunError, cpu_summary, printed_figure, setting

CALIBRATION = "benches/trim.sp"
SEARCH = "benches/trim_search.sp"
NOISE = "benches/comparator_noise.sp"

TRIM_LINES = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
MIDDLE_CODE = 32
TOP_CODE = 63
INSERTED_MV = 3.0
SEARCH_SPAN_MV = 40.0
SEARCH_STEPS = 12
PARALLEL_RUNS = 1

# logic levels as fractions of VDD
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9


# readings

def logic_level(level, vdd, name):
    """0 or 1 for a line within 10 % of a rail, else the run is void."""
    if level <= LOGIC_LOW * vdd:
        return 0
    if level >= LOGIC_HIGH * vdd:
        return 1
    raise RunError(f"{name} at {level:.3f} V is not a logic level")


def calibrated_code(log, vdd):
    """Code on the trim lines after calibration.

    The half step and the shorting switch must be off when the code is read, and
    DVALID low up to then, so that the code is the one that conversion holds.
    """
    code = 0
    for line in TRIM_LINES:
        code = 2 * code + logic_level(printed_figure(log, f"line_{line}"), vdd, line)
    for line in ("trim_half", "cal_short"):
        if logic_level(printed_figure(log, f"line_{line}"), vdd, line):
            raise RunError(f"{line} is still high when the code is read")
    if logic_level(printed_figure(log, "dvalid_peak"), vdd, "DVALID"):
        raise RunError("DVALID rose before the end of calibration")
    return code


def offset_mv(log):
    """Offset found by the search, which must lie inside its range by more than its last interval."""
    value = printed_figure(log, "offset_mv")
    if abs(value) >= SEARCH_SPAN_MV * (1 - 2.0 ** (1 - SEARCH_STEPS)):
        raise RunError(f"offset {value:.3f} mV is at the end of the search range")
    return value


def source_share(log):
    """Share of a series source's step that reaches the comparator while the plates float."""
    share = printed_figure(log, "source_share")
    if not 0.9 < share < 1.0:
        raise RunError(f"{share:.4f} of the series sources reaches the comparator, not a plate's share")
    return share


def noise_sigma(log):
    """Comparator noise in volts from the .noise estimate."""
    sigma = printed_figure(log, "noise_uv") * 1e-6
    if not 0 < sigma < 5e-3:
        raise RunError(f"comparator noise {sigma * 1e6:.1f} uV is not plausible")
    return sigma


def trim_range(offsets):
    """Offset moved by the trim either side of the middle code, and the mean step, in mV."""
    for code in (0, MIDDLE_CODE, TOP_CODE):
        if code not in offsets or not math.isfinite(offsets[code]):
            raise RunError(f"no offset at code {code}")
    return {
        "trim_range_up_mv": offsets[MIDDLE_CODE] - offsets[TOP_CODE],
        "trim_range_down_mv": offsets[0] - offsets[MIDDLE_CODE],
        "trim_step_mv": (offsets[0] - offsets[TOP_CODE]) / TOP_CODE,
    }


# runs

def search(corner, folder, code, inserted_mv=0.0):
    if not 0 <= code <= TOP_CODE:
        raise RunError(f"no trim code {code}")
    params = {"trim_code": str(code), "trim_half": "0", "inserted": f"{inserted_mv * 1e-3:.6e}"}
    return offset_mv(corner.run(SEARCH, folder, params))


def calibrate(corner, folder, sigma, inserted_mv=0.0):
    params = {"noise_sigma": f"{sigma:.6e}", "inserted": f"{inserted_mv * 1e-3:.6e}"}
    log = corner.run(CALIBRATION, folder, params)
    return calibrated_code(log, corner.vdd), log


def residual(corner, name, sigma, inserted_mv=0.0):
    """One calibration, then the search at the code found with the offset that calibration saw.

    The inserted source is off while the plates are shorted and comes on once they float,
    so a plate shares its step with the comparator's input capacitance. The search, which
    drives the plates, inserts that share.
    """
    code, log = calibrate(corner, f"calibration{name}", sigma, inserted_mv)
    seen_mv = inserted_mv * source_share(log) if inserted_mv else 0.0
    print(f"calibration{name}: plates held at {printed_figure(log, 'plates_held_mv'):.1f} mV, "
          f"{printed_figure(log, 'plates_opened_uv'):.2f} uV once the short opens", file=sys.stderr)
    return code, search(corner, f"search{name}", code, seen_mv), seen_mv


def measured_noise(corner):
    # Nominal matching even in a mismatch sample, because a drawn offset can overturn
    # the 1 mV decision that the noise deck times its latch copy on.
    return noise_sigma(corner.run(NOISE, "comparator_noise", nominal=True))


def in_parallel(jobs, workers):
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (RunError, OSError) as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise RunError("; ".join(errors))
    return results


# modes

def residual_mode(corner, workers):
    sigma = measured_noise(corner)
    code, offset, _ = residual(corner, "", sigma)
    print(f"residual_offset_mv = {offset:.4f}")
    print(f"trim_code = {code}")
    print(f"noise_sigma_uv = {sigma * 1e6:.1f}")


def inserted_mode(corner, workers):
    sigma = measured_noise(corner)
    results = in_parallel({
        "plus": lambda: residual(corner, "_plus", sigma, INSERTED_MV),
        "minus": lambda: residual(corner, "_minus", sigma, -INSERTED_MV),
    }, workers)
    for name in ("plus", "minus"):
        print(f"residual_{name}_mv = {results[name][1]:.4f}")
    for name in ("plus", "minus"):
        print(f"trim_code_{name} = {results[name][0]}")
    for name in ("plus", "minus"):
        print(f"inserted_{name}_mv = {results[name][2]:.4f}")
    print(f"noise_sigma_uv = {sigma * 1e6:.1f}")


def range_mode(corner, workers):
    codes = (0, MIDDLE_CODE, TOP_CODE)
    offsets = in_parallel({code: (lambda code=code: search(corner, f"search_code_{code}", code))
                           for code in codes}, workers)
    for name, value in trim_range(offsets).items():
        print(f"{name} = {value:.4f}")
    for code in codes:
        print(f"offset_code_{code}_mv = {offsets[code]:.4f}")


MODES = {"residual": residual_mode, "inserted": inserted_mode, "range": range_mode}


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    args = parser.parse_args(argv)
    try:
        corner = Corner(environ)
        workers = setting(environ, "workers", PARALLEL_RUNS)
        if workers < 1:
            raise RunError(f"SIGNOFF_WORKERS = {workers}, need one or more")
        MODES[args.mode](corner, workers)
        print(cpu_summary(corner.folder))
    except (RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
