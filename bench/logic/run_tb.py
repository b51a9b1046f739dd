#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "coqdiv8_counter.sv"

# Testbench and the figures that it must print, each exactly once
BENCHES = {
    "logic_tb": (ROOT / "bench" / "logic" / "logic_tb.sv", ("failures", "checks")),
    "logic_reset": (ROOT / "bench" / "logic" / "logic_reset.sv", ("unknown_outputs",)),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Counts printed as 'name = N' by a testbench; any other figure is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if name not in names:
            raise BenchError(f"the simulation printed an unexpected figure line: {line.strip()}")
        if name in values:
            raise BenchError(f"the simulation printed {name} more than once")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a whole number: {value}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)} line")
    if values.get("checks") == 0:
        raise BenchError("the testbench ran no checks")
    return values


def run_tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the PATH") from None


def simulate(testbench, names, folder, design=RTL):
    for source in (testbench, design):
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / (Path(testbench).stem + ".vvp")

    # COMPILE
    build = run_tool(["iverilog", "-g2012", "-Wall", "-o", str(compiled),
                      str(testbench), str(design)])
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {build.returncode}")

    # SIMULATE
    run = run_tool(["vvp", "-n", str(compiled)])
    sys.stdout.write(run.stdout)
    sys.stdout.flush()
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with exit code {run.returncode}")
    return read_figures(run.stdout, names)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: run_tb.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("run_tb.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    testbench, names = BENCHES[argv[1]]
    try:
        simulate(testbench, names, folder)
    except BenchError as error:
        print(f"run_tb.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
