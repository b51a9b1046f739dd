#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "coqdiv8_counter.sdc"
STA_SCRIPT = FLOW / "corner_sta.tcl"

SIGNOFF_CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_NAMES = ("setup_slack", "hold_slack")
UNTIMED_NS = 1e6  # OpenSTA reports 1e39 where no path is constrained


class FlowError(Exception):
    pass


# PARSING

def flow_variables(text, names):
    """{name: value} from the lines 'NAME: value' that the flow's print-NAME targets write."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return found


def route_violations(report_text, metrics_text):
    """The detailed router's final violation count, from its report and its metrics, which must agree."""
    entries = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and (not line[0].isspace() or entries == 0):
            raise FlowError(f"line {number} of the route report is not part of a violation: {line.strip()[:60]!r}")

    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FlowError(f"the route metrics hold no count {ROUTE_METRIC}")

    if count != entries:
        raise FlowError(f"the route report lists {entries} violations and the route metrics count {count}")
    return count


def corner_slacks(text):
    """(setup, hold) worst slack in ns from the log of corner_sta.tcl."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in SLACK_NAMES:
            continue
        if len(words) != 2:
            raise FlowError(f"the line {line.strip()[:60]!r} is not 'NAME VALUE'")
        if words[0] in found:
            raise FlowError(f"{words[0]} is given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"{words[0]} is not a number: {words[1][:30]!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"{words[0]} is {words[1]}, so no path was timed")
        found[words[0]] = value

    missing = [name for name in SLACK_NAMES if name not in found]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} in the timing log")
    return found["setup_slack"], found["hold_slack"]


def worst_slacks(slacks):
    """The smallest setup and the smallest hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# TOOLS

def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run(command, log, environment):
    """Run a tool with its output in log, and return that output."""
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen([str(word) for word in command], cwd=ROOT, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        code = process.wait()
    text = Path(log).read_text(errors="replace")
    if code != 0:
        tail = "\n".join(f"  | {line}" for line in text.splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {code}; see {shown(log)}\n{tail}")
    return text


def require(path, what):
    if not path.is_file():
        raise FlowError(f"the flow left no {what} ({shown(path)})")
    return path


def read(path, what):
    return require(path, what).read_text(errors="replace")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")

    # Yosys's abc can hang on a long TMPDIR. A calling make's flags would reach the
    # flow's own make and change how it runs, so they are dropped.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"

    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    make = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}"]

    # SETTINGS
    names = ("DESIGN_NAME", "CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    settings = flow_variables(run(make + [f"print-{name}" for name in names], BUILD / "settings.log", environment), names)
    corners = settings["CORNERS"].split()
    if sorted(corners) != sorted(SIGNOFF_CORNERS):
        raise FlowError(f"the flow's CORNERS are {corners}, not {' and '.join(SIGNOFF_CORNERS)}")
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    libraries = flow_variables(run(make + [f"print-{name}" for name in names], BUILD / "liberty.log", environment), names)
    for files in libraries.values():
        for path in files.split():
            if not Path(path).is_file():
                raise FlowError(f"no Liberty file {path}")
    results, reports, logs = (Path(settings[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # FLOW
    print(f"flow: stock flow to a routed design, log {shown(BUILD / 'flow.log')}", file=sys.stderr)
    run(make, BUILD / "flow.log", environment)

    # TIMING AT EACH CORNER
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    require(odb, "routed design")
    require(spef, "parasitics")
    slacks = {}
    for corner in corners:
        log = BUILD / f"sta_{corner}.log"
        timing = environment | {"FLOW_LIBERTY": libraries[f"{corner.upper()}_LIB_FILES"], "FLOW_ODB": str(odb),
                                "FLOW_SDC": str(SDC), "FLOW_SPEF": str(spef)}
        text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", STA_SCRIPT], log, timing)
        try:
            slacks[corner] = corner_slacks(text)
        except FlowError as error:
            raise FlowError(f"{error}; see {shown(log)}") from None
    setup, hold = worst_slacks(slacks)

    # ROUTING
    violations = route_violations(read(reports / "5_route_drc.rpt", "route report"),
                                  read(logs / "5_2_route.json", "route metrics"))

    # GDS AND LEF
    # The counter stays a block of its own, placed beside the macro by the integrator.
    run(make + ["generate_abstract"], BUILD / "abstract.log", environment)
    design = settings["DESIGN_NAME"]
    for source, target, what in ((results / "6_final.gds", ROOT / "build" / "gds" / f"{design}.gds", "final GDS"),
                                 (results / f"{design}.lef", ROOT / "build" / "lef" / f"{design}.lef", "LEF abstract")):
        require(source, what)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
