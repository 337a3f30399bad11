"""Block runs for the real-number model, its parameter file, and the model's runs in Icarus."""

import argparse
import csv
import fcntl
import hashlib
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from urbolt import codes as codes_module
from urbolt import delay as delay_module
from urbolt import frontend, linearity, sampler, spectrum
from urbolt.waves import crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BITS = 10
PARALLEL_RUNS = 4

SINE_FRAMES = 1024
SINE_CYCLES = 503
SINE_AMPLITUDE = 0.9
DEFAULT_SEED = 1

# SNDR against input amplitude: levels below the 1.8 V pp sine, then up to the 2 V pp range
AMPLITUDE_REFERENCE_VPP = 2 * SINE_AMPLITUDE
AMPLITUDE_LEVELS_DB = [-60, -40, -20, -10, -6, -3, -1, 0]
AMPLITUDE_LARGEST_VPP = [1.9, 2.0]
AMPLITUDE_HEADER = ["corner", "temperature_c", "amplitude_vpp", "level_db", "sndr_db", "lowest_code", "highest_code"]

# slow ramp over the whole range and past both ends, about 19 frames a code
RAMP_FRAMES = 20480
RAMP_FROM = -1.0
RAMP_TO = 1.0

OVERDRIVES_MV = [0.1, 1.0, 10.0, 100.0]

# Within this of its offset the drawn comparator's threshold follows its last decision
# (0.1 to 0.2 mV at slow_cold after a 50 mV decision of the other sign), so a decision
# that close may not move at all. It is left out of the delay table, and said.
HISTORY_V = 0.25e-3

# offset searches at the trim's end codes and at the middle's half step, each with its
# (code, trim_half), beside comparator_offset at the middle code
TRIM_CODES = 64
TRIM_MIDDLE = 32
TRIM_RUNS = {"comparator_offset_trim0": (0, 0), "comparator_offset_trim63": (63, 0),
             "comparator_offset_half": (TRIM_MIDDLE, 1)}

# dac_weights: one run a side and bit, the carry read across the swap at 40 ns
DAC_SWAP = 40e-9
DAC_READ_BEFORE = 1e-9
DAC_READ_AFTER = 28e-9

# tau(v) of each side, fitted as a polynomial in the plate voltage about mid-rail
TAU_ORDER = 4
TAU_CENTRE = 0.9
TAU_GRID = np.round(np.arange(0.40, 1.4001, 0.05), 3)

ICARUS_SOURCES = ["rtl/sar_logic.sv", "model/sar_adc_model.sv", "model/sar_adc_model_top.sv"]

INCLUDE = re.compile(r"^\s*\.include\s+\"?\$ROOT/cells/(\w+)\.sp\"?\s*$", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
MISMATCH_ON = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER_HEADING = re.compile(r"^#\s*(\S+) at (\S+) C\s*$")


# the settings that sign-off gives its own runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class RunError(Exception):
    """A block run or the model run that gave no usable result."""


# decks

def netlist_cells(path):
    """Names of the subcircuits that a netlist defines."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no netlist")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not names:
        raise RunError(f"{path}: the netlist defines no subcircuit")
    return set(names)


def prepare_deck(text, header, netlist, cells, root, params=None):
    """A block deck made ready to run on the sign-off header and netlist.

    The deck's own includes of cells that the netlist holds are dropped, so that
    the extracted comparator is the one simulated, and $ROOT becomes the project's
    folder. `params` replaces the values of existing `.param` lines.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise RunError("the deck has no title line")
    params = dict(params or {})
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1) in cells:
            continue
        for name in list(params):
            if re.match(rf"^\s*\.param\s+{name}\s*=", line, re.IGNORECASE):
                line = f".param {name}={params.pop(name)}"
        out.append(line.replace("$ROOT", str(root)))
    if params:
        raise RunError(f"the deck has no .param line for {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


def run_ngspice(folder, deck):
    """Run one deck in its own folder on one thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {process.returncode}")
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise RunError(f"{folder}: {failures[0].strip()}")
    return text


def run_key(deck, header, netlist):
    """What a block run depends on: the deck as prepared, the header's text, and the
    netlist's subcircuits without its comment lines, which name the bench."""
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(Path(header).read_bytes())
    for line in Path(netlist).read_text().splitlines():
        if not line.lstrip().startswith("*"):
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:24]


def shared_run(store, key, folder, deck):
    """Run a deck once for every command of one sign-off run that asks for it.

    The model and the agreement take the same block runs at a corner. The first to ask
    runs the deck in its own folder and leaves the folder's name in `store` under the
    run's key; one that asks later, or while it runs, waits on the key's lock and gets a
    copy of that folder, with `shared_from` naming it. A run that failed leaves no name,
    so the next one runs the deck itself and meets the same failure.
    """
    folder = Path(folder)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = store / f"{key}.done"
        source = Path(record.read_text().strip()) if record.is_file() else None
        if source is None or not (source / "run.log").is_file():
            text = run_ngspice(folder, deck)
            record.write_text(f"{folder.resolve()}\n")
            return text
    # The same deck asked again into the folder that ran it is that run.
    if source.resolve() == folder.resolve():
        return (folder / "run.log").read_text(errors="replace")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("cpu_seconds", "shared_from"))
    (folder / "shared_from").write_text(f"{source}\n")
    text = (folder / "run.log").read_text(errors="replace")
    return text


