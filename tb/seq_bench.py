#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/hoylift_tb.sv", *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv")),
           "rtl/hoylift_sequencer.sv"]
PARAMETERS = "tests/cases/model_params_tt.txt"
FIGURES = ("checks", "failures", "reset_checks", "reset_unknown_outputs", "start_up_us")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def read_results(text):
    found = dict(FIGURE.findall(text))
    if found.get("seq_done") != "1":
        raise BenchError("the testbench did not reach its end")
    figures = {}
    for name in FIGURES:
        if name not in found:
            raise BenchError(f"no {name} in the testbench's output")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[name]}") from None
    # a run without checks proves nothing
    if figures["checks"] < 1 or figures["reset_checks"] < 1:
        raise BenchError("the testbench made no checks")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd() / "build" / "seq")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "hoylift_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed (exit {build.returncode}):\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={PARAMETERS}"],
                         cwd=ROOT, capture_output=True, text=True)
    (work / "hoylift_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed (exit {run.returncode}):\n{run.stderr}")

    figures = read_results(run.stdout)
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {int(value) if value.is_integer() else value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        sys.exit(1)
