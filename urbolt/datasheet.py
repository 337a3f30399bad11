"""Electrical table and curves of the datasheet, from one sign-off run."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from urbolt.frontend import read_curve
from urbolt.model import AMPLITUDE_HEADER, AMPLITUDE_REFERENCE_VPP
from urbolt.spectrum import power_spectrum, read_codes, sine_cycles, sine_figures

CORNERS = ("tt", "slow_cold", "fast_hot")
TYPICAL = "tt"
TYPICAL_TEMP = "temp=27"
BEGIN = "<!-- electrical table begin -->"
END = "<!-- electrical table end -->"
AMPLITUDE_BEGIN = "<!-- amplitude table begin -->"
AMPLITUDE_END = "<!-- amplitude table end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
DELAY_HEADER = ["overdrive_mv", "delay_ns"]
SHORTEST_DELAY_CURVE = 4
FULL_SCALE_POWER = 512.0**2 / 2
FLOOR_DB = -150.0
FRAME_RATE_KHZ = 1000.0
PALETTE_COLOURS = 64

# What each bench simulates. The netlist column of values.csv reads "schematic"
# for a row whose bench holds any cell simulated from its netlist, so the source
# is named here instead.
SOURCES = {
    "converter": "`converter`, extracted whole core",
    "converter_mismatch": "`converter_mismatch`, extracted whole core, kit mismatch",
    "power": "`power`, extracted whole core, register in the kit's cells",
    "comparator_noise": "`comparator_noise`, schematic, `.noise` estimate",
    "comparator_delay": "`comparator_delay`, extracted comparator",
    "comparator_offset": "`comparator_offset`, extracted comparator, kit mismatch",
    "kickback": "`kickback`, extracted whole core",
    "front_end": "`front_end`, extracted whole core",
    "sampler": "`sampler`, extracted sampler with the extracted arrays and comparator as load",
    "dac_driver": "`dac_driver`, extracted driver and array",
    "preamp": "`preamp`, schematic preamp on the extracted bias",
    "model": "`model`, real-number model with parameters from block runs on the extracted blocks and whole core, noise from the schematic `.noise` estimate",
    "agreement": "`agreement`, model against transistors on the extracted whole core",
    "linearity": "`make linearity`, model on a slow ramp, nominal and five mismatch samples at tt",
    "amplitude": "`make amplitude`, model with parameters from block runs on the extracted blocks and whole core",
    "logic": "`logic`, RTL in Icarus",
    "flow": "`flow`, the register through the stock flow",
    "trim": "`trim`, calibration with the co-simulated register and seeded noise on the extracted comparator, sampler and bias, kit mismatch",
    "trim_inserted": "`trim_inserted`, calibration with the co-simulated register and seeded noise on the extracted comparator, sampler and bias",
    "trim_range": "`trim_range`, offset search at trim codes 0, 32 and 63, extracted comparator, sampler and bias",
    "short_switch": "`short_switch`, schematic",
}

# rows whose specification gives no words of their own
LABELS = {
    "setup_slow": "register setup slack at the flow's slow corner",
    "hold_slow": "register hold slack at the flow's slow corner",
    "setup_fast": "register setup slack at the flow's fast corner",
    "hold_fast": "register hold slack at the flow's fast corner",
}

# figures printed beside the rows: label, bench, figure, unit
EXTRAS = [
    ("converter gain error against 2 VREF full scale", "converter", "gain_error_pct", "%"),
    ("differential full scale, half the input span of 1024 codes on the fitted line", "converter",
     "full_scale_v", "V"),
    ("top-plate attenuation of the DAC step", "front_end", "attenuation", ""),
    ("preamp output pole", "preamp", "pole_mhz", "MHz"),
    ("sine SFDR of the model", "model", "sfdr_db", "dB"),
    ("sine THD of the model", "model", "thd_db", "dB"),
    ("sine ENOB of the model", "model", "enob", "bits"),
    ("trim step per code", "trim_range", "trim_step_mv", "mV"),
]


# specification

def read_specs(config, root=Path(".")):
    """Specification rows of a sign-off configuration, included files first."""
    config = Path(config)
    path = config if config.is_absolute() else Path(root) / config
    if not path.is_file():
        raise ValueError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    specs = []
    for include in includes:
        specs += read_specs(include, root)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
            raise ValueError(f"{path}: a spec row lacks its name, figure or limit")
        specs.append(spec)
    return specs


def figure_text(value):
    return f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def label(spec):
    return spec.get("about") or LABELS.get(spec["name"], spec["name"])


# run results

def read_values(path):
    """Rows of a spec/values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such values file (run signoff first)")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: not a values file, the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: value {value} is not finite")
        rows.setdefault(name, []).append((where.strip(), value, unit))
    return rows


