"""DNL, INL and missing codes of a slow-ramp record of converter codes."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from urbolt import spectrum

BITS = 10
CODES = 2**BITS

# The histogram resolves a code's width to one part in its hits.
FEWEST_HITS_A_CODE = 16


class LinearityError(Exception):
    """A record that cannot give the converter's linearity."""


def histogram(codes, bits=BITS):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise LinearityError("no codes")
    if np.any(codes != np.round(codes)):
        raise LinearityError("a code that is not a whole number")
    codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise LinearityError(f"a code outside 0 to {2**bits - 1}")
    return np.bincount(codes, minlength=2**bits)


def signed_worst(values, first_code):
    """The value of largest magnitude and its code; the lower code wins a tie."""
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), first_code + index


def ramp_linearity(codes, bits=BITS, fewest=FEWEST_HITS_A_CODE):
    """Linearity of a ramp that runs past both ends of the range.

    The end codes take the overrange, so they are left out. Every other code's
    width is its hits over the mean hits of those codes, and its transition is
    the sum of the widths below it. The endpoint INL is the transitions less the
    straight line through the first and last, and the best-fit INL is them less
    their least-squares line, both at each transition from code k - 1 to k.
    """
    hits = histogram(codes, bits)
    top = 2**bits - 1
    if hits[0] == 0 or hits[top] == 0:
        raise LinearityError(f"the ramp does not reach both ends (code 0 has {hits[0]} hits, code {top} has {hits[top]})")
    inner = hits[1:top].astype(float)
    mean = inner.mean()
    if mean < fewest:
        raise LinearityError(f"{mean:.1f} hits a code, need {fewest} or more")

    dnl = inner / mean - 1
    transitions = np.concatenate([[0.0], np.cumsum(inner / mean)])
    steps = np.arange(transitions.size, dtype=float)
    endpoint = transitions - steps
    slope, intercept = np.polyfit(steps, transitions, 1)
    best_fit = transitions - (slope * steps + intercept)

    worst_dnl, worst_code = signed_worst(dnl, 1)
    inl_endpoint, endpoint_code = signed_worst(endpoint, 1)
    inl_best_fit, best_fit_code = signed_worst(best_fit, 1)
    return {
        "hits_per_code": mean,
        "dnl_resolution_lsb": 1 / mean,
        "dnl": dnl,
        "inl_endpoint": endpoint,
        "inl_best_fit": best_fit,
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "dnl_worst_lsb": worst_dnl,
        "worst_code": worst_code,
        "inl_endpoint_lsb": inl_endpoint,
        "inl_endpoint_code": endpoint_code,
        "inl_best_fit_lsb": inl_best_fit,
        "inl_best_fit_code": best_fit_code,
        "missing": [int(code) for code in np.flatnonzero(inner == 0) + 1],
        "missing_codes": int(np.count_nonzero(inner == 0)),
    }


def read_ramp(path, bits=BITS, fewest=FEWEST_HITS_A_CODE):
    try:
        codes = spectrum.read_codes(path)
    except ValueError as error:
        raise LinearityError(str(error)) from None
    return ramp_linearity(codes, bits, fewest)


def print_figures(figures, stream=sys.stdout):
    print(f"hits_per_code = {figures['hits_per_code']:.2f}", file=stream)
    print(f"dnl_resolution_lsb = {figures['dnl_resolution_lsb']:.4f}", file=stream)
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_endpoint_lsb", "inl_best_fit_lsb"):
        print(f"{name} = {figures[name]:.4f}", file=stream)
    print(f"missing_codes = {figures['missing_codes']}", file=stream)
    print(f"worst_code = {figures['worst_code']}", file=stream)


def summary_line(name, figures):
    missing = ", ".join(map(str, figures["missing"])) or "none"
    return (f"{name:10} DNL {figures['dnl_min_lsb']:+.3f} / {figures['dnl_max_lsb']:+.3f} LSB, "
            f"worst at code {figures['worst_code']}; INL endpoint {figures['inl_endpoint_lsb']:+.3f} LSB "
            f"at {figures['inl_endpoint_code']}, best fit {figures['inl_best_fit_lsb']:+.3f} LSB "
            f"at {figures['inl_best_fit_code']}; missing codes: {missing}; "
            f"{figures['hits_per_code']:.1f} hits a code")


# summary of the ramp runs

def run_folders(folder):
    """Run folders under `folder` that hold a ramp's codes, in name order."""
    folders = sorted(path.parent for path in Path(folder).glob("**/model_codes.txt"))
    if not folders:
        raise LinearityError(f"{folder}: no ramp run")
    return folders


# a run folder is the corner, any --at settings and any sample (tt, tt_workers_2.0_sample_3)
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(_workers_[0-9.]+)?(_sample_(?P<sample>[0-9]+))?$")


def run_name(folder):
    """nominal or sample N, after the corner."""
    match = RUN_FOLDER.match(Path(folder).name)
    if match["sample"]:
        return f"{match['corner']} sample {match['sample']}"
    return f"{match['corner']} nominal"


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["run", "hits_per_code", "dnl_min_lsb", "dnl_max_lsb", "worst_code",
                         "inl_endpoint_lsb", "inl_endpoint_code", "inl_best_fit_lsb", "inl_best_fit_code",
                         "missing_codes"])
        for name, figures in rows:
            writer.writerow([name, f"{figures['hits_per_code']:.2f}", f"{figures['dnl_min_lsb']:.4f}",
                             f"{figures['dnl_max_lsb']:.4f}", figures["worst_code"],
                             f"{figures['inl_endpoint_lsb']:.4f}", figures["inl_endpoint_code"],
                             f"{figures['inl_best_fit_lsb']:.4f}", figures["inl_best_fit_code"],
                             " ".join(map(str, figures["missing"]))])


def plot(name, figures, path):
    """DNL and best-fit INL against code, one above the other."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from urbolt.datasheet import save

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    codes = np.arange(1, figures["dnl"].size + 1)
    upper.plot(codes, figures["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    transitions = np.arange(1, figures["inl_best_fit"].size + 1)
    lower.plot(transitions, figures["inl_best_fit"], linewidth=0.8, label="best fit")
    lower.plot(transitions, figures["inl_endpoint"], linewidth=0.8, linestyle="--", label="endpoint")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.legend(loc="lower right", fontsize=8)
    upper.set_title(f"slow ramp, {name}", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.set_xlim(0, CODES - 1)
    save(plt, figure, path)


def summary_command(args):
    rows = []
    for top in args.folders:
        for folder in run_folders(top):
            rows.append((run_name(folder), read_ramp(folder / "model_codes.txt")))
    for name, figures in rows:
        print(summary_line(name, figures))
    write_table(args.table, rows)
    print(f"table in {args.table}")
    if args.plot:
        # the datasheet shows the run with the largest DNL
        name, figures = max(rows, key=lambda row: abs(row[1]["dnl_worst_lsb"]))
        plot(name, figures, args.plot)
        print(f"plot of {name} in {args.plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of slow-ramp code records")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("figures", help="figures of one codes file")
    single.add_argument("codes")
    summary = commands.add_parser("summary", help="every ramp run under the folders, with a table and a plot")
    summary.add_argument("folders", nargs="+")
    summary.add_argument("--table", required=True, help="CSV file of the figures")
    summary.add_argument("--plot", help="PNG of the run with the largest DNL")
    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            print_figures(read_ramp(args.codes))
        else:
            summary_command(args)
    except LinearityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
