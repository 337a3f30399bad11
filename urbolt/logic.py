"""Register testbenches in Icarus: conversions on the model, calibration, and reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

REGISTER = "rtl/sar_logic.sv"
BENCH = ["model/sar_adc_model.sv", "rtl/sar_logic_tb.sv"]
CALIBRATION = ["rtl/sar_logic_cal_tb.sv"]
RESET = ["rtl/sar_logic_reset_tb.sv"]
MODEL_PARAMS = "tests/cases/model_ideal.params"
MODEL_SEED = 1


def read_count(text, name):
    """The one 'name = N' line of a simulation log, as a count."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise ValueError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def simulate(root, work, name, sources, plusargs=()):
    """Compile and run one testbench, returning its log."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                                 + [str(root / source) for source in sources],
                                 capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"{name} failed to compile:\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name} stopped with code {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        parser.error("no run folder: give --work or set SIGNOFF_DIR")
    root = Path.cwd()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        params = root / MODEL_PARAMS
        if not params.is_file():
            raise RuntimeError(f"{MODEL_PARAMS} is missing")
        bench = simulate(root, work, "bench", [REGISTER, *BENCH],
                         [f"+model_params={params}", f"+model_seed={MODEL_SEED}", "+model_noise=0"])
        calibration = simulate(root, work, "calibration", [REGISTER, *CALIBRATION])
        reset = simulate(root, work, "reset", [REGISTER, *RESET])
        failures = sum(read_count(log, "failures") for log in (bench, calibration, reset))
        unknown_outputs = read_count(reset, "unknown_outputs")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