def printed_figure(text, name):
    """The one value printed as `name = number`, which must be finite."""
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise RunError(f"{name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} = {values[0]} is not finite")
    return value


# block figures

def tracking_tau(time, source, plate, start, stop, order=TAU_ORDER, centre=TAU_CENTRE):
    """Polynomial tau(v) of a first-order lag, source - plate = tau(plate) dplate/dt.

    tau is (source resistance + Ron(v)) times the plate capacitance, fitted by least
    squares over [start, stop]. Returns the coefficients, highest power first, in
    the plate voltage less `centre`.
    """
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10 * (order + 1):
        raise RunError(f"only {np.count_nonzero(window)} points in the tracking window")
    slope = np.gradient(np.asarray(plate, dtype=float), time)[window]
    level = np.asarray(plate, dtype=float)[window]
    lag = np.asarray(source, dtype=float)[window] - level
    powers = np.vander(level - centre, order + 1)
    coefficients, *_ = np.linalg.lstsq(powers * slope[:, None], lag, rcond=None)
    return coefficients


def tau_table(coefficients, grid=TAU_GRID, centre=TAU_CENTRE):
    values = np.polyval(coefficients, np.asarray(grid) - centre)
    if not np.all(np.isfinite(values)) or np.any(values < 1e-9) or np.any(values > 100e-9):
        raise RunError(f"tracking time constants {values.min():.3g} to {values.max():.3g} s are not plausible")
    return np.column_stack([grid, values])


def sampler_tau(path):
    """tau(v) tables of the P and N sides from the sampler bench's sine."""
    time, waves = read_wrdata(path, ["v(topp)", "v(topn)"])
    start = sampler.SINE_START + sampler.SINE_SETTLE
    stop = time[-1]
    if stop - start < 0.5 / sampler.SINE_FREQUENCY:
        raise RunError(f"{path}: the sine lasts under half a period")
    wave = sampler.SINE_AMPLITUDE / 2 * np.sin(2 * np.pi * sampler.SINE_FREQUENCY * (time - sampler.SINE_START))
    tables = {}
    for side, sign in (("p", 1), ("n", -1)):
        coefficients = tracking_tau(time, TAU_CENTRE + sign * wave, waves[f"v(top{side})"], start, stop)
        tables[side] = tau_table(coefficients)
    return tables


def dac_carry(path, side):
    """Differential plate step per volt of VREF as one side's bit k swaps with the bits below it."""
    time, waves = read_wrdata(path, ["v(xcore.topp)", "v(xcore.topn)", "v(vref)"])
    before, after = DAC_SWAP - DAC_READ_BEFORE, DAC_SWAP + DAC_READ_AFTER
    if after > time[-1] or before < time[0]:
        raise RunError(f"{path}: the waveform does not cover the swap")
    difference = waves["v(xcore.topp)"] - waves["v(xcore.topn)"]
    step = np.interp(after, time, difference) - np.interp(before, time, difference)
    moved = np.interp(after, time, waves[f"v(xcore.top{side})"]) - np.interp(before, time, waves[f"v(xcore.top{side})"])
    if abs(moved) < 0.5 * abs(step):
        raise RunError(f"{path}: the {side} plate did not carry the step")
    reference = np.interp(after, time, waves["v(vref)"])
    if not 0.5 < reference < 1.5:
        raise RunError(f"{path}: VREF at {reference:.3f} V")
    return (step if side == "p" else -step) / reference


def weights_from_carries(carries):
    """Bit weights from the carries, lowest bit first.

    The carry of bit k is the lower bits' weight less its own, with bit 0's carry
    its own weight negated, so each weight follows from those below it.
    """
    weights = []
    for carry in carries:
        weights.append(sum(weights) - carry)
    return weights


def dac_weights(folder):
    """Top-plate weight of each bit per volt of its bottom plate, per side."""
    folder = Path(folder)
    weights = {}
    for side in "pn":
        carries = [dac_carry(folder / f"dac_weights_{side}{bit}", side) for bit in range(BITS)]
        weights[side] = weights_from_carries(carries)
        total = sum(weights[side])
        if not 0.8 < total < 1.0:
            raise RunError(f"{folder}: the {side} weights add up to {total:.4f}, not an attenuated array")
    return weights


def held_curve(folder, weights, vref, vdd, holds=frontend.HOLDS):
    """Input and held plate difference of each front_end hold, in the model's own DAC.

    The held difference is the plate difference at balance less what the measured
    weights put on the plates, so the DAC's attenuation sits in the weights alone.
    """
    folder = Path(folder)
    rows = []
    for index in range(holds):
        path = folder / f"front_end_hold_{index}"
        time, waves = read_wrdata(path, frontend.PLATES + frontend.CONTROLS)
        moment = frontend.READ_TIME
        vid = frontend.at(time, waves["v(inp_src)"] - waves["v(inn_src)"], moment)
        residual = frontend.at(time, waves["v(xcore.topp)"] - waves["v(xcore.topn)"], moment)
        placed = 0.0
        for bit in range(BITS):
            start = 1 if bit == BITS - 1 else 0
            levels = {}
            for side in "pn":
                level = frontend.at(time, waves[f"v(d{side}{bit})"], moment)
                if 0.1 * vdd < level < 0.9 * vdd:
                    raise RunError(f"{path}: control d{side}{bit} at {level:.3f} V is not a logic level")
                levels[side] = int(level > vdd / 2)
            placed += vref * (weights["p"][bit] * (levels["p"] - start) - weights["n"][bit] * (levels["n"] - start))
        rows.append((vid, residual - placed))
    return np.array(rows)


