"""Register through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

NUM_CORES = 2
DESIGN_FOLDER = "sky130hd/sar_logic/base"

# A slack this large means that nothing was timed.
UNTIMED_NS = 1000.0


def flow_variables(text, names):
    """Values of the flow's variables from its print-NAME targets."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise ValueError(f"the flow gives no value for {name}")
        values[name] = found[0].split()
    return values


def route_violations(metrics_text, report_text):
    """Violations left by the detailed router, from its metrics and its report, which must agree."""
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{key} missing from the routing metrics")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{key} is {count!r}, not a count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise ValueError(f"routing metrics give {count} violations, the report lists {listed}")
    return count


def derate_percent(sdc_text):
    """Smallest early or late derate, in percent, over cell and net delays."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(words[1:-1])
        if not options <= {"-early", "-late", "-cell_delay", "-net_delay"}:
            raise ValueError(f"derate applied to part of the design only: {line.strip()}")
        sides = options & {"-early", "-late"}
        if len(sides) != 1:
            raise ValueError(f"derate without exactly one of -early and -late: {line.strip()}")
        side = sides.pop()
        try:
            factor = float(words[-1])
        except ValueError:
            raise ValueError(f"unreadable derate: {line.strip()}") from None
        kinds = (options & {"-cell_delay", "-net_delay"}) or {"-cell_delay", "-net_delay"}
        for kind in kinds:
            factors[side, kind] = factor

    margins = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in factors:
                raise ValueError(f"no {side} derate on {kind[1:].replace('_', ' ')}s")
            factor = factors[side, kind]
            margins.append(1.0 - factor if side == "-early" else factor - 1.0)
    return 100.0 * min(margins)


def read_slacks(log_text):
    """Worst setup and hold slack (ns) printed by flow/timing.tcl."""
    slacks = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one '{name}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"unreadable {name}: {found[0]}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise ValueError(f"{name} {found[0]} ns: no path was timed")
        slacks[name] = value
    return slacks


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} stopped with code {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        parser.error("no run folder: give --work or set SIGNOFF_DIR")
    root = Path.cwd()
    work = Path(args.work).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / 'flow/config.mk'}", f"WORK_HOME={work}"]

    try:
        start = time.monotonic()
        run([*make, f"NUM_CORES={NUM_CORES}"], work / "flow.log")
        print(f"flow run took {time.monotonic() - start:.0f} s", file=sys.stderr)

        results = work / "results" / DESIGN_FOLDER
        violations = route_violations((work / "logs" / DESIGN_FOLDER / "5_2_route.json").read_text(),
                                      (work / "reports" / DESIGN_FOLDER / "5_route_drc.rpt").read_text())
        derate = derate_percent((results / "6_final.sdc").read_text())

        # corners as the flow saw them
        run([*make, "-s", "print-CORNERS"], work / "corners.log")
        corners = flow_variables((work / "corners.log").read_text(), ["CORNERS"])["CORNERS"]
        names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
        run([*make, "-s", *(f"print-{name}" for name in names)], work / "liberty.log")
        liberty = flow_variables((work / "liberty.log").read_text(), names)

        slacks = {}
        for corner, name in zip(corners, names):
            log = work / f"timing_{corner}.log"
            environment = dict(os.environ, CORNER_LIBERTY=" ".join(liberty[name]), RESULTS_FOLDER=str(results))
            run(["openroad", "-no_init", "-exit", str(root / "flow/timing.tcl")], log, env=environment)
            slacks[corner] = read_slacks(log.read_text())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {violations}")
    print(f"derate_percent = {derate:.2f}")
    for corner in corners:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold_slack']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