def read_status(path):
    """Limit and status of each row of a spec/table.md, in its order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such spec table")
    cells = [
        [cell.strip() for cell in line.strip().strip("|").split("|")]
        for line in path.read_text().splitlines()
        if line.strip().startswith("|")
    ]
    if not cells or cells[0] != TABLE_HEADER:
        raise ValueError(f"{path}: not a spec table, the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}: a row has {len(row)} cells, not {len(TABLE_HEADER)}")
        rows.append((row[0], row[1], row[7]))
    return rows


def short_status(status):
    """The verdict's first words, without the netlist it names."""
    for word in ("met", "missed", "not measured"):
        if status.startswith(word):
            return word + (" (stretch)" if "(stretch)" in status else "")
    return status


def match_status(specs, table):
    """Status of each spec row, with the table checked row by row against the specification."""
    if len(table) != len(specs):
        raise ValueError(f"the spec table has {len(table)} rows and the specification {len(specs)}")
    statuses = {}
    for spec, (about, limit, status) in zip(specs, table):
        if about != spec.get("about", spec["name"]) or limit != limit_text(spec):
            raise ValueError(f"spec table row '{about}' ({limit}) is not the row {spec['name']} ({limit_text(spec)})")
        statuses[spec["name"]] = short_status(status)
    return statuses


def read_log_figure(folder, figure):
    """One `name = number` figure from a run folder's post.log, run.log or command.log, or None."""
    found = []
    for log in ("post.log", "run.log", "command.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match or match.group(1) != figure:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {figure} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {figure} is not finite")
            found.append(value)
    if len(set(found)) > 1:
        raise ValueError(f"{folder}: {figure} printed with {len(set(found))} values")
    return found[0] if found else None


# table

def split_where(where):
    corner, _, rest = where.partition(" ")
    return corner.rstrip(","), rest.strip(" ,")


def summary(entries, corners):
    """Conditions, min, typ and max of one row's entries.

    Min and max are taken over every entry, and typ is the typical corner's
    own entry. A row with one entry has typ alone.
    """
    if not entries:
        return "", None, None, None
    values = [value for _, value in entries]
    typical = [value for where, value in entries
               if split_where(where)[0] == TYPICAL and split_where(where)[1] in ("", TYPICAL_TEMP)]
    typ = typical[0] if len(typical) == 1 else None
    measured = []
    for where, _ in entries:
        corner = split_where(where)[0]
        if corner not in measured:
            measured.append(corner)
    extra = sorted({split_where(where)[1] for where, _ in entries} - {""})
    conditions = ", ".join(measured)
    missing = [corner for corner in corners if corner not in measured]
    if missing:
        conditions += f" ({', '.join(missing)} not measured)"
    if extra and all(item.startswith("temp=") for item in extra):
        temps = [item.removeprefix("temp=") for item in extra]
        conditions += f", at {', '.join(sorted(temps, key=float))} C"
    elif extra and all(item.startswith("sample ") for item in extra):
        conditions += f", {len(extra)} mismatch samples"
    elif len(extra) == 1:
        conditions += f", {extra[0]}"
    if len(values) == 1 and typ is None and measured != [TYPICAL]:
        return conditions, values[0], None, values[0]
    if len(values) == 1:
        return conditions, None, values[0], None
    return conditions, min(values), typ, max(values)


