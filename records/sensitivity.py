#!/usr/bin/env python3
"""Least input amplitude that divides by 8 against frequency, searched on the transistors, beside the gain model."""

import argparse
import csv
import math
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from coqdiv8 import sensitivity_curve, switch_amplitude  # noqa: E402

RATIO_LOW, RATIO_HIGH = 7.99, 8.01
LOWEST_MVPP, HIGHEST_MVPP = 10.0, 1600.0
STEPS = 5
WORKERS = 3
SWITCH_GHZ = 0.3
AGREEMENT = 0.2

CONFIG = "signoff/coqdiv8.toml"
AC_CONFIG = "records/coqdiv8_sensitivity.toml"
AC_BENCH = "sensitivity_ac"
CSV_COLUMNS = ("corner", "frequency_ghz", "transistor_low_mvpp", "transistor_high_mvpp", "model_mvpp")

RUN_LINE = re.compile(r"^sens (?P<corner>\S+) (?P<where>[^:]*): (?P<rest>.*)$")
RATIO = re.compile(r"(?:^|, )ratio=(?P<ratio>[^,\s]+)(?:,|$)")
STOPPED = re.compile(r"^the measure .* found nothing")


class RecordError(Exception):
    pass


# SEARCH

def significant(value):
    return float(f"{value:.3g}")


def search(divides, lowest=LOWEST_MVPP, highest=HIGHEST_MVPP, steps=STEPS):
    """(highest failing, lowest dividing) amplitude in mVpp, with None for an end the search never found."""
    if not divides(highest):
        return highest, None
    if divides(lowest):
        return None, lowest
    failing, dividing = lowest, highest

    # three significant digits keep the run folders and the table short
    for _ in range(steps):
        middle = significant(math.sqrt(failing * dividing))
        if divides(middle):
            dividing = middle
        else:
            failing = middle
    return failing, dividing


# SIGNOFF OUTPUT

def number(text):
    """A value of signoff's where text (0.9g, 0.125)."""
    scale = 1e9 if text.endswith("g") else 1.0
    try:
        return float(text.removesuffix("g")) * scale
    except ValueError:
        raise RecordError(f"'{text}' is not a number") from None


def read_run(path, corner, frequency_ghz, mvpp):
    """Whether the one sens run of a signoff sim log divides by 8."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [RUN_LINE.match(line) for line in path.read_text().splitlines()]
    lines = [match for match in lines if match]
    if len(lines) != 1:
        raise RecordError(f"{path} holds {len(lines)} lines of the sens bench, not one")
    match = lines[0]

    where = dict(word.partition("=")[::2] for word in match["where"].split())
    expected = {"fin": frequency_ghz * 1e9, "vpk": mvpp / 2000}
    if match["corner"] != corner:
        raise RecordError(f"{path} is a run at {match['corner']}, not at {corner}")
    for name, value in expected.items():
        if name not in where:
            raise RecordError(f"{path} names no {name} in '{match['where']}'")
        if not math.isclose(number(where[name]), value, rel_tol=1e-6):
            raise RecordError(f"{path} ran at {name}={where[name]}, not at {value:g}")

    if STOPPED.match(match["rest"]):
        return False
    ratio = RATIO.search(match["rest"])
    if not ratio:
        raise RecordError(f"{path}: no ratio and no stopped measure in '{match['rest'][:80]}'")
    try:
        value = float(ratio["ratio"])
    except ValueError:
        raise RecordError(f"{path}: ratio {ratio['ratio']!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: the ratio is not finite")
    return RATIO_LOW <= value <= RATIO_HIGH


def read_gain(path):
    """{GHz rounded to 1 MHz: |H|} from the amplifier's wrdata curve."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = path.read_text().split("\n")
    if rows[0].split() != ["frequency", "gain"]:
        raise RecordError(f"{path} does not start with the columns frequency and gain")
    gains = {}
    for number_of_line, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        words = row.split()
        if len(words) != 2:
            raise RecordError(f"{path} line {number_of_line} has {len(words)} fields, not 2")
        try:
            frequency, gain = float(words[0]), float(words[1])
        except ValueError:
            raise RecordError(f"{path} line {number_of_line} is not two numbers") from None
        if not (math.isfinite(gain) and gain > 0):
            raise RecordError(f"{path} line {number_of_line}: the gain {words[1]} is not a positive number")
        gains[round(frequency * 1e-9, 3)] = gain
    if not gains:
        raise RecordError(f"{path} holds no gain")
    return gains