def delay_points(path, overdrive, offset, vdd, centre=0.0, decisions=None, left_out=None):
    """(overdrive past the offset, delay) of each decision of one comparator_delay run.

    The rising decision sees centre + overdrive and the falling one centre - overdrive,
    each after a large decision of the other sign. Where the offset outweighs the input,
    that decision has the sign of the one before it and no edge to time, so it is left out.
    A decision within HISTORY_V past the offset that does not move at all is left out
    too, with a line in `left_out`.
    """
    decisions = decisions if decisions is not None else delay_decisions()
    time, waves = read_wrdata(path, ["comp_clk", "q"])
    points = []
    for window, column, direction in decisions:
        sign = 1.0 if direction == "rise" else -1.0
        past_offset = centre + sign * overdrive - offset
        if past_offset * sign <= 0:
            continue
        try:
            delay = delay_module.decision_delay(time, waves["comp_clk"], waves[column], window,
                                                vdd / 2, vdd / 2, direction)
        except ValueError:
            if abs(past_offset) >= HISTORY_V or decision_moved(time, waves[column], window, vdd / 2):
                raise
            if left_out is not None:
                left_out.append(f"{Path(path).parent.name}: no {direction} {abs(past_offset) * 1e3:.3f} mV "
                                f"past the offset, left out")
            continue
        points.append((abs(past_offset), delay))
    return points


def decision_moved(time, decision, window, level):
    """Whether the decision crosses `level` either way inside the window."""
    start, stop = window
    for edge in ("rise", "fall"):
        moves = crossings(time, decision, level, edge)
        if np.any((moves >= start) & (moves <= stop)):
            return True
    return False


def delay_envelope(points):
    """Delay against overdrive, raised where needed so that it never grows with overdrive.

    The two edges of the latch differ, so each overdrive takes the slowest delay
    measured at it or at any larger overdrive.
    """
    if len(points) < 4:
        raise RunError(f"{len(points)} timed decisions, need four or more")
    table = []
    slowest = 0.0
    for overdrive, delay in sorted(points, reverse=True):
        if not (math.isfinite(delay) and delay > 0 and overdrive > 0):
            raise RunError(f"delay {delay} at overdrive {overdrive} is not a timed decision")
        slowest = max(slowest, delay)
        if table and math.isclose(table[-1][0], overdrive, rel_tol=1e-9):
            table[-1] = (overdrive, slowest)
        else:
            table.append((overdrive, slowest))
    return table[::-1]