def table_lines(specs, values, statuses, extras):
    lines = [
        "| parameter | conditions | min | typ | max | unit | limit | status | source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]

    def cell(value):
        return "" if value is None else figure_text(value)

    for spec in specs:
        bench = spec["figure"].split(".")[0]
        corners = spec.get("corners", list(CORNERS))
        entries = [(where, value) for where, value, _ in values.get(spec["name"], [])]
        conditions, low, typ, high = summary(entries, corners)
        if not entries:
            conditions = ", ".join(corners)
        limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        status = statuses.get(spec["name"]) or ("measured" if entries else "not measured")
        lines.append(
            f"| {label(spec)} | {conditions} | {cell(low)} | {cell(typ)} | {cell(high)} | {spec.get('unit', '')} "
            f"| {limit} | {status} | {SOURCES.get(bench, f'`{bench}`')} |"
        )
    for name, bench, unit, entries in extras:
        conditions, low, typ, high = summary(entries, CORNERS)
        if not entries:
            conditions = ", ".join(CORNERS)
        status = "reported" if entries else "not measured"
        lines.append(
            f"| {name} | {conditions} | {cell(low)} | {cell(typ)} | {cell(high)} | {unit} "
            f"| | {status} | {SOURCES.get(bench, f'`{bench}`')} |"
        )
    return lines


LINEARITY_HEADER = ["run", "hits_per_code", "dnl_min_lsb", "dnl_max_lsb", "worst_code",
                    "inl_endpoint_lsb", "inl_endpoint_code", "inl_best_fit_lsb", "inl_best_fit_code",
                    "missing_codes"]
NOMINAL_RUN = "tt nominal"


def csv_rows(path, name, header):
    """(line number, fields) of a CSV table that `make NAME` writes, its header checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no {name} table (run make {name} first)")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: not {'an' if name[0] in 'aeiou' else 'a'} {name} table, "
                         f"the header is not {','.join(header)}")
    numbered = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, not {len(header)}")
        numbered.append((line_number, fields))
    return numbered


def read_linearity(path):
    """Rows of the linearity table that `make linearity` writes, as {run: fields}."""
    runs = {}
    for line_number, fields in csv_rows(path, "linearity", LINEARITY_HEADER):
        row = dict(zip(LINEARITY_HEADER, fields))
        try:
            figures = {name: float(row[name]) for name in ("dnl_min_lsb", "dnl_max_lsb",
                                                           "inl_endpoint_lsb", "inl_best_fit_lsb")}
            figures["missing"] = len([int(code) for code in row["missing_codes"].split()])
        except ValueError:
            raise ValueError(f"{path}:{line_number}: a figure is not a number") from None
        if not all(math.isfinite(value) for value in figures.values()):
            raise ValueError(f"{path}:{line_number}: a figure is not finite")
        runs[row["run"]] = figures
    if NOMINAL_RUN not in runs:
        raise ValueError(f"{path}: no '{NOMINAL_RUN}' run")
    return runs


def linearity_lines(runs):
    """DNL, INL and missing codes: typ is the nominal run, max the worst magnitude of every run."""
    rows = [
        ("DNL, worst code", "LSB", lambda run: max(abs(run["dnl_min_lsb"]), abs(run["dnl_max_lsb"]))),
        ("INL, endpoint, worst code", "LSB", lambda run: abs(run["inl_endpoint_lsb"])),
        ("INL, best fit, worst code", "LSB", lambda run: abs(run["inl_best_fit_lsb"])),
        ("missing codes", "", lambda run: run["missing"]),
    ]
    conditions = f"tt, nominal and {len(runs) - 1} mismatch samples"
    lines = []
    for name, unit, figure in rows:
        typ = figure(runs[NOMINAL_RUN])
        worst = max(figure(run) for run in runs.values())
        lines.append(f"| {name} | {conditions} | | {figure_text(typ)} | {figure_text(worst)} | {unit} "
                     f"| | reported | {SOURCES['linearity']} |")
    return lines


def read_amplitude(path):
    """The table that `make amplitude` writes, as {corner: rows of amplitude, level, SNDR, lowest and highest code}.

    Every corner must hold the same amplitudes, rising.
    """
    corners = {}
    for line_number, fields in csv_rows(path, "amplitude", AMPLITUDE_HEADER):
        try:
            numbers = [float(field) for field in fields[2:5]] + [int(field) for field in fields[5:]]
        except ValueError:
            raise ValueError(f"{path}:{line_number}: a figure is not a number") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"{path}:{line_number}: a figure is not finite")
        amplitude, _, _, lowest, highest = numbers
        if amplitude <= 0 or not 0 <= lowest <= highest <= 1023:
            raise ValueError(f"{path}:{line_number}: amplitude {amplitude:g} V or codes {lowest} to {highest} "
                             f"out of range")
        corners.setdefault(fields[0], []).append(numbers)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ValueError(f"{path}: no rows at {', '.join(missing)}")
    table = {corner: np.array(corners[corner], dtype=float) for corner in CORNERS}
    for corner, rows in table.items():
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise ValueError(f"{path}: the amplitudes at {corner} do not rise from row to row")
        if rows.shape != table[TYPICAL].shape or not np.allclose(rows[:, 0], table[TYPICAL][:, 0]):
            raise ValueError(f"{path}: {corner} does not hold the amplitudes of {TYPICAL}")
    return table


def amplitude_lines(table):
    """The electrical table's line: SNDR of the model at the sweep's largest amplitude."""
    entries = [(corner, rows[-1, 2]) for corner, rows in table.items()]
    conditions, low, typ, high = summary(entries, CORNERS)
    largest = table[TYPICAL][-1, 0]
    return [f"| sine SNDR of the model at {largest:.2g} V pp, codes stopped at 0 and 1023 past the full scale "
            f"| {conditions} | {figure_text(low)} | {figure_text(typ)} | {figure_text(high)} | dB "
            f"| | reported | {SOURCES['amplitude']} |"]


def amplitude_table_lines(table):
    """SNDR at every amplitude and corner, and the corners whose codes reach 0 or 1023."""
    lines = [
        "| amplitude (V pp) | level (dB of 1.8 V pp) | " + " | ".join(f"SNDR at {corner} (dB)" for corner in CORNERS)
        + " | codes at 0 or 1023 |",
        "|---" * (len(CORNERS) + 3) + "|",
    ]
    for index, (amplitude, level) in enumerate(table[TYPICAL][:, :2]):
        clipped = [corner for corner in CORNERS if table[corner][index, 3] == 0 or table[corner][index, 4] == 1023]
        sndr = " | ".join(f"{table[corner][index, 2]:.1f}" for corner in CORNERS)
        lines.append(f"| {amplitude:.3g} | {level:+.1f} | {sndr} | {', '.join(clipped) or 'none'} |")
    return lines


def read_extras(spec_folder):
    extras = []
    for name, bench, figure, unit in EXTRAS:
        entries = []
        for corner in CORNERS:
            value = read_log_figure(Path(spec_folder) / bench / corner, figure)
            if value is not None:
                entries.append((corner, value))
        extras.append((name, bench, unit, entries))
    return extras


def electrical_block(config, run, root=Path("."), linearity=None, amplitude=None):
    run = Path(run)
    spec_folder = run / "spec"
    specs = read_specs(config, root)
    values = read_values(spec_folder / "values.csv")
    statuses = match_status(specs, read_status(spec_folder / "table.md"))
    unknown = sorted(set(values) - {spec["name"] for spec in specs})
    if unknown:
        raise ValueError(f"values.csv holds rows that the specification lacks: {', '.join(unknown)}")
    lines = [
        f"Generated by `make datasheet` from the run `signoff run {config}` in `{run}`. "
        f"Min and max are taken over the conditions listed, and typ is the tt corner.",
        "",
    ]
    lines += table_lines(specs, values, statuses, read_extras(spec_folder))
    if linearity is not None:
        lines += linearity_lines(read_linearity(linearity))
    if amplitude is not None:
        lines += amplitude_lines(read_amplitude(amplitude))
    return lines


def splice(text, lines, begin=BEGIN, end=END):
    """Put `lines` between the two marker comments of `text`."""
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the datasheet needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    if end in head:
        raise ValueError("the end marker comes before the begin marker")
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


# curve inputs

def read_delay_curve(path):
    """Comparator delay against overdrive: rows of overdrive in mV and delay in ns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no delay curve (the model bench writes it)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != DELAY_HEADER:
        raise ValueError(f"{path}: not a delay curve, the header is not '{' '.join(DELAY_HEADER)}'")
    try:
        curve = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise ValueError(f"{path}: not a number in the delay curve") from None
    if curve.shape[1] != 2 or curve.shape[0] < SHORTEST_DELAY_CURVE:
        raise ValueError(f"{path}: the delay curve needs two columns and {SHORTEST_DELAY_CURVE} or more rows")
    if not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise ValueError(f"{path}: overdrive and delay must be positive numbers")
    if np.any(np.diff(curve[:, 0]) <= 0):
        raise ValueError(f"{path}: the overdrives do not rise from row to row")
    return curve


def worst_corner(values, row="sndr"):
    """The corner with the lowest figure of `row`."""
    entries = [(value, where) for where, value, _ in values.get(row, []) if where in CORNERS]
    if not entries:
        raise ValueError(f"values.csv holds no {row} figure at {', '.join(CORNERS)} (the model has not run)")
    return min(entries)[1]


def spectrum_db(codes):
    """dBFS per bin of a code record, full scale being a sine of 512 codes."""
    power = power_spectrum(codes) / FULL_SCALE_POWER
    return 10 * np.log10(np.maximum(power, 10 ** (FLOOR_DB / 10)))


# plots

def new_axes():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return plt, figure, axes


def save(plt, figure, path):
    """Write the figure with a small palette, which keeps a spectrum under 60 kB."""
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)