def read_netlists(folder):
    """(extracted cells, schematic cells) of a signoff sim run, from the netlists it wrote."""
    names = sorted(path.name for path in (Path(folder) / "netlists").glob("*.spice"))
    if not names:
        raise RecordError(f"{Path(folder) / 'netlists'} holds no cell netlists")
    schematic = tuple(name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice"))
    extracted = tuple(name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice"))
    return extracted, schematic


# RUNS

def simulate(command, log):
    """Exit status of one signoff sim, its output in log."""
    try:
        with log.open("w") as file:
            return subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, check=False).returncode
    except OSError as error:
        raise RecordError(f"{' '.join(command[:2])} did not start ({error})") from None


def sens_command(corner, frequency_ghz, mvpp, out):
    return ["signoff", "sim", CONFIG, "sens", "--corner", corner, "--at", f"fin={frequency_ghz:g}g",
            "--at", f"vpk={mvpp / 2000:g}", "--samples", "0", "--out", str(out)]


class Runner:
    """Simulates sens points into one folder. The first error stops every later simulation."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.stopped = threading.Event()
        self.lock = threading.Lock()
        self.runs = []

    def divides(self, corner, frequency_ghz, mvpp):
        if self.stopped.is_set():
            raise RecordError("stopped after an error in another point")
        name = f"{corner}_{frequency_ghz:g}g_{mvpp:g}mv"
        out = self.folder / name
        log = self.folder / f"{name}.log"
        status = simulate(sens_command(corner, frequency_ghz, mvpp, out), log)
        result = read_run(log, corner, frequency_ghz, mvpp)

        # signoff sim exits 1 on a missed row, so its status must agree with the ratio read
        if status not in (0, 1) or (status == 0) != result:
            raise RecordError(f"{log}: signoff sim exited {status}, but the ratio read says "
                              f"{'divides' if result else 'does not divide'}")
        with self.lock:
            self.runs.append(out)
        print(f"sens {corner} {frequency_ghz:g} GHz {mvpp:g} mVpp: {'divides' if result else 'fails'}", flush=True)
        return result

    def point(self, corner, frequency_ghz):
        try:
            return search(lambda mvpp: self.divides(corner, frequency_ghz, mvpp))
        except BaseException:
            self.stopped.set()
            raise


def run_searches(runner, corners, frequencies):
    """{(corner, GHz): (failing, dividing)}, longest runs first over a pool of WORKERS."""
    points = sorted(((corner, frequency) for corner in corners for frequency in frequencies),
                    key=lambda point: point[1])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {point: pool.submit(runner.point, *point) for point in points}
    errors = [future.exception() for future in futures.values() if future.exception()]
    if errors:
        first = next((error for error in errors if "another point" not in str(error)), errors[0])
        raise first
    return {point: future.result() for point, future in futures.items()}


def run_ac(folder, corners):
    """{corner: {GHz: |H|}} from one signoff sim of the amplifier's AC bench."""
    out = Path(folder) / "ac"
    log = Path(folder) / "ac.log"
    command = ["signoff", "sim", AC_CONFIG, AC_BENCH, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(WORKERS), "--out", str(out)]
    status = simulate(command, log)
    if status != 0:
        raise RecordError(f"the AC run exited {status}; see {log}")
    return {corner: read_gain(out / "spec" / AC_BENCH / corner / "gain.txt") for corner in corners}, out


# JOINED RECORD

def gain_at(gains, frequency_ghz, corner):
    key = round(frequency_ghz, 3)
    if key not in gains:
        raise RecordError(f"the gain curve of {corner} has no point at {frequency_ghz:g} GHz")
    return gains[key]


def difference(model, failing, dividing):
    """Signed distance of the model from the transistors' bracket, relative to its nearer end; 0 inside it."""
    if dividing is not None and model > dividing:
        return model / dividing - 1
    if failing is not None and model < failing:
        return model / failing - 1
    return 0.0


def note(model, failing, dividing):
    if model is None:
        return "divides above the model's fmax" if dividing is not None else ""
    if dividing is None and failing is not None and model < failing:
        return "the transistors do not divide"
    change = difference(model, failing, dividing)
    if abs(change) <= AGREEMENT:
        return ""
    return f"model {abs(change) * 100:.0f} % {'above' if change > 0 else 'below'}"


def evaluate(searches, gains, fmax, corners, frequencies):
    """Per corner: V_switch, |H| at the switch frequency, and the table rows."""
    if SWITCH_GHZ not in frequencies:
        raise RecordError(f"the frequencies hold no {SWITCH_GHZ:g} GHz point for V_switch")
    results = {}
    for corner in corners:
        failing, dividing = searches[corner, SWITCH_GHZ]
        if dividing is None:
            raise RecordError(f"{corner} does not divide at {SWITCH_GHZ:g} GHz, so V_switch has no value")
        anchor = gain_at(gains[corner], SWITCH_GHZ, corner)
        switch = switch_amplitude(dividing, anchor)
        curve = sensitivity_curve(gains[corner], switch, fmax[corner])
        rows = []
        for frequency in sorted(frequencies):
            gain_at(gains[corner], frequency, corner)
            failing, dividing = searches[corner, frequency]
            model = curve.get(round(frequency, 3))
            rows.append((frequency, failing, dividing, model, note(model, failing, dividing)))
        results[corner] = {"switch": switch, "gain": anchor, "fmax": fmax[corner], "curve": curve, "rows": rows}
    return results


# FORMATTING

def mvpp_text(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def bracket_text(failing, dividing):
    if dividing is None:
        return f"no division up to {mvpp_text(failing)}"
    if failing is None:
        return f"{mvpp_text(dividing)} or less"
    return f"{mvpp_text(failing)} to {mvpp_text(dividing)}"


def resolution():
    return (HIGHEST_MVPP / LOWEST_MVPP) ** (1 / 2 ** STEPS) - 1


def cell_list(names):
    if not names:
        return "no cell"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def document(results, netlists, command, frequencies, made_on):
    extracted, schematic = netlists
    lines = [f"<!-- Generated by records/sensitivity.py from `{command}`; do not edit. -->", "",
             "# Sensitivity", "",
             "The least amplitude at RF_IN (mVpp from the 50 ohm source) at which the chain divides by 8, "
             f"from {min(frequencies):g} to {max(frequencies):g} GHz, on the transistors and from a gain model. "
             f"The runs simulated {cell_list(extracted)} from the extracted layout and {cell_list(schematic)} "
             f"from the schematic, on commit {made_on}.", "",
             "Each transistor point is a search over amplitude on the sens bench, with one run of "
             f"`signoff sim {CONFIG} sens --corner CORNER --at fin=F --at vpk=V --samples 0` for each amplitude "
             "tried (V is the peak amplitude in volts). "
             f"The search tries {HIGHEST_MVPP:g} mVpp, then {LOWEST_MVPP:g} mVpp, and then splits the bracket "
             f"{STEPS} times in log amplitude, which leaves it about {resolution() * 100:.0f} % wide. A run divides when its ratio is "
             f"{RATIO_LOW} to {RATIO_HIGH}, and a run with no output edges counts as failing. The transistor "
             "column gives the highest failing and the lowest dividing amplitude.", "",
             "The model (model/coqdiv8.py) is v_min(f) = V_switch / |H(f)|. H is the small-signal gain from the source voltage to the "
             "amplifier output, from an AC analysis of the amplifier loaded by the core at the same corner "
             f"(records/sensitivity_ac.sp). V_switch is the amplitude at the amplifier output that the clock "
             f"generator needs, taken as the lowest dividing amplitude at {SWITCH_GHZ:g} GHz times |H| there. "
             "The curve ends at the model's fmax of the corner. A note marks a point where the model lies more "
             f"than {AGREEMENT * 100:.0f} % outside the transistor bracket, measured from its nearer end.", "",
             f"| corner | V_switch at the amplifier output | gain at {SWITCH_GHZ:g} GHz | model fmax |",
             "|---|---|---|---|"]
    for corner, result in results.items():
        lines.append(f"| {corner} | {mvpp_text(result['switch'])} mVpp | {result['gain']:.2f} | "
                     f"{result['fmax']:g} GHz |")
    lines += ["", "| corner | input | transistors (mVpp) | model (mVpp) | note |", "|---|---|---|---|---|"]
    for corner, result in results.items():
        for frequency, failing, dividing, model, remark in result["rows"]:
            model_cell = mvpp_text(model) if model is not None else ""
            lines.append(f"| {corner} | {frequency:g} GHz | {bracket_text(failing, dividing)} | {model_cell} | "
                         f"{remark} |")
    return "\n".join(lines) + "\n"


def csv_rows(results, gains):
    """Every frequency of the gain curve, with the transistor bracket where a search ran there."""
    rows = []
    for corner, result in results.items():
        searched = {round(frequency, 3): (failing, dividing) for frequency, failing, dividing, _, _ in result["rows"]}
        for frequency in sorted(gains[corner]):
            failing, dividing = searched.get(frequency, (None, None))
            model = result["curve"].get(frequency)
            rows.append([corner, f"{frequency:g}"] + ["" if value is None else f"{value:.4g}"
                                                      for value in (failing, dividing, model)])
    return rows


def write_csv(path, rows):
    with Path(path).open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        writer.writerows(rows)


# COMMAND LINE

def parse_list(text, what):
    try:
        return [float(word.removesuffix("g")) for word in text.split(",")]
    except ValueError:
        raise RecordError(f"'{text}' is not a list of {what}") from None


def parse_fmax(text, corners):
    fmax = {}
    for pair in text.split(","):
        corner, _, value = pair.partition("=")
        try:
            fmax[corner] = float(value)
        except ValueError:
            raise RecordError(f"'{pair}' is not CORNER=GHZ") from None
    missing = [corner for corner in corners if corner not in fmax]
    if missing:
        raise RecordError(f"no model fmax for {', '.join(missing)}")
    return fmax


def record(args, divides_runner=None, ac=run_ac):
    corners = args.corners.split(",")
    frequencies = parse_list(args.frequencies, "frequencies")
    fmax = parse_fmax(args.model_fmax, corners)
    folder = Path(args.folder)
    if folder.exists():
        raise RecordError(f"{folder} exists; remove it so that no earlier run mixes in")
    folder.mkdir(parents=True)

    gains, ac_out = ac(folder, corners)
    runner = divides_runner or Runner(folder)
    searches = run_searches(runner, corners, frequencies)
    results = evaluate(searches, gains, fmax, corners, frequencies)

    netlists = {read_netlists(out) for out in runner.runs}
    if len(netlists) != 1:
        raise RecordError(f"the sens runs simulated {len(netlists)} different sets of netlists")
    netlist, = netlists
    if read_netlists(ac_out)[0] != netlist[0]:
        raise RecordError("the AC run and the sens runs differ in which cells are extracted")
    return results, netlist, gains, frequencies


def main(argv, divides_runner=None, ac=run_ac):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="corners, with commas")
    parser.add_argument("--frequencies", required=True, help="input frequencies in GHz, with commas")
    parser.add_argument("--model-fmax", required=True, help="CORNER=GHZ of the model's fmax, with commas")
    parser.add_argument("--folder", required=True, help="a new folder for the runs")
    parser.add_argument("--command", required=True, help="command that made the record")
    parser.add_argument("--out", required=True, help="the Markdown table")
    parser.add_argument("--csv", required=True, help="the table for plotting")
    parser.add_argument("--commit", required=True, help="file written by 'records/sweep.py commit' before the run")
    args = parser.parse_args(argv[1:])
    try:
        commit = Path(args.commit)
        made_on = commit.read_text().strip() if commit.is_file() else ""
        if not made_on:
            raise RecordError(f"{commit} does not name the commit of the run")
        results, netlists, gains, frequencies = record(args, divides_runner, ac)
    except RecordError as error:
        print(f"error: no sensitivity record: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(document(results, netlists, args.command, frequencies, made_on))
    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    write_csv(args.csv, csv_rows(results, gains))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