def delay_decisions():
    """The decision windows of the comparator_delay post script."""
    spec = importlib.util.spec_from_file_location("comparator_delay_post", ROOT / "benches/comparator_delay_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DECISIONS


# parameter file

def parameter_text(parameters):
    """The model's parameter file, one `name value...` line each."""
    lines = [
        f"vref {parameters['vref']:.9g}",
        f"held_gain {parameters['held_gain']:.9g}",
        f"held_offset {parameters['held_offset']:.9g}",
        f"offset {parameters['offset']:.9g}",
        f"noise {parameters['noise']:.9g}",
    ]
    for side in "pn":
        for bit in range(BITS - 1, -1, -1):
            lines.append(f"weight_{side} {bit} {parameters['weights'][side][bit]:.9g}")
    for side in "pn":
        for voltage, tau in parameters["tau"][side]:
            lines.append(f"tau_{side} {voltage:.6g} {tau:.9g}")
    for vid, volts in parameters["residual"]:
        lines.append(f"residual {vid:.9g} {volts:.9g}")
    for overdrive, delay in parameters["delay"]:
        lines.append(f"delay {overdrive:.9g} {delay:.9g}")
    for code, volts in parameters["trim_shift"]:
        lines.append(f"trim_shift {code} {volts:.9g}")
    lines.append(f"trim_half_shift {parameters['trim_half_shift']:.9g}")
    return "\n".join(lines) + "\n"


def trim_shifts(offsets):
    """Offset shift of the trim at each measured code, and of the half step.

    `offsets` maps (code, trim_half) to the offset found there. The shift is the
    middle code's offset less the code's, so it rises with the trim value.
    """
    try:
        middle = offsets[(TRIM_MIDDLE, 0)]
        half = middle - offsets[(TRIM_MIDDLE, 1)]
    except KeyError as missing:
        raise RunError(f"no offset at trim {missing.args[0]}") from None
    codes = sorted(code for code, trim_half in offsets if trim_half == 0)
    if codes[0] != 0 or codes[-1] != TRIM_CODES - 1:
        raise RunError(f"trim offsets at codes {codes}, need 0 and {TRIM_CODES - 1}")
    table = [(code, middle - offsets[(code, 0)]) for code in codes]
    shifts = [shift for _, shift in table]
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise RunError(f"trim shifts {', '.join(f'{shift * 1e3:.3f}' for shift in shifts)} mV do not rise with the code")
    step = (shifts[-1] - shifts[0]) / (TRIM_CODES - 1)
    if not 0 < half < step:
        raise RunError(f"half-step shift {half * 1e3:.3f} mV is not within one mean step of {step * 1e3:.3f} mV")
    return table, half


def residual_table(curve):
    """Held transfer line and the departure from it in volts.

    `curve` holds the input and the held plate difference before the DAC moves, so
    the line and the departure are in plate volts.
    """
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or curve.shape[1] < 2 or curve.shape[0] < 3:
        raise RunError("the held curve needs two columns and three rows")
    vid, seen = curve[:, 0], curve[:, 1]
    if np.any(np.diff(vid) <= 0):
        raise RunError("the residual curve's inputs do not rise")
    slope, intercept = np.polyfit(vid, seen, 1)
    # Only a swapped sign or a factor of two means that the curve was read wrongly. A
    # converter with a misplaced bit holds a slope far from one (0.68 with the MSB on
    # bit 8's driver at slow_cold), and the model converts with it so that the SNDR row
    # sees the fault; the held gain's own bound, 0.9 to 1.1, is the model_held_gain row
    # on the figure that the sine command prints.
    if not 0.55 < slope < 1.5:
        raise RunError(f"held transfer slope {slope:.4f} is not between 0.55 and 1.5, as a read of the right sign and scale gives")
    departure = seen - (slope * vid + intercept)
    return slope, intercept, np.column_stack([vid, departure])


# block runs

class Corner:
    """What the sign-off run gives a command: folder, header, netlist and supplies."""

    def __init__(self, environ=os.environ, root=None):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise RunError(f"{missing.args[0]} is not set") from None
        except ValueError:
            raise RunError("SIGNOFF_VDD or SIGNOFF_VREF is not a number") from None
        self.name = environ.get("SIGNOFF_CORNER", "")
        seed = environ.get("SIGNOFF_SEED", "").strip()
        self.seed = int(seed) if seed else DEFAULT_SEED
        self.root = Path(root) if root else Path.cwd()
        # Block runs are shared by the commands of one sign-off run, whose folders lie
        # at BENCH/CORNER under the run's spec folder; the store sits beside that folder.
        self.store = self.folder.resolve().parent.parent.parent / "block_runs"
        if not self.header.is_file():
            raise RunError(f"{self.header}: no header")
        self.cells = netlist_cells(self.netlist)
        self.nominal_header = self.header
        text = self.header.read_text()
        temperatures = TEMPERATURE.findall(text)
        self.temperature = temperatures[-1] if temperatures else environ.get("SIGNOFF_TEMP", "").strip()
        if MISMATCH_ON.search(text):
            self.nominal_header = self.folder / "header_nominal.spice"
            self.nominal_header.write_text(MISMATCH_ON.sub(".param MC_MM_SWITCH=0", text))

    def run(self, deck, folder, params=None, nominal=False):
        text = (self.root / deck).read_text()
        header = self.nominal_header if nominal else self.header
        prepared = prepare_deck(text, header, self.netlist, self.cells, self.root, params)
        key = run_key(prepare_deck(text, "HEADER", "NETLIST", self.cells, self.root, params), header, self.netlist)
        return shared_run(self.store, key, self.folder / folder, prepared)


def block_runs(corner, with_converter=False, workers=PARALLEL_RUNS):
    """Every block run the model takes its parameters from, at most `workers` at once.

    The offset search goes first, because the delay sweep is centred on the offset it
    finds: its four runs join the queue once the search is done.
    """
    jobs = {
        "comparator_offset": lambda: corner.run("benches/comparator_offset.sp", "comparator_offset",
                                                {"trim_code": str(TRIM_MIDDLE), "trim_half": "0"}),
        "front_end": lambda: corner.run("benches/front_end.sp", "front_end"),
        "sampler": lambda: corner.run("benches/sampler.sp", "sampler"),
    }
    if with_converter:
        jobs["converter"] = lambda: corner.run("benches/converter.sp", "converter")
    jobs["dac_weights"] = lambda: corner.run("benches/dac_weights.sp", "dac_weights")
    for folder, (code, trim_half) in TRIM_RUNS.items():
        jobs[folder] = (lambda folder=folder, code=code, trim_half=trim_half:
                        corner.run("benches/comparator_offset.sp", folder,
                                   {"trim_code": str(code), "trim_half": str(trim_half)}))
    # The noise deck times a latch copy on a 1 mV input, which a drawn offset can
    # overturn, so in a mismatch sample the estimate is made with nominal matching.
    jobs["comparator_noise"] = lambda: corner.run("benches/comparator_noise.sp", "comparator_noise", nominal=True)

    logs, errors = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        try:
            offset = offset_of(futures["comparator_offset"].result())
        except (RunError, OSError) as error:
            errors.append(f"delay_sweep: no offset to centre on: {error}")
        else:
            logs["delay_sweep"] = offset
            for overdrive in OVERDRIVES_MV:
                name = f"comparator_delay_{overdrive:g}mv"
                futures[name] = pool.submit(corner.run, "benches/comparator_delay.sp", name,
                                            {"overdrive": f"{overdrive:g}m", "centre": f"{offset:.6e}"})
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except (RunError, OSError) as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise RunError("; ".join(errors))
    return logs


def offset_of(log):
    """The systematic offset of the comparator_offset search, in volts."""
    offset = printed_figure(log, "offset_mv") * 1e-3
    if abs(offset) > 0.05:
        raise RunError(f"comparator offset {offset * 1e3:.3f} mV is outside the search range")
    return offset


def cpu_summary(folder):
    """One line with the CPU seconds of each block run in the run folder, and the
    runs taken from another command's folder."""
    parts, shared = [], {}
    for path in sorted(Path(folder).iterdir()):
        if (path / "cpu_seconds").is_file():
            parts.append(f"{path.name} {(path / 'cpu_seconds').read_text().strip()}")
        elif (path / "shared_from").is_file():
            source = Path((path / "shared_from").read_text().strip()).parent
            shared.setdefault(str(source), []).append(path.name)
    line = "CPU seconds of the block runs: " + (", ".join(parts) or "none")
    for source, names in shared.items():
        line += f"; taken from {source}: {', '.join(names)}"
    return line


def gather_parameters(corner, logs):
    """The model's parameters from the block runs of one corner."""
    folder = corner.folder
    try:
        weights = dac_weights(folder / "dac_weights")
        held = held_curve(folder / "front_end", weights, corner.vref, corner.vdd)
        held_gain, held_offset, residual = residual_table(held)
        tau = sampler_tau(folder / "sampler" / "sampler.txt")
    except ValueError as error:
        raise RunError(str(error)) from None

    offset = offset_of(logs["comparator_offset"])
    centre = logs["delay_sweep"]
    noise = printed_figure(logs["comparator_noise"], "noise_uv") * 1e-6
    points, left_out = [], []
    for overdrive in OVERDRIVES_MV:
        path = folder / f"comparator_delay_{overdrive:g}mv" / "comparator_delay.txt"
        points += delay_points(path, overdrive * 1e-3, offset, corner.vdd, centre, left_out=left_out)
    for line in left_out:
        print(f"comparator_delay_{line}")
    delays = delay_envelope(points)
    if not 0 < noise < 5e-3:
        raise RunError(f"comparator noise {noise * 1e6:.1f} uV is not plausible")

    offsets = {(TRIM_MIDDLE, 0): offset}
    for name, code in TRIM_RUNS.items():
        offsets[code] = offset_of(logs[name])
    shift_table, half_shift = trim_shifts(offsets)
    return {
        "vref": corner.vref,
        "held_gain": held_gain,
        "held_offset": held_offset,
        "offset": offset,
        "noise": noise,
        "weights": weights,
        "tau": tau,
        "residual": [tuple(row) for row in residual],
        "delay": delays,
        "trim_shift": shift_table,
        "trim_half_shift": half_shift,
    }


def write_delay_table(path, delays):
    lines = ["overdrive_mv delay_ns"] + [f"{overdrive * 1e3:g} {delay * 1e9:.4f}" for overdrive, delay in delays]
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def compile_model(folder, root=ROOT):
    folder = Path(folder)
    image = folder / "sar_adc_model.vvp"
    sources = [str(Path(root) / source) for source in ICARUS_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog: {(result.stderr or result.stdout).strip()}")
    return image


def run_vvp(image, params_path, noise, seed, plusargs):
    """One run of the compiled model, which must end without a fatal error; returns its output."""
    arguments = ["vvp", "-n", str(image), f"+model_params={params_path}", f"+model_seed={seed}",
                 f"+model_noise={1 if noise else 0}", *plusargs]
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise RunError(f"vvp: {output.strip()[-400:]}")
    return output


def trim_after_calibration(output):
    """The trim code that the top reports at the end of calibration."""
    codes = re.findall(r"^top: trim code (\d+) after calibration$", output, re.MULTILINE)
    if len(codes) != 1:
        raise RunError(f"the model reported {len(codes)} trim codes after calibration, expected one")
    code = int(codes[0])
    if not 0 <= code < TRIM_CODES:
        raise RunError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return code


def calibrate(image, params_path, trim_path, noise=True, seed=DEFAULT_SEED):
    """Run the register's calibration alone on the model and return the trim code it leaves."""
    trim_path = Path(trim_path)
    if trim_path.exists():
        trim_path.unlink()
    output = run_vvp(image, params_path, noise, seed, [f"+trim_code={trim_path}"])
    code = trim_after_calibration(output)
    if not trim_path.is_file() or trim_path.read_text().split() != [str(code)]:
        raise RunError(f"{trim_path}: does not hold the trim code {code}")
    return code


def run_model(image, params_path, codes_path, expected, noise=True, seed=DEFAULT_SEED, stimulus=()):
    """Run the compiled model and return its codes, which must number `expected`.

    The model's output goes beside the codes, in a file named after them with `.log`.
    """
    codes_path = Path(codes_path)
    if codes_path.exists():
        codes_path.unlink()
    output = run_vvp(image, params_path, noise, seed, [f"+codes={codes_path}", *stimulus])
    codes_path.with_suffix(".log").write_text(output)
    trim_after_calibration(output)
    try:
        codes = spectrum.read_codes(codes_path)
    except ValueError as error:
        raise RunError(str(error)) from None
    if codes.size != expected:
        raise RunError(f"{codes_path}: {codes.size} codes, expected {expected}")
    if np.any(codes < 0) or np.any(codes >= 2**BITS):
        raise RunError(f"{codes_path}: a code outside 0 to {2**BITS - 1}")
    return codes


def fundamental_gain_error_pct(codes, cycles, amplitude, vref):
    """Amplitude of the fundamental against the ideal 1024 codes over 2 VREF, in percent."""
    power = spectrum.power_spectrum(spectrum.check_record(codes))
    measured = math.sqrt(2 * power[cycles])
    ideal = amplitude * 2**BITS / (2 * vref)
    return (measured / ideal - 1) * 100


def sine_figures(codes, cycles, amplitude, vref):
    try:
        figures = spectrum.sine_figures(codes, cycles)
    except ValueError as error:
        raise RunError(str(error)) from None
    figures["gain_error_pct"] = fundamental_gain_error_pct(codes, cycles, amplitude, vref)
    return figures


def code_differences(transistor, model):
    transistor = np.asarray(transistor, dtype=int)
    model = np.asarray(model, dtype=int)
    if transistor.shape != model.shape or transistor.size == 0:
        raise RunError(f"{transistor.size} transistor codes against {model.size} model codes")
    return int(np.max(np.abs(transistor - model)))


def converter_codes(corner):
    """The eight codes of the converter run, read by the converter's own post script."""
    environ = dict(os.environ, SIGNOFF_DIR=str(corner.folder / "converter"),
                   SIGNOFF_VDD=f"{corner.vdd}", SIGNOFF_VREF=f"{corner.vref}")
    result = subprocess.run([sys.executable, str(corner.root / "benches/converter_post.py")],
                            env=environ, capture_output=True, text=True, cwd=corner.root)
    (corner.folder / "converter" / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"converter post: {result.stderr.strip()}")
    count = len(codes_module.eight_inputs())
    return np.array([int(printed_figure(result.stdout, f"code_{k}")) for k in range(count)])


# commands

def setting(environ, name, default):
    text = environ.get(f"SIGNOFF_{name.upper()}", "").strip()
    if not text:
        return default
    try:
        return int(float(text))
    except ValueError:
        raise RunError(f"SIGNOFF_{name.upper()} = {text} is not a number") from None


def write_parameters(corner, parameters):
    """The run's parameter file, headed by its corner and temperature."""
    path = corner.folder / "model.params"
    path.write_text(f"# {corner.name} at {corner.temperature} C\n" + parameter_text(parameters))
    return path


def print_trim(parameters):
    shifts = [shift for _, shift in parameters["trim_shift"]]
    print(f"trim_step_uv = {(shifts[-1] - shifts[0]) / (TRIM_CODES - 1) * 1e6:.2f}")
    print(f"trim_half_step_uv = {parameters['trim_half_shift'] * 1e6:.2f}")
    print(f"trim_range_low_mv = {shifts[0] * 1e3:.3f}")
    print(f"trim_range_high_mv = {shifts[-1] * 1e3:.3f}")


def sine_command(environ=os.environ):
    corner = Corner(environ)
    frames = setting(environ, "frames", SINE_FRAMES)
    cycles = setting(environ, "cycles", SINE_CYCLES)
    noise = setting(environ, "noise", 1) != 0
    workers = setting(environ, "workers", PARALLEL_RUNS)
    if workers < 1 or frames < 0:
        raise RunError(f"workers {workers} and frames {frames}, need one worker or more and no negative frames")

    logs = block_runs(corner, workers=workers)
    parameters = gather_parameters(corner, logs)
    params_path = write_parameters(corner, parameters)
    write_delay_table(corner.folder / "delay_overdrive.txt", parameters["delay"])
    print_trim(parameters)

    # No frames asks for the parameter file alone, which the calibration record starts from.
    if frames == 0:
        print(f"parameters in {params_path}")
        print(cpu_summary(corner.folder))
        return

    image = compile_model(corner.folder, corner.root)
    codes = run_model(image, params_path, corner.folder / "model_codes.txt", frames, noise=noise,
                      seed=corner.seed, stimulus=[f"+frames={frames}", f"+cycles={cycles}",
                                                  f"+amplitude={SINE_AMPLITUDE}"])
    figures = sine_figures(codes, cycles, SINE_AMPLITUDE, corner.vref)

    for name in ("sndr_db", "sfdr_db", "thd_db", "hd3_dbc", "enob", "gain_error_pct"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"held_gain_pct = {(parameters['held_gain'] - 1) * 100:.3f}")
    print(f"lowest_code = {figures['lowest_code']}")
    print(f"highest_code = {figures['highest_code']}")
    print("noise_estimate_uv is the comparator's .noise estimate, not a transient figure")
    print(f"noise_estimate_uv = {parameters['noise'] * 1e6:.1f}")
    print(f"model noise {'on' if noise else 'off'}, seed {corner.seed}, {frames} frames, {cycles} cycles")
    print(cpu_summary(corner.folder))


def agreement_command(environ=os.environ):
    corner = Corner(environ)
    workers = setting(environ, "workers", PARALLEL_RUNS)
    if workers < 1:
        raise RunError(f"SIGNOFF_WORKERS = {workers}, need one or more")
    logs = block_runs(corner, with_converter=True, workers=workers)
    parameters = gather_parameters(corner, logs)
    params_path = write_parameters(corner, parameters)
    transistor = converter_codes(corner)

    # The transistors are silent in a transient, so the model runs without its noise too.
    inputs = codes_module.eight_inputs()
    inputs_path = corner.folder / "model_inputs.txt"
    inputs_path.write_text("".join(f"{value:.6f}\n" for value in inputs))
    image = compile_model(corner.folder, corner.root)
    codes_path = corner.folder / "model_codes.txt"
    model = run_model(image, params_path, codes_path, inputs.size, noise=False,
                      seed=corner.seed, stimulus=[f"+inputs={inputs_path}"])

    for k, (ours, theirs) in enumerate(zip(model, transistor)):
        print(f"transistor_code_{k} = {theirs}")
        print(f"model_code_{k} = {ours}")
    print(f"code_difference_lsb = {code_differences(transistor, model)}")
    print_trim(parameters)
    print(f"model_trim_code = {trim_after_calibration(codes_path.with_suffix('.log').read_text())}")
    print(cpu_summary(corner.folder))


def ramp_command(environ=os.environ):
    corner = Corner(environ)
    frames = setting(environ, "frames", RAMP_FRAMES)
    workers = setting(environ, "workers", PARALLEL_RUNS)
    if workers < 1:
        raise RunError(f"SIGNOFF_WORKERS = {workers}, need one or more")

    logs = block_runs(corner, workers=workers)
    parameters = gather_parameters(corner, logs)
    params_path = write_parameters(corner, parameters)

    # The transistors are silent in a transient, so the model runs without its noise too.
    image = compile_model(corner.folder, corner.root)
    codes = run_model(image, params_path, corner.folder / "model_codes.txt", frames, noise=False,
                      seed=corner.seed, stimulus=[f"+frames={frames}", f"+ramp_from={RAMP_FROM}",
                                                  f"+ramp_to={RAMP_TO}"])
    try:
        figures = linearity.ramp_linearity(codes)
    except linearity.LinearityError as error:
        raise RunError(str(error)) from None
    linearity.print_figures(figures)
    print(f"missing: {' '.join(map(str, figures['missing'])) or 'none'}")
    print(f"ramp {RAMP_FROM:g} to {RAMP_TO:g} V in {frames} frames, model noise off, seed {corner.seed}")
    print(cpu_summary(corner.folder))


# summaries of finished runs

def read_vref(path):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vref":
            return float(fields[1])
    raise RunError(f"{path}: no vref")


def read_weights(path):
    """Bit weights of each side from a parameter file."""
    weights = {"p": [None] * BITS, "n": [None] * BITS}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("weight_p", "weight_n"):
            weights[fields[0][-1]][int(fields[1])] = float(fields[2])
    if any(value is None for side in "pn" for value in weights[side]):
        raise RunError(f"{path}: weights missing")
    return weights


def run_folders(folder):
    """Run folders under `folder` that hold a model's codes, in name order."""
    folders = sorted(path.parent for path in Path(folder).glob("**/model_codes.txt"))
    if not folders:
        raise RunError(f"{folder}: no model run")
    return folders


def compare_command(args):
    folders = run_folders(args.folder)
    if len(folders) != 1:
        raise RunError(f"{args.folder}: {len(folders)} model runs, expected one")
    vref = read_vref(folders[0] / "model.params")
    ours = spectrum.read_codes(folders[0] / "model_codes.txt")
    theirs = spectrum.read_codes(args.transistor)
    if ours.size != theirs.size:
        raise RunError(f"{ours.size} model codes against {theirs.size} transistor codes")
    figures = [sine_figures(codes, args.cycles, SINE_AMPLITUDE, vref) for codes in (ours, theirs)]
    print(f"{'figure':16} {'model':>9} {'transistors':>12}")
    for name in ("sndr_db", "sfdr_db", "thd_db", "hd3_dbc", "enob", "gain_error_pct", "lowest_code", "highest_code"):
        if name.endswith("_code"):
            print(f"{name:16} {figures[0][name]:9d} {figures[1][name]:12d}")
        else:
            print(f"{name:16} {figures[0][name]:9.2f} {figures[1][name]:12.2f}")
    print(f"SNDR of the model less the transistors' {figures[0]['sndr_db'] - figures[1]['sndr_db']:+.2f} dB")


def samples_command(args):
    folders = run_folders(args.folder)
    if len(folders) < 2:
        raise RunError(f"{args.folder}: {len(folders)} sample, need two or more to compare")
    weights = []
    for folder in folders:
        codes = spectrum.read_codes(folder / "model_codes.txt")
        figures = sine_figures(codes, args.cycles, SINE_AMPLITUDE, read_vref(folder / "model.params"))
        weights.append(read_weights(folder / "model.params"))
        print(f"{folder.name}: SNDR {figures['sndr_db']:.2f} dB, ENOB {figures['enob']:.2f}")

    # Draws that share their arrays would give the same weights to the last digit.
    lsb = weights[0]["p"][0]
    spread = max(abs(draw[side][bit] - weights[0][side][bit]) / lsb
                 for draw in weights[1:] for side in "pn" for bit in range(BITS))
    if spread == 0:
        raise RunError("every sample has the same DAC weights, so the arrays were not drawn")
    print(f"largest weight difference from {folders[0].name} {spread:.3f} LSB")


def amplitudes_vpp():
    """Differential peak-to-peak amplitudes of the sweep, smallest first."""
    return [AMPLITUDE_REFERENCE_VPP * 10 ** (level / 20) for level in AMPLITUDE_LEVELS_DB] + AMPLITUDE_LARGEST_VPP


def parameter_file(folder):
    """The one parameter file under a folder of block runs, with its corner and temperature."""
    found = sorted(Path(folder).glob("**/model.params"))
    if len(found) != 1:
        raise RunError(f"{folder}: {len(found)} model parameter files, expected one")
    lines = found[0].read_text().splitlines()
    heading = PARAMETER_HEADING.match(lines[0]) if lines else None
    if not heading:
        raise RunError(f"{found[0]}: the first line does not name the corner and temperature")
    try:
        temperature = float(heading.group(2))
    except ValueError:
        raise RunError(f"{found[0]}: temperature {heading.group(2)} is not a number") from None
    return found[0], heading.group(1), temperature


def amplitude_sweep(image, params_path, folder, frames, cycles, seed=DEFAULT_SEED, workers=1):
    """SNDR and code range of the model, noise on, at each amplitude of the sweep on one parameter file."""
    vref = read_vref(params_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(amplitude):
        codes = run_model(image, params_path, folder / f"codes_{amplitude * 1e3:.1f}mv.txt", frames, noise=True,
                          seed=seed, stimulus=[f"+frames={frames}", f"+cycles={cycles}",
                                               f"+amplitude={amplitude / 2:.9g}"])
        return sine_figures(codes, cycles, amplitude / 2, vref)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(one, amplitudes_vpp()))
    return [(amplitude, 20 * math.log10(amplitude / AMPLITUDE_REFERENCE_VPP), result)
            for amplitude, result in zip(amplitudes_vpp(), figures)]


def amplitude_command(args):
    if args.frames < 32 or args.workers < 1:
        raise RunError(f"{args.frames} frames and {args.workers} workers, need 32 frames or more and one worker")
    cycles = spectrum.sine_cycles(args.frames)
    # A failed sweep must leave no table behind for the datasheet to read.
    table = Path(args.table)
    if table.exists():
        table.unlink()
    table.parent.mkdir(parents=True, exist_ok=True)
    runs = [(folder, *parameter_file(folder)) for folder in args.folders]
    corners = [corner for _, _, corner, _ in runs]
    if len(set(corners)) != len(corners):
        raise RunError(f"the folders hold the corners {', '.join(corners)}, one of them twice")

    image = compile_model(table.parent, ROOT)
    rows = []
    for folder, params_path, corner, temperature in runs:
        print(f"{corner} at {temperature:g} C, {params_path}")
        sweep = amplitude_sweep(image, params_path, Path(folder) / "amplitude", args.frames, cycles,
                                workers=args.workers)
        for amplitude, level, figures in sweep:
            print(f"  {amplitude:7.4f} V pp ({level:+6.1f} dB): SNDR {figures['sndr_db']:6.2f} dB, "
                  f"codes {figures['lowest_code']} to {figures['highest_code']}")
            rows.append([corner, f"{temperature:g}", f"{amplitude:.6g}", f"{level:.3f}", f"{figures['sndr_db']:.3f}",
                         str(figures["lowest_code"]), str(figures["highest_code"])])
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(AMPLITUDE_HEADER)
        writer.writerows(rows)
    print(f"model noise on, seed {DEFAULT_SEED}, {args.frames} frames, {cycles} cycles; table in {table}")


COMMANDS = {"sine": sine_command, "agreement": agreement_command, "ramp": ramp_command}


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model benches and their summaries")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sine", help="the model bench, run by sign-off")
    commands.add_parser("agreement", help="the agreement bench, run by sign-off")
    commands.add_parser("ramp", help="the model on a slow ramp, for its DNL and INL")
    compare = commands.add_parser("compare", help="a model sine against transistor codes")
    compare.add_argument("--cycles", type=int, required=True)
    compare.add_argument("folder", help="output folder of the model run")
    compare.add_argument("transistor", help="codes of the transistor run")
    samples = commands.add_parser("samples", help="SNDR and weights of each mismatch sample")
    samples.add_argument("--cycles", type=int, default=SINE_CYCLES)
    samples.add_argument("folder", help="output folder of the sample runs")
    amplitude = commands.add_parser("amplitude", help="SNDR against input amplitude on the block runs of each corner")
    amplitude.add_argument("--table", required=True, help="CSV table to write")
    amplitude.add_argument("--frames", type=int, default=SINE_FRAMES)
    amplitude.add_argument("--workers", type=int, default=1, help="model runs at once")
    amplitude.add_argument("folders", nargs="+", help="block-run folders, one parameter file each")
    args = parser.parse_args(argv)
    try:
        if args.command in COMMANDS:
            COMMANDS[args.command]()
        elif args.command == "compare":
            compare_command(args)
        elif args.command == "amplitude":
            amplitude_command(args)
        else:
            samples_command(args)
    except (RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