def plot_spectra(records, path):
    """records: (label, codes) pairs of coherent sine records."""
    plt, figure, axes = new_axes()
    for name, codes in records:
        cycles = sine_cycles(len(codes))
        figures = sine_figures(codes, cycles)
        frequency = np.arange(len(codes) // 2 + 1) * FRAME_RATE_KHZ / len(codes)
        axes.plot(frequency, spectrum_db(codes), linewidth=0.7,
                  label=f"{name}, SNDR {figures['sndr_db']:.1f} dB")
    axes.set_xlabel("frequency (kHz) at 1 MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, FRAME_RATE_KHZ / 2)
    axes.set_ylim(-130, 5)
    axes.legend(loc="lower left", fontsize=8)
    save(plt, figure, path)


def plot_delay(curves, path):
    plt, figure, axes = new_axes()
    for corner, curve in curves:
        axes.plot(curve[:, 0], curve[:, 1], marker="o", markersize=3, label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("clock edge to latched decision (ns)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


def plot_residual(curves, limit_lsb, path):
    plt, figure, axes = new_axes()
    for corner, curve in curves:
        axes.plot(curve[:, 0], curve[:, 2], marker="o", markersize=3, label=corner)
    for level in (-limit_lsb, limit_lsb):
        axes.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("departure from the line (LSB)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


def plot_amplitude(table, path):
    """SNDR against level, and near the full scale against amplitude, with an ideal 10-bit converter over 2 V pp."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, near) = plt.subplots(1, 2, figsize=(8, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    levels = np.linspace(table[TYPICAL][0, 1], table[TYPICAL][-1, 1], 200)
    ideal = 6.02 * 10 + 1.76 + 20 * np.log10(AMPLITUDE_REFERENCE_VPP / 2.0) + levels
    amplitudes = AMPLITUDE_REFERENCE_VPP * 10 ** (levels / 20)
    for corner, rows in table.items():
        whole.plot(rows[:, 1], rows[:, 2], marker="o", markersize=3, label=corner)
        near.plot(rows[:, 0], rows[:, 2], marker="o", markersize=3, label=corner)
    whole.plot(levels, ideal, color="0.5", linestyle="--", linewidth=0.8, label="ideal 10 bits, 2 V pp full scale")
    near.plot(amplitudes, ideal, color="0.5", linestyle="--", linewidth=0.8)
    for axes in (whole, near):
        axes.grid(True, color="0.85", linewidth=0.6)
    whole.set_xlabel("input level (dB of 1.8 V pp differential)")
    whole.set_ylabel("SNDR (dB)")
    whole.legend(fontsize=8)
    near.set_xlim(0.85, table[TYPICAL][-1, 0] + 0.05)
    near.set_ylim(30, 65)
    near.set_xlabel("differential amplitude (V pp)")
    save(plt, figure, path)


def write_amplitude(table_path, datasheet, plot):
    """Splice the amplitude table into the datasheet and draw its plot, after every input is read."""
    table = read_amplitude(table_path)
    datasheet = Path(datasheet)
    if not datasheet.is_file():
        raise ValueError(f"{datasheet}: no such datasheet")
    text = splice(datasheet.read_text(), amplitude_table_lines(table), AMPLITUDE_BEGIN, AMPLITUDE_END)
    plot_amplitude(table, plot)
    datasheet.write_text(text)


def draw_curves(config, run, sine_codes, sine_corner, doc, root=Path(".")):
    """Check every input first, so that a missing one leaves no plot half made."""
    spec_folder = Path(run) / "spec"
    values = read_values(spec_folder / "values.csv")
    # Both spectra are drawn at the corner of the long transistor record, so they compare.
    worst = worst_corner(values)
    model_codes = read_codes(spec_folder / "model" / sine_corner / "model_codes.txt")
    transistor_codes = read_codes(sine_codes)
    delays = [(name, read_delay_curve(spec_folder / "model" / name / "delay_overdrive.txt")) for name in CORNERS]
    residuals = [(name, read_curve(spec_folder / "front_end" / name / "front_end_residual.txt")) for name in CORNERS]
    limits = [spec["max"] for spec in read_specs(config, root) if spec["name"] == "front_end_transfer"]
    if len(limits) != 1:
        raise ValueError("the specification has no single front_end_transfer row")

    doc = Path(doc)
    plot_spectra([(f"model, {sine_corner}", model_codes), (f"transistors, {sine_corner}", transistor_codes)],
                 doc / "datasheet_spectrum.png")
    if worst != sine_corner:
        print(f"note: the model's lowest SNDR is at {worst}, and the spectra are drawn at {sine_corner}")
    plot_delay(delays, doc / "datasheet_delay.png")
    plot_residual(residuals, limits[0], doc / "datasheet_residual.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table and curves from a sign-off run")
    parser.add_argument("--config", default="signoff/urbolt.toml")
    parser.add_argument("--run", default="build/signoff/urbolt", help="the run's folder")
    commands = parser.add_subparsers(dest="command", required=True)
    table_command = commands.add_parser("table", help="write the electrical table into the datasheet")
    table_command.add_argument("--linearity", help="the table that make linearity writes")
    table_command.add_argument("--amplitude", help="the table that make amplitude writes")
    table_command.add_argument("datasheet")
    curves_command = commands.add_parser("curves", help="draw the curves into a folder")
    curves_command.add_argument("--sine", required=True, help="transistor sine codes, one a line")
    curves_command.add_argument("--sine-corner", required=True)
    curves_command.add_argument("doc")
    amplitude_command = commands.add_parser("amplitude", help="SNDR against amplitude into the datasheet and a plot")
    amplitude_command.add_argument("table", help="the table that make amplitude writes")
    amplitude_command.add_argument("datasheet")
    amplitude_command.add_argument("plot")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            path = Path(args.datasheet)
            if not path.is_file():
                raise ValueError(f"{path}: no such datasheet")
            path.write_text(splice(path.read_text(), electrical_block(args.config, args.run,
                                                                            linearity=args.linearity,
                                                                            amplitude=args.amplitude)))
        elif args.command == "amplitude":
            write_amplitude(args.table, args.datasheet, args.plot)
        else:
            draw_curves(args.config, args.run, args.sine, args.sine_corner, args.doc)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
